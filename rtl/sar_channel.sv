`timescale 1ps / 1ps

// Asynchronous SAR controller of one channel. A falling select starts the
// conversion once the channel has tracked since reset, and from then on the
// comparator paces the loop. Each decision sets its DAC bit and drops CLKC,
// and CLKC rises again through the settling delay line once the comparator
// has reset. We clear everything when the channel starts tracking again, and
// the output stage reads the code on that same rising CLK, filled if the
// eighth decision has not come by then.

module sar_channel #(
  parameter int unsigned SETTLE_STAGES = 1
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       phi,
  input  logic       outp,
  input  logic       outn,
  output logic       clkc,
  output logic [6:0] dp,
  output logic [6:0] dn,
  output logic       armed,
  output logic       done,
  output logic [7:0] code
);

  logic       tracking;
  logic       clear;
  logic       ready;
  logic       ready_n;
  logic       settled;
  logic       run;
  logic [7:0] decided;
  logic [7:0] active;
  logic       lsb;

  // tracking phase
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tracking <= 1'b0;
      armed    <= 1'b0;
    end else begin
      tracking <= phi;
      armed    <= armed | phi;
    end

  // The clear is taken from the tracking flop rather than from CLK, so that
  // it comes after the edge on which the output stage reads the code. It
  // lasts until the select falls, where the conversion starts.
  assign clear = !rst_n || (tracking && phi);

  // comparator clock
  assign ready   = outp | outn;
  assign ready_n = !ready;

  sar_delay_line #(
    .STAGES(SETTLE_STAGES)
  ) settle (
    .a(ready_n),
    .y(settled)
  );

  assign run  = armed && !clear && !done;
  assign clkc = run && ready_n && settled;

  // decision pointer
  always_ff @(posedge ready or posedge clear)
    if (clear) decided <= '0;
    else       decided <= {1'b1, decided[7:1]};

  assign active = ~decided & {1'b1, decided[7:1]};
  assign done   = decided[0];

  // The winning comparator output clocks the bits directly, which keeps the
  // OR gate and its clock tree out of the DAC path. The pointer moves on the
  // later ready edge, so each flop still sees the bit it decides.
  always_ff @(posedge outp or posedge clear)
    if (clear) begin
      dn  <= '0;
      lsb <= 1'b0;
    end else begin
      dn  <= dn | active[7:1];
      lsb <= lsb | active[0];
    end

  always_ff @(posedge outn or posedge clear)
    if (clear) dp <= '0;
    else       dp <= dp | active[7:1];

  // Undecided bits read as zero, so OR-ing in the pointer fills a cut
  // conversion with a one and then zeros, the middle of what is left.
  assign code = {dn, lsb} | active;

endmodule


// Settling delay of the decision loop. Synthesis gets a chain of the kit's
// delay cells. Simulation passes the edge straight through, and the
// co-simulation adds their slow-corner delay to CLKC's rising edge.

/* verilator lint_off UNUSEDPARAM */
module sar_delay_line #(
  parameter int unsigned STAGES = 1
) (
  input  logic a,
  output logic y
);
/* verilator lint_on UNUSEDPARAM */

`ifdef SYNTHESIS
  logic [STAGES:0] tap;

  assign tap[0] = a;

  for (genvar i = 0; i < STAGES; i++) begin : stage
    (* keep *) sg13g2_dlygate4sd1_1 delay_cell (
      .A(tap[i]),
      .X(tap[i + 1])
    );
  end

  assign y = tap[STAGES];
`else
  // The co-simulation applies this delay outside the model, on CLKC
  assign y = a;
`endif

endmodule
