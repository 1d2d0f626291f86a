`timescale 1ps / 1ps

// Asynchronous SAR controller of one channel. The falling CLK that ends the
// channel's tracking phase starts the conversion, once the channel has
// tracked since reset, and from then on the comparator paces the loop. Each
// decision sets its DAC bit and drops CLKC, and CLKC rises again through the
// settling delay line once the comparator has reset. We clear everything when
// the channel starts tracking again, and the output stage captures the code on
// that same rising CLK, filled if the eighth decision has not come by then.

module sar_channel #(
  parameter int unsigned SETTLE_STAGES = 2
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
  logic       sampled;
  logic       clear;
  logic       open;
  logic       ready;
  logic       run;
  logic [8:0] token;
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

  // end of the tracking phase
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) sampled <= 1'b0;
    else        sampled <= tracking;

  // The clear is taken from flops rather than from CLK, so that it comes
  // after the edge on which the output stage reads the code, and STA times
  // it as data. It ends on the falling CLK, about 1 ns before the select
  // falls at the slow corner. The SDC keeps CLKC from rising before the
  // switch has opened.
  assign open  = !tracking || sampled;
  assign clear = !rst_n || !open;

  // Run is steady while the conversion starts, so the falling CLK reaches
  // CLKC through open alone, which the clock gate takes on its own gate.
  assign run = armed && rst_n && !done;

  sar_clock_gate #(
    .SETTLE_STAGES(SETTLE_STAGES)
  ) clock_gate (
    .outp (outp),
    .outn (outn),
    .run  (run),
    .open (open),
    .clkc (clkc),
    .ready(ready)
  );

  // The pointer is a one-hot token, so that no decode sits between it and
  // the DAC-bit flops. Its last bit is DONE and stays set, so a decision
  // after the eighth changes nothing.
  always_ff @(posedge ready or posedge clear)
    if (clear) token <= 9'b1_0000_0000;
    else       token <= {1'b0, token[8:2], token[1] | token[0]};

  assign active = token[8:1];
  assign done   = token[0];

  // The winning comparator output clocks the bits directly, which keeps the
  // OR gate and its clock tree out of the DAC path. The token moves on the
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


// CLKC of one channel: low while either comparator output is high, and high
// again once both are low and the settling delay has passed. Synthesis gets
// the kit's cells by hand, so that CLKC falls one gate after the comparator,
// and the pointer's clock gets its own gate, out of the loop. Simulation
// passes the edges straight through, and the co-simulation adds the routed
// delays.

/* verilator lint_off UNUSEDPARAM */
module sar_clock_gate #(
  parameter int unsigned SETTLE_STAGES = 1
) (
  input  logic outp,
  input  logic outn,
  input  logic run,
  input  logic open,
  output logic clkc,
  output logic ready
);
/* verilator lint_on UNUSEDPARAM */

`ifdef SYNTHESIS
  logic [SETTLE_STAGES:0] tap;
  logic                   enabled;
  logic                   hold_n;

  (* keep *) sg13g2_nor2_1 loop_ready (
    .A(outp),
    .B(outn),
    .Y(tap[0])
  );

  // The comparator's reset and clock input count towards the DAC's window,
  // so the first stage is a plain buffer and only the others are delay cells.
  for (genvar i = 0; i < SETTLE_STAGES; i++) begin : stage
    if (i == 0) begin : first
      (* keep *) sg13g2_buf_1 delay_cell (
        .A(tap[i]),
        .X(tap[i + 1])
      );
    end else begin : later
      (* keep *) sg13g2_dlygate4sd1_1 delay_cell (
        .A(tap[i]),
        .X(tap[i + 1])
      );
    end
  end

  (* keep *) sg13g2_and2_1 loop_start (
    .A(run),
    .B(open),
    .X(enabled)
  );

  (* keep *) sg13g2_nand2_1 loop_hold (
    .A(enabled),
    .B(tap[SETTLE_STAGES]),
    .Y(hold_n)
  );

  (* keep *) sg13g2_nor3_2 loop_clkc (
    .A(outp),
    .B(outn),
    .C(hold_n),
    .Y(clkc)
  );

  (* keep *) sg13g2_or2_2 loop_pointer (
    .A(outp),
    .B(outn),
    .X(ready)
  );
`else
  assign ready = outp || outn;
  assign clkc  = run && open && !ready;
`endif

endmodule
