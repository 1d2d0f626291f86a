`timescale 1ps / 1ps

// Logic of the two-way interleaved ADC: two SAR controllers and the output
// stage. On every rising CLK the channel whose select is high starts tracking,
// and the code it converted since its previous sampling edge goes out, offset
// corrected and tagged with DCH. In TEST mode the raw codes of A and B go out
// on DOUT and DOUT_B together, once every 20 ns, always pairing an A sample
// with the B sample taken 10 ns after it, so that a tester never pairs them
// the other way round.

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
  logic [7:0] corrected_a;
  logic [7:0] corrected_b;
  logic [7:0] corrected_a_low;
  logic [7:0] corrected_a_high;
  logic [7:0] corrected_b_low;
  logic [7:0] corrected_b_high;
  logic       close_a;
  logic       close_b;
  logic       cut_a;
  logic       cut_b;
  logic [7:0] cuts_plus_one;
  logic [7:0] cuts_plus_two;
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

  // The last bit is decided up to 1.8 ns before the CLK edge that reads the
  // code, too late for the subtraction. We correct both values of it from
  // the upper bits and let the last bit select.
  assign corrected_a_low  = correct({code_a[7:1], 1'b0}, OFFSET_A);
  assign corrected_a_high = correct({code_a[7:1], 1'b1}, OFFSET_A);
  assign corrected_b_low  = correct({code_b[7:1], 1'b0}, OFFSET_B);
  assign corrected_b_high = correct({code_b[7:1], 1'b1}, OFFSET_B);

  assign corrected_a = code_a[0] ? corrected_a_high : corrected_a_low;
  assign corrected_b = code_b[0] ? corrected_b_high : corrected_b_low;

  // A channel's conversion window closes on the rising CLK that starts its
  // tracking. The first one after reset closes no conversion.
  assign close_a = PHI_A && armed_a;
  assign close_b = PHI_B && armed_b;

  assign cut_a = close_a && !DONE_A;
  assign cut_b = close_b && !DONE_B;

  // cut count, saturating at 255
  assign cuts_plus_one = (CUTS == 8'hff) ? 8'hff : CUTS + 8'd1;
  assign cuts_plus_two = (CUTS >= 8'hfe) ? 8'hff : CUTS + 8'd2;

  always_comb
    case ({cut_a, cut_b})
      2'b00:   cuts_next = CUTS;
      2'b11:   cuts_next = cuts_plus_two;
      default: cuts_next = cuts_plus_one;
    endcase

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
        if (close_a) begin
          held_a       <= code_a;
          held_a_valid <= 1'b1;
        end

        DVALID <= close_b && held_a_valid;
        DCH    <= 1'b0;

        if (close_b) begin
          DOUT         <= held_a;
          DOUT_B       <= code_b;
          held_a_valid <= 1'b0;
        end
      end else begin
        DVALID       <= close_a || close_b;
        DOUT_B       <= '0;
        held_a_valid <= 1'b0;

        if (close_a) begin
          DOUT <= corrected_a;
          DCH  <= 1'b0;
        end

        if (close_b) begin
          DOUT <= corrected_b;
          DCH  <= 1'b1;
        end
      end

      CUTS <= cuts_next;
    end

endmodule
