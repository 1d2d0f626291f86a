`timescale 1ps / 1fs

// Self-checking testbench of the logic inside the real-number model. Every
// code is compared with the ideal SAR of the held value, computed here from
// the channel's own weights and offset.
module tiadc_tb;

  localparam real PERIOD_S     = 10e-9;
  localparam real FIRST_FALL_S = 9e-9;
  localparam real LSB_V        = 1.0 / 256;

  `include "tiadc_harness.svh"

  integer failures = 0;
  integer checked  = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $display("FAIL at %0.3f ns: %s", $realtime / 1000.0, message);
  endtask

  // channel parameters
  task automatic set_channel(input int channel, input real gain, input real pedestal_v, input real offset_v,
                             input real mismatch);
    for (int i = 0; i < 7; i++) begin
      if (channel == 0) begin
        model.channel_a.weights_p_v[i] = LSB_V * (2.0 ** i) * (1.0 + mismatch * (i % 3 - 1));
        model.channel_a.weights_n_v[i] = LSB_V * (2.0 ** i) * (1.0 - mismatch * (i % 2));
      end else begin
        model.channel_b.weights_p_v[i] = LSB_V * (2.0 ** i) * (1.0 - mismatch * (i % 3 - 1));
        model.channel_b.weights_n_v[i] = LSB_V * (2.0 ** i) * (1.0 + mismatch * (i % 2));
      end
    end
    if (channel == 0) begin
      model.channel_a.instant_s      = 0.19e-9;
      model.channel_a.gain           = gain;
      model.channel_a.pedestal_v     = pedestal_v;
      model.channel_a.offset_v       = offset_v;
      model.channel_a.decision_s     = 0.6e-9;
      model.channel_a.decision_tau_s = 0.15e-9;
      model.channel_a.reset_s        = 0.1e-9;
      model.channel_a.table_length   = 3;
      model.channel_a.delay_input_v[0] = 0.35;
      model.channel_a.delay_input_v[1] = 0.6;
      model.channel_a.delay_input_v[2] = 0.85;
      model.channel_a.delay_s[0]     = -0.4e-12;
      model.channel_a.delay_s[1]     = 0.0;
      model.channel_a.delay_s[2]     = 0.9e-12;
    end else begin
      model.channel_b.instant_s      = 0.192e-9;
      model.channel_b.gain           = gain;
      model.channel_b.pedestal_v     = pedestal_v;
      model.channel_b.offset_v       = offset_v;
      model.channel_b.decision_s     = 0.6e-9;
      model.channel_b.decision_tau_s = 0.15e-9;
      model.channel_b.reset_s        = 0.1e-9;
      model.channel_b.table_length   = 3;
      model.channel_b.delay_input_v[0] = 0.35;
      model.channel_b.delay_input_v[1] = 0.6;
      model.channel_b.delay_input_v[2] = 0.85;
      model.channel_b.delay_s[0]     = -0.5e-12;
      model.channel_b.delay_s[1]     = 0.0;
      model.channel_b.delay_s[2]     = 0.8e-12;
    end
  endtask

  // Ideal SAR of a held value, summing the DAC in the model's order
  function automatic logic [7:0] ideal_code(input int channel, input real held_v);
    logic [6:0] dp;
    logic [6:0] dn;
    logic [7:0] code;
    real        top_v;
    real        offset_v;
    dp = '0;
    dn = '0;
    offset_v = channel == 0 ? model.channel_a.offset_v : model.channel_b.offset_v;
    for (int k = 0; k < 8; k++) begin
      top_v = held_v;
      for (int i = 0; i < 7; i++) begin
        if (dp[i]) top_v += channel == 0 ? model.channel_a.weights_p_v[i] : model.channel_b.weights_p_v[i];
        if (dn[i]) top_v -= channel == 0 ? model.channel_a.weights_n_v[i] : model.channel_b.weights_n_v[i];
      end
      code[7 - k] = top_v - offset_v > 0.0;
      if (k < 7) begin
        if (code[7 - k]) dn[6 - k] = 1'b1;
        else             dp[6 - k] = 1'b1;
      end
    end
    return code;
  endfunction

  // A conversion cut after some decisions keeps them, then a one and zeros
  function automatic logic [7:0] cut_code(input logic [7:0] code, input int decisions);
    logic [7:0] kept;
    if (decisions >= 8) return code;
    kept = code & ~(8'hff >> decisions);
    return kept | (8'h80 >> decisions);
  endfunction

  function automatic logic [7:0] corrected(input logic [7:0] code, input logic signed [4:0] offset);
    int value;
    value = int'(code) - int'(offset);
    return value < 0 ? 8'd0 : value > 255 ? 8'd255 : 8'(value);
  endfunction

  // samples as the model takes them
  real edges_a[$];
  real helds_a[$];
  int  counts_a[$];
  real edges_b[$];
  real helds_b[$];
  int  counts_b[$];

  always @(model.channel_a.samples) begin
    edges_a.push_back(model.channel_a.edge_s);
    helds_a.push_back(model.channel_a.held_v);
    counts_a.push_back(model.channel_a.decisions);
  end

  always @(model.channel_b.samples) begin
    edges_b.push_back(model.channel_b.edge_s);
    helds_b.push_back(model.channel_b.held_v);
    counts_b.push_back(model.channel_b.decisions);
  end

  task automatic flush();
    edges_a.delete();
    helds_a.delete();
    counts_a.delete();
    edges_b.delete();
    helds_b.delete();
    counts_b.delete();
  endtask

  // what the logic saw on each rising edge
  real               rise_s;
  real               fall_s;
  logic              test_at_rise;
  logic signed [4:0] offset_a_at_rise;
  logic signed [4:0] offset_b_at_rise;
  int                decisions_a_at_rise;
  int                decisions_b_at_rise;
  int                decisions_a_at_capture;
  int                decisions_b_at_capture;
  int                expected_cuts = 0;
  bit                pending_a = 1'b0;
  logic        [7:0] pending_a_code;
  real               pending_a_edge_s;
  int                saturated_low = 0;
  int                saturated_high = 0;
  int                pairs = 0;
  int                cut_codes = 0;

  function automatic bit near(input real a, input real b);
    return (a - b < 1e-12) && (b - a < 1e-12);
  endfunction

  // Checks the word that left on the last rising edge. Its code was captured
  // on the rising edge before, and corrected with the offset of this one.
  task automatic check_outputs();
    real        due_s;
    int         channel;
    real        held_v;
    int         decisions;
    logic [7:0] raw;
    logic [7:0] expected;
    logic signed [4:0] offset;

    due_s = rise_s - 2.5 * PERIOD_S;
    channel = -1;

    // a sample that was never put out
    while (edges_a.size() > 0 && edges_a[0] < due_s - 1e-12) begin
      fail($sformatf("channel A sample of %0.3f ns never came out", edges_a[0] * 1e9));
      void'(edges_a.pop_front()); void'(helds_a.pop_front()); void'(counts_a.pop_front());
    end
    while (edges_b.size() > 0 && edges_b[0] < due_s - 1e-12) begin
      fail($sformatf("channel B sample of %0.3f ns never came out", edges_b[0] * 1e9));
      void'(edges_b.pop_front()); void'(helds_b.pop_front()); void'(counts_b.pop_front());
    end

    if (edges_a.size() > 0 && near(edges_a[0], due_s)) begin
      channel = 0;
      void'(edges_a.pop_front());
      held_v = helds_a.pop_front();
      decisions = decisions_a_at_capture - counts_a.pop_front();
    end else if (edges_b.size() > 0 && near(edges_b[0], due_s)) begin
      channel = 1;
      void'(edges_b.pop_front());
      held_v = helds_b.pop_front();
      decisions = decisions_b_at_capture - counts_b.pop_front();
    end

    if (channel >= 0) begin
      raw = cut_code(ideal_code(channel, held_v), decisions);
      if (decisions < 8) begin
        cut_codes++;
        if (expected_cuts < 255) expected_cuts++;
      end
    end

    if (cuts !== 8'(expected_cuts))
      fail($sformatf("CUTS %0d, expected %0d", cuts, expected_cuts));

    if (!test_at_rise) begin
      pending_a = 1'b0;
      if (channel < 0) begin
        if (dvalid !== 1'b0) fail("DVALID high with no conversion due");
        return;
      end
      offset = channel == 0 ? offset_a_at_rise : offset_b_at_rise;
      expected = corrected(raw, offset);
      checked++;
      if (dvalid !== 1'b1) fail($sformatf("DVALID low for the channel %0d code", channel));
      if (dch !== 1'(channel)) fail($sformatf("DCH %b for a channel %0d code", dch, channel));
      if (dout_b !== 8'd0) fail($sformatf("DOUT_B %0d in normal mode", dout_b));
      if (dout !== expected)
        fail($sformatf("channel %0d code %0d, expected %0d (raw %0d, offset %0d, held %0.6f V)",
                       channel, dout, expected, raw, offset, held_v));
      if (int'(raw) - int'(offset) < 0 && offset > 0) saturated_low++;
      if (int'(raw) - int'(offset) > 255 && offset < 0) saturated_high++;
      return;
    end

    // TEST mode: A waits for the B sample taken one period after it
    if (channel == 0) begin
      pending_a = 1'b1;
      pending_a_code = raw;
      pending_a_edge_s = due_s;
    end
    if (channel == 1 && pending_a && near(pending_a_edge_s, due_s - PERIOD_S)) begin
      checked++;
      pairs++;
      if (dvalid !== 1'b1) fail("DVALID low for a TEST pair");
      if (dch !== 1'b0) fail("DCH high in TEST mode");
      if (dout !== pending_a_code) fail($sformatf("TEST DOUT %0d, expected A code %0d", dout, pending_a_code));
      if (dout_b !== raw) fail($sformatf("TEST DOUT_B %0d, expected B code %0d", dout_b, raw));
      pending_a = 1'b0;
    end else if (dvalid !== 1'b0)
      fail("DVALID high in TEST mode with no pair due");
    if (channel == 1) pending_a = 1'b0;
  endtask

  // clock
  task automatic wait_until(input real time_s);
    if (time_s * 1e12 < $realtime) $fatal(1, "testbench: %g s is in the past", time_s);
    #(time_s * 1e12 - $realtime);
  endtask

  task automatic run_periods(input int count, input bit release_on_last = 1'b0);
    for (int k = 0; k < count; k++) begin
      wait_until(rise_s);
      test_at_rise           = test;
      offset_a_at_rise       = offset_a;
      offset_b_at_rise       = offset_b;
      decisions_a_at_capture = decisions_a_at_rise;
      decisions_b_at_capture = decisions_b_at_rise;
      decisions_a_at_rise    = model.channel_a.decisions;
      decisions_b_at_rise    = model.channel_b.decisions;
      clk = 1'b1;
      wait_until(fall_s);
      if (rst_n === 1'b1) check_outputs();
      else begin
        checked++;
        if (dvalid !== 1'b0 || dout !== 8'd0 || dout_b !== 8'd0 || dch !== 1'b0 || cuts !== 8'd0)
          fail("outputs not cleared in reset");
      end
      if (release_on_last && k == count - 1) begin
        flush();
        expected_cuts = 0;
        rst_n = 1'b1;
      end
      clk = 1'b0;
      rise_s += PERIOD_S;
      fall_s += PERIOD_S;
    end
  endtask

  int checked_before;

  initial begin
    #1;
    rst_n = 1'b0;
    set_channel(0, 0.998, -1.0e-3, 1.2e-3, 0.004);
    set_channel(1, 1.003, 0.6e-3, -2.3e-3, 0.003);
    source.amplitude_v  = 0.48;
    source.frequency_hz = 48.97e6;
    source.phase_rad    = 0.3;
    rise_s = FIRST_FALL_S - PERIOD_S / 2.0;
    fall_s = FIRST_FALL_S;

    // reset, released on the falling edge at 29 ns
    run_periods(3, 1'b1);

    // normal operation
    checked_before = checked;
    run_periods(300);
    if (checked - checked_before < 290) fail($sformatf("only %0d codes checked in normal mode", checked - checked_before));

    // offsets at both ends of the range, on a tone past full scale
    source.amplitude_v = 0.53;
    offset_a = 5'sd15;
    offset_b = -5'sd16;
    run_periods(200);
    offset_a = -5'sd16;
    offset_b = 5'sd15;
    run_periods(200);
    if (saturated_low < 10 || saturated_high < 10)
      fail($sformatf("saturation seen %0d times low and %0d high", saturated_low, saturated_high));
    offset_a = -5'sd3;
    offset_b = 5'sd7;
    source.amplitude_v = 0.48;
    run_periods(100);

    // TEST mode
    test = 1'b1;
    run_periods(200);
    test = 1'b0;
    if (pairs < 95) fail($sformatf("only %0d TEST pairs", pairs));
    run_periods(20);

    // A comparator too slow for eight decisions: every A conversion is cut
    model.channel_a.decision_s     = 2.5e-9;
    model.channel_a.decision_tau_s = 0.0;
    run_periods(60);
    model.channel_a.decision_s     = 0.6e-9;
    model.channel_a.decision_tau_s = 0.15e-9;
    run_periods(20);
    if (cut_codes < 25 || expected_cuts < 25)
      fail($sformatf("only %0d cut conversions", cut_codes));

    // reset asserted in the middle of a conversion, released on a falling edge
    #3300;
    rst_n = 1'b0;
    flush();
    pending_a = 1'b0;
    run_periods(3, 1'b1);
    checked_before = checked;
    run_periods(100);
    if (checked - checked_before < 90) fail("too few codes after reset");

    $display("checked = %0d", checked);
    $display("cut_codes = %0d", cut_codes);
    $display("test_pairs = %0d", pairs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
