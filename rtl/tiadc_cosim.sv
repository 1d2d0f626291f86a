`timescale 1ps / 1ps

// Top for co-simulation in ngspice through d_cosim. Node k of the instance's
// input list is in[k], and node k of its output list is out[k]. We split out
// into two ports because the shim that vlnggen compiles reads only ports of
// up to 32 bits numbered from zero. Both are of one C width, so Verilator
// keeps them in declaration order.
//
// Each output carries the delay of its path in the kit's slow Liberty
// (sg13g2_stdcell_slow_1p08V_125C). The loads are estimates until the blocks
// are drawn, 25 fF on CLKC (the comparator's clock gates and wire), 10 fF
// on a DAC bit and 5 fF on the other pins. The settling delay line is inside
// sar_channel and is not counted here.
//
// Each figure is the Liberty delay less 75 ps, because the deck adds that
// much. The d_cosim model must have delay=50p, and its dac_bridge models must
// ramp in 50 ps, which puts the 50 % point 25 ps after the event. The
// transient's maximum step must not exceed the d_cosim delay. With a longer
// step an output can fall due before the step that produced it ends, and
// d_cosim then loses inputs that came later in the same step.

/* verilator lint_off ASCRANGE */
module tiadc_cosim (
  input  logic [0:7]  in,
  output logic [0:24] out_low,
  output logic [0:24] out_high
);

  logic [0:49] out;
/* verilator lint_on ASCRANGE */

  localparam int unsigned BRIDGE = 75;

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
  logic [27:0] dac;
  logic [17:0] word;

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

  // CLKC falls from OUTP or OUTN through nor2_1 and and3_2 (276 ps). It
  // rises from both of them low through nor2_1, the delay line and and3_2
  // (415 ps without the delay line), and it starts a conversion by about the
  // same path.
  cosim_delay #(
    .WIDTH(2),
    .RISE (415 - BRIDGE),
    .FALL (276 - BRIDGE)
  ) clkc_delay (
    .a({clkc_b, clkc_a}),
    .y({out[1], out[0]})
  );

  // A DAC bit rises from OUTP or OUTN through the buf_4 that clocks eight
  // flops and dfrbp_1 CLK to Q (535 ps). It falls after the rising CLK that
  // starts tracking: buf_8 clock tree, tracking dfrbp_1, nand2_1, and2_1,
  // buf_8 reset tree of 24 flops and dfrbp_1 RESET_B to Q (1417 ps).
  cosim_delay #(
    .WIDTH(28),
    .RISE (535 - BRIDGE),
    .FALL (1417 - BRIDGE)
  ) dac_delay (
    .a({db_n, db_p, da_n, da_p}),
    .y(dac)
  );

  // out[2] to out[8] are DA_P[0] to DA_P[6], and so on up to DB_N
  for (genvar k = 0; k < 7; k++) begin : dac_bit
    assign out[2 + k]  = dac[k];
    assign out[9 + k]  = dac[7 + k];
    assign out[16 + k] = dac[14 + k];
    assign out[23 + k] = dac[21 + k];
  end

  // Words from the rising CLK: buf_8 clock tree of about 40 flops and
  // dfrbp_1 CLK to Q (538 ps rising, 514 ps falling).
  cosim_delay #(
    .WIDTH(18),
    .RISE (538 - BRIDGE),
    .FALL (514 - BRIDGE)
  ) word_delay (
    .a({cuts, dvalid, dch, dout}),
    .y(word)
  );

  for (genvar k = 0; k < 8; k++) begin : word_bit
    assign out[30 + k] = word[k];
    assign out[42 + k] = word[10 + k];
  end

  assign out[38] = word[8];
  assign out[39] = word[9];

  // DONE rises from OUTP or OUTN through or2_2, the buf_4 that clocks the
  // pointer and dfrbp_1 (641 ps). It falls with the clear, as a DAC bit does
  // (1398 ps).
  cosim_delay #(
    .WIDTH(2),
    .RISE (641 - BRIDGE),
    .FALL (1398 - BRIDGE)
  ) done_delay (
    .a({done_b, done_a}),
    .y({out[41], out[40]})
  );

  assign out_low  = out[0:24];
  assign out_high = out[25:49];

endmodule


// Transport delay with separate rise and fall figures, which keeps pulses
// shorter than the delay, as the real paths do (a DONE pulse can be shorter
// than its own delay when the eighth decision comes late). Each edge waits
// in its own process, and an edge that comes out after a later one has is
// dropped. Verilator's assign #(rise, fall) takes the first figure for both
// edges and swallows short pulses, so it is not used.

module cosim_delay #(
  parameter int unsigned WIDTH = 1,
  parameter int unsigned RISE  = 0,
  parameter int unsigned FALL  = 0
) (
  input  logic [WIDTH-1:0] a,
  output logic [WIDTH-1:0] y
);

`ifdef SYNTHESIS
  assign y = a;
`else
  /* verilator lint_off BLKSEQ */
  for (genvar k = 0; k < WIDTH; k++) begin : bit_delay
    int unsigned issued;
    int unsigned applied;

    initial begin
      issued  = 0;
      applied = 0;
      y[k]    = 1'b0;
    end

    always @(posedge a[k]) begin
      issued = issued + 1;
      fork
        begin
          automatic int unsigned id = issued;
          #(RISE);
          if (id > applied) begin
            applied = id;
            y[k]    = 1'b1;
          end
        end
      join_none
    end

    always @(negedge a[k]) begin
      issued = issued + 1;
      fork
        begin
          automatic int unsigned id = issued;
          #(FALL);
          if (id > applied) begin
            applied = id;
            y[k]    = 1'b0;
          end
        end
      join_none
    end
  end
  /* verilator lint_on BLKSEQ */
`endif

endmodule
