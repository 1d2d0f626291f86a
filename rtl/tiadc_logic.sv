`timescale 1ps / 1ps

// Logic of the two-way interleaved ADC: two SAR controllers and the output
// stage. On every rising CLK the channel whose select is high starts tracking,
// and the code it converted since its previous sampling edge is captured. The
// code goes out on the next rising CLK, offset corrected and tagged with DCH,
// so a last decision on the capturing edge can move it by one LSB at most. In
// TEST mode the raw codes of A and B go out on DOUT and DOUT_B together, once
// every 20 ns, always pairing an A sample with the B sample taken 10 ns after
// it, so that a tester never pairs them the other way round.

module tiadc_logic #(
  parameter int unsigned SETTLE_STAGES = 2
) (
  input  logic              CLK,
  input  logic              RST_N,
  input  logic              PHI_A,
  input  logic              PHI_B,
  input  logic              OUTA_P,
  input  logic              OUTA_N,
  input  logic              OUTB_P,
  input  logic              OUTB_N,
  input  logic signed [4:0] OFFSET_A,
  input  logic signed [4:0] OFFSET_B,
  input  logic              TEST,
  output logic              CLKC_A,
  output logic              CLKC_B,
  output logic        [6:0] DA_P,
  output logic        [6:0] DA_N,
  output logic        [6:0] DB_P,
  output logic        [6:0] DB_N,
  output logic        [7:0] DOUT,
  output logic        [7:0] DOUT_B,
  output logic              DCH,
  output logic              DVALID,
  output logic              DONE_A,
  output logic              DONE_B,
  output logic        [7:0] CUTS
);

  logic       armed_a;
  logic       armed_b;
  logic [7:0] code_a;
  logic [7:0] code_b;
  logic       close_a;
  logic       close_b;
  logic       closed_a;
  logic       closed_b;
  logic [6:0] upper;
  logic       last_a;
  logic       last_b;
  logic       finished_a;
  logic       finished_b;
  logic [7:0] raw_a;
  logic [7:0] raw_b;
  logic       cut_a;
  logic       cut_b;
  logic [7:0] cuts_next;
  logic [7:0] held_a;
  logic       held_a_valid;

  // channels
  sar_channel #(
    .SETTLE_STAGES(SETTLE_STAGES)
  ) channel_a (
    .clk  (CLK),
    .rst_n(RST_N),
    .phi  (PHI_A),
    .outp (OUTA_P),
    .outn (OUTA_N),
    .clkc (CLKC_A),
    .dp   (DA_P),
    .dn   (DA_N),
    .armed(armed_a),
    .done (DONE_A),
    .code (code_a)
  );

  sar_channel #(
    .SETTLE_STAGES(SETTLE_STAGES)
  ) channel_b (
    .clk  (CLK),
    .rst_n(RST_N),
    .phi  (PHI_B),
    .outp (OUTB_P),
    .outn (OUTB_N),
    .clkc (CLKC_B),
    .dp   (DB_P),
    .dn   (DB_N),
    .armed(armed_b),
    .done (DONE_B),
    .code (code_b)
  );

  // A channel's conversion window closes on the rising CLK that starts its
  // tracking. The first one after reset closes no conversion.
  assign close_a = PHI_A && armed_a;
  assign close_b = PHI_B && armed_b;

  // The last bit and DONE change with the eighth decision, which can come on
  // the capturing edge itself. Each enters one flop and nothing else that CLK
  // clocks, so whichever way that flop resolves, the word formed from it on the
  // next edge is off by one LSB at most, or its conversion is counted as cut.
  // The upper bits are settled by then, and one set of flops takes them from
  // the closing channel, which keeps the clock tree small.
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      closed_a   <= 1'b0;
      closed_b   <= 1'b0;
      upper      <= '0;
      last_a     <= 1'b0;
      last_b     <= 1'b0;
      finished_a <= 1'b0;
      finished_b <= 1'b0;
    end else begin
      closed_a   <= close_a;
      closed_b   <= close_b;
      upper      <= close_b ? code_b[7:1] : code_a[7:1];
      last_a     <= code_a[0];
      last_b     <= code_b[0];
      finished_a <= DONE_A;
      finished_b <= DONE_B;
    end

  assign raw_a = {upper, last_a};
  assign raw_b = {upper, last_b};

  // offset correction
  function automatic logic [7:0] correct(input logic [7:0] code, input logic signed [4:0] offset);
    logic signed [9:0] value;
    value = $signed({2'b00, code}) - $signed({{5{offset[4]}}, offset});
    if (value < 0)
      return 8'd0;
    else if (value > 255)
      return 8'd255;
    else
      return value[7:0];
  endfunction

  // cut count, saturating at 255
  assign cut_a = closed_a && !finished_a;
  assign cut_b = closed_b && !finished_b;

  always_comb begin
    cuts_next = CUTS;
    if (cut_a && cut_b)
      cuts_next = (CUTS >= 8'hfe) ? 8'hff : CUTS + 8'd2;
    else if (cut_a || cut_b)
      cuts_next = (CUTS == 8'hff) ? 8'hff : CUTS + 8'd1;
  end

  // output stage
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      DOUT         <= '0;
      DOUT_B       <= '0;
      DCH          <= 1'b0;
      DVALID       <= 1'b0;
      CUTS         <= '0;
      held_a       <= '0;
      held_a_valid <= 1'b0;
    end else begin
      if (TEST) begin
        // A's code waits for the B sample taken 10 ns after it
        if (closed_a) begin
          held_a       <= raw_a;
          held_a_valid <= 1'b1;
        end

        DVALID <= closed_b && held_a_valid;
        DCH    <= 1'b0;

        if (closed_b) begin
          DOUT         <= held_a;
          DOUT_B       <= raw_b;
          held_a_valid <= 1'b0;
        end
      end else begin
        DVALID       <= closed_a || closed_b;
        DOUT_B       <= '0;
        held_a_valid <= 1'b0;

        if (closed_a) begin
          DOUT <= correct(raw_a, OFFSET_A);
          DCH  <= 1'b0;
        end

        if (closed_b) begin
          DOUT <= correct(raw_b, OFFSET_B);
          DCH  <= 1'b1;
        end
      end

      CUTS <= cuts_next;
    end

endmodule
