`timescale 1ps / 1ps

// Top for co-simulation in ngspice through d_cosim. Node k of the instance's
// input list is in[k], and node k of its output list is out[k]. We split out
// into two ports because the shim that vlnggen compiles reads only ports of
// up to 32 bits numbered from zero. Both are of one C width, so Verilator
// keeps them in declaration order.
//
// The model is compiled without timing and reacts to its inputs at once.
// Each path's slow-corner delay is applied outside it, by the XSPICE delay
// elements of rtl/tiadc_cosim.spice, because the shim cannot take back a
// Verilog event once the analog solver backs up, and with delays inside the
// model the slow_cold run lost a comparator edge and hung a channel.

/* verilator lint_off ASCRANGE */
module tiadc_cosim (
  input  logic [0:7]  in,
  output logic [0:24] out_low,
  output logic [0:24] out_high
);

  logic [0:49] out;
/* verilator lint_on ASCRANGE */

  logic       clkc_a;
  logic       clkc_b;
  logic [6:0] da_p;
  logic [6:0] da_n;
  logic [6:0] db_p;
  logic [6:0] db_n;
  logic [7:0] dout;
  logic       dch;
  logic       dvalid;
  logic       done_a;
  logic       done_b;
  logic [7:0] cuts;

  tiadc_logic logic_core (
    .CLK     (in[0]),
    .RST_N   (in[1]),
    .PHI_A   (in[2]),
    .PHI_B   (in[3]),
    .OUTA_P  (in[4]),
    .OUTA_N  (in[5]),
    .OUTB_P  (in[6]),
    .OUTB_N  (in[7]),
    .OFFSET_A(5'sd0),
    .OFFSET_B(5'sd0),
    .TEST    (1'b0),
    .CLKC_A  (clkc_a),
    .CLKC_B  (clkc_b),
    .DA_P    (da_p),
    .DA_N    (da_n),
    .DB_P    (db_p),
    .DB_N    (db_n),
    .DOUT    (dout),
    .DOUT_B  (),
    .DCH     (dch),
    .DVALID  (dvalid),
    .DONE_A  (done_a),
    .DONE_B  (done_b),
    .CUTS    (cuts)
  );

  // out[2] to out[8] are DA_P[0] to DA_P[6], and so on up to DB_N
  assign out[0:1] = {clkc_a, clkc_b};

  for (genvar k = 0; k < 7; k++) begin : dac_bit
    assign out[2 + k]  = da_p[k];
    assign out[9 + k]  = da_n[k];
    assign out[16 + k] = db_p[k];
    assign out[23 + k] = db_n[k];
  end

  for (genvar k = 0; k < 8; k++) begin : word_bit
    assign out[30 + k] = dout[k];
    assign out[42 + k] = cuts[k];
  end

  assign out[38:41] = {dch, dvalid, done_a, done_b};

  assign out_low  = out[0:24];
  assign out_high = out[25:49];

endmodule
