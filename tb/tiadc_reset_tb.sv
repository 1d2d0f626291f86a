`timescale 1ps / 1fs

// Reset test of the logic inside the model. Every output must be known from
// shortly after reset is asserted, and a channel must not convert a plate
// that it has not tracked since reset.
module tiadc_reset_tb;

  localparam real PERIOD_S     = 10e-9;
  localparam real FIRST_FALL_S = 9e-9;
  localparam real LSB_V        = 1.0 / 256;

  // Outputs are watched from this long after reset is asserted, which covers
  // the model's output word delay.
  localparam real SETTLE_S = 1e-9;

  `include "tiadc_harness.svh"

  integer unknown_outputs = 0;
  integer failures        = 0;
  bit     watching        = 1'b0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $display("FAIL at %0.3f ns: %s", $realtime / 1000.0, message);
  endtask

  // every output of the logic and of the model
  logic [59:0] outputs;

  assign outputs = {dout, dout_b, dch, dvalid, cuts, phi_a, phi_b, done_a, done_b,
                    model.clkc_a, model.clkc_b, model.da_p, model.da_n, model.db_p, model.db_n};

  initial begin
    #1;
    forever begin
      if (watching && (^outputs) === 1'bx) begin
        unknown_outputs++;
        if (unknown_outputs <= 10)
          $display("UNKNOWN at %0.3f ns: DOUT %b DOUT_B %b DCH %b DVALID %b CUTS %b", $realtime / 1000.0,
                   dout, dout_b, dch, dvalid, cuts);
      end
      #50;
    end
  end

  // Comparator clocks as the comparators see them, after the path delay. The
  // logic's own CLKC has a zero-width pulse when armed and tracking rise
  // on the same edge, which that delay swallows.
  int  clkc_b_rises = 0;
  int  clkc_a_rises = 0;

  always @(posedge model.clkc_a_late) clkc_a_rises++;
  always @(posedge model.clkc_b_late) clkc_b_rises++;

  real rise_s;
  real fall_s;

  task automatic wait_until(input real time_s);
    if (time_s * 1e12 < $realtime) $fatal(1, "testbench: %g s is in the past", time_s);
    #(time_s * 1e12 - $realtime);
  endtask

  task automatic run_periods(input int count, input bit release_on_last = 1'b0);
    for (int k = 0; k < count; k++) begin
      wait_until(rise_s);
      clk = 1'b1;
      wait_until(fall_s);
      if (release_on_last && k == count - 1) rst_n = 1'b1;
      clk = 1'b0;
      rise_s += PERIOD_S;
      fall_s += PERIOD_S;
    end
  endtask

  task automatic assert_reset();
    rst_n = 1'b0;
    #(SETTLE_S * 1e12);
    watching = 1'b1;
  endtask

  // Release on a falling edge and check the selects and the first conversions
  task automatic check_release();
    real released_s;
    int  rises_a;
    int  rises_b;
    released_s = fall_s;
    run_periods(1, 1'b1);
    rises_a = clkc_a_rises;
    rises_b = clkc_b_rises;

    // PHI_B falls 0.3 ns after release, and B has not tracked
    wait_until(released_s + 0.2e-9);
    if (phi_b !== 1'b1 || phi_a !== 1'b0) fail("selects changed before the divider's delay");
    wait_until(released_s + 0.4e-9);
    if (phi_b !== 1'b0 || phi_a !== 1'b1) fail("selects did not toggle on the release edge");

    // A tracks next and converts from its first sampling edge; B waits one more period
    run_periods(1);
    if (clkc_b_rises != rises_b) fail("channel B converted a plate it never tracked");
    if (clkc_a_rises != rises_a) fail("channel A converted before its first sampling edge");
    if (dvalid !== 1'b0) fail("DVALID high before the first conversion");
    run_periods(1);
    if (clkc_a_rises == rises_a) fail("channel A did not start converting its first sample");
    if (clkc_b_rises != rises_b) fail("channel B converted before its first sampling edge");
    if (dvalid !== 1'b0) fail("DVALID high before the first code");
    // A's first code is captured on its reading edge and leaves one period later
    run_periods(1);
    if (dvalid !== 1'b0) fail("first code out on its reading edge");
    run_periods(1);
    if (clkc_a_rises - rises_a < 8) fail("channel A did not convert its first sample");
    if (clkc_b_rises - rises_b < 8) fail("channel B did not convert its first sample");
    if (dvalid !== 1'b1 || dch !== 1'b0 || cuts !== 8'd0) fail("no first code after release");
  endtask

  initial begin
    #1;
    for (int i = 0; i < 7; i++) begin
      model.channel_a.weights_p_v[i] = LSB_V * (2.0 ** i);
      model.channel_a.weights_n_v[i] = LSB_V * (2.0 ** i);
      model.channel_b.weights_p_v[i] = LSB_V * (2.0 ** i);
      model.channel_b.weights_n_v[i] = LSB_V * (2.0 ** i);
    end
    model.channel_a.instant_s = 0.19e-9;
    model.channel_b.instant_s = 0.19e-9;
    source.amplitude_v = 0.45;
    rise_s = FIRST_FALL_S - PERIOD_S / 2.0;
    fall_s = FIRST_FALL_S;

    // RST_N unknown at power-up, then asserted
    #2000;
    assert_reset();
    run_periods(2);
    check_release();
    run_periods(20);

    // asserted while CLK is high and a conversion runs, then released again
    wait_until(rise_s);
    clk = 1'b1;
    #1500;
    assert_reset();
    wait_until(fall_s);
    clk = 1'b0;
    rise_s += PERIOD_S;
    fall_s += PERIOD_S;
    run_periods(2);
    check_release();
    run_periods(20);

    // asserted just after a falling edge, while the selects change
    run_periods(1);
    #200;
    assert_reset();
    run_periods(3);
    check_release();
    run_periods(20);

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
