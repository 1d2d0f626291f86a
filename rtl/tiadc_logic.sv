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
  logic [7:0] corrected_a_low;
  logic [7:0] corrected_a_high;
  logic [7:0] corrected_b_low;
  logic [7:0] corrected_b_high;
  logic       close_a;
  logic       close_b;
  logic [7:0] cuts_plus_one;
  logic [7:0] cuts_plus_two;
  logic [7:0] cuts_none_done;
  logic [7:0] cuts_a_done;
  logic [7:0] cuts_b_done;
  logic [7:0] cuts_next;
  logic [7:0] held_a;
  logic       held_a_valid;
  logic [7:0] word_low;
  logic [7:0] word_high;
  logic [7:0] word;
  logic       last;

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

  // A channel's conversion window closes on the rising CLK that starts its
  // tracking. The first one after reset closes no conversion.
  assign close_a = PHI_A && armed_a;
  assign close_b = PHI_B && armed_b;

  // cut count, saturating at 255
  assign cuts_plus_one = (CUTS == 8'hff) ? 8'hff : CUTS + 8'd1;
  assign cuts_plus_two = (CUTS >= 8'hfe) ? 8'hff : CUTS + 8'd2;

  // A closing channel without DONE counts one cut. DONE comes with the
  // eighth decision, so we form the count for each pair of flags and let
  // them select at the flops.
  always_comb begin
    cuts_none_done = CUTS;
    if (close_a && close_b)
      cuts_none_done = cuts_plus_two;
    else if (close_a || close_b)
      cuts_none_done = cuts_plus_one;
  end

  assign cuts_a_done = close_b ? cuts_plus_one : CUTS;
  assign cuts_b_done = close_a ? cuts_plus_one : CUTS;

  done_select select_cuts (
    .none_done(cuts_none_done),
    .a_done   (cuts_a_done),
    .b_done   (cuts_b_done),
    .both_done(CUTS),
    .done_a   (DONE_A),
    .done_b   (DONE_B),
    .cuts     (cuts_next)
  );

  // next output word for either value of the last bit
  always_comb begin
    word_low  = DOUT;
    word_high = DOUT;
    if (TEST) begin
      if (close_b) begin
        word_low  = held_a;
        word_high = held_a;
      end
    end else if (close_b) begin
      word_low  = corrected_b_low;
      word_high = corrected_b_high;
    end else if (close_a) begin
      word_low  = corrected_a_low;
      word_high = corrected_a_high;
    end
  end

  assign last = close_b ? code_b[0] : code_a[0];

  last_bit_select select_word (
    .low  (word_low),
    .high (word_high),
    .last (last),
    .word (word)
  );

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
          DOUT_B       <= code_b;
          held_a_valid <= 1'b0;
        end
      end else begin
        DVALID       <= close_a || close_b;
        DOUT_B       <= '0;
        held_a_valid <= 1'b0;

        if (close_a)
          DCH <= 1'b0;

        if (close_b)
          DCH <= 1'b1;
      end

      DOUT <= word;
      CUTS <= cuts_next;
    end

endmodule


// Output word chosen by the last bit. Synthesis gets one kit multiplexer a
// bit in front of the output flops, because the last bit arrives 1.8 ns
// before the CLK edge and would otherwise be mapped into the depth of the
// offset correction.

module last_bit_select (
  input  logic [7:0] low,
  input  logic [7:0] high,
  input  logic       last,
  output logic [7:0] word
);

`ifdef SYNTHESIS
  for (genvar k = 0; k < 8; k++) begin : bit_select
    (* keep *) sg13g2_mux2_1 select (
      .A0(low[k]),
      .A1(high[k]),
      .S (last),
      .X (word[k])
    );
  end
`else
  assign word = last ? high : low;
`endif

endmodule


// Cut count chosen by the DONE flags, with the same kit cells for the same
// reason as the last bit. Each flag reaches the eight selects through a
// buffer of its own, so that a buffer tree on the flags never sits between
// the pointer and the DONE port.

module done_select (
  input  logic [7:0] none_done,
  input  logic [7:0] a_done,
  input  logic [7:0] b_done,
  input  logic [7:0] both_done,
  input  logic       done_a,
  input  logic       done_b,
  output logic [7:0] cuts
);

`ifdef SYNTHESIS
  logic select_a;
  logic select_b;

  (* keep *) sg13g2_buf_4 done_a_buffer (
    .A(done_a),
    .X(select_a)
  );

  (* keep *) sg13g2_buf_4 done_b_buffer (
    .A(done_b),
    .X(select_b)
  );

  for (genvar k = 0; k < 8; k++) begin : bit_select
    (* keep *) sg13g2_mux4_1 select (
      .A0(none_done[k]),
      .A1(a_done[k]),
      .A2(b_done[k]),
      .A3(both_done[k]),
      .S0(select_a),
      .S1(select_b),
      .X (cuts[k])
    );
  end
`else
  always_comb
    case ({done_b, done_a})
      2'b00:   cuts = none_done;
      2'b01:   cuts = a_done;
      2'b10:   cuts = b_done;
      default: cuts = both_done;
    endcase
`endif

endmodule
