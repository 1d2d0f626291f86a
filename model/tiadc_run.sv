`timescale 1ps / 1fs

// Runs the model on a sine and writes every output code with the sampling
// edge it came from. Settings come as plusargs from model/run.py.
module tiadc_run;

  `include "tiadc_harness.svh"

  string  parameter_file;
  string  output_file;
  integer codes;
  integer noise;
  integer seed;
  integer offset_a_lsb;
  integer offset_b_lsb;
  integer test_mode;
  real    period_s;
  real    first_fall_s;
  real    reset_release_s;
  real    skew_s;
  real    value;
  integer file;
  bit     ok;
  bit     good;
  string  key;

  task automatic required_real(input string name, output real result);
    if (!$value$plusargs({name, "=%f"}, result)) begin
      $display("error: plusarg +%s is missing", name);
      ok = 1'b0;
    end
  endtask

  task automatic required_integer(input string name, output integer result);
    if (!$value$plusargs({name, "=%d"}, result)) begin
      $display("error: plusarg +%s is missing", name);
      ok = 1'b0;
    end
  endtask

  // settings
  initial begin
    ok = 1'b1;
    if (!$value$plusargs("parameters=%s", parameter_file)) begin
      $display("error: plusarg +parameters is missing");
      ok = 1'b0;
    end
    if (!$value$plusargs("output=%s", output_file)) begin
      $display("error: plusarg +output is missing");
      ok = 1'b0;
    end
    required_integer("codes", codes);
    required_integer("noise", noise);
    required_integer("seed", seed);
    required_integer("offset_a", offset_a_lsb);
    required_integer("offset_b", offset_b_lsb);
    required_integer("test", test_mode);
    required_real("period", period_s);
    required_real("first_fall", first_fall_s);
    required_real("reset_release", reset_release_s);
    required_real("skew", skew_s);
    required_real("amplitude", source.amplitude_v);
    required_real("frequency", source.frequency_hz);
    required_real("phase", source.phase_rad);
    required_real("clkc_rise", model.clkc_a_path.rise_s);
    required_real("clkc_fall", model.clkc_a_path.fall_s);
    required_real("word", model.word_s);
    required_real("start", model.start_path.fall_s);
    required_real("select_delay", model.clock_gate.select_delay_s);
    if (!ok) $fatal(1, "model run: settings incomplete");

    model.clkc_b_path.rise_s = model.clkc_a_path.rise_s;
    model.clkc_b_path.fall_s = model.clkc_a_path.fall_s;

    // channel parameters
    file = $fopen(parameter_file, "r");
    if (file == 0) $fatal(1, "model run: cannot open %s", parameter_file);
    model.channel_a.expect_key(file, "channel_a", good);
    ok &= good;
    model.channel_a.load(file, good);
    ok &= good;
    model.channel_b.expect_key(file, "channel_b", good);
    ok &= good;
    model.channel_b.load(file, good);
    ok &= good;
    model.channel_a.expect_key(file, "end", good);
    ok &= good;
    $fclose(file);
    if (!ok) $fatal(1, "model run: parameter file %s is incomplete", parameter_file);

    model.channel_b.skew_s = skew_s;
    if (noise == 0) begin
      model.channel_a.noise_v_rms = 0.0;
      model.channel_a.ktc_v_rms   = 0.0;
      model.channel_b.noise_v_rms = 0.0;
      model.channel_b.ktc_v_rms   = 0.0;
    end
    model.channel_a.seed(2 * seed + 1);
    model.channel_b.seed(2 * seed + 2);

    offset_a = 5'(offset_a_lsb);
    offset_b = 5'(offset_b_lsb);
    test     = test_mode != 0;
  end

  // clock, reset and the record
  real         fall_s;
  real         rise_s;
  integer      out;
  integer      written_a;
  integer      written_b;
  integer      periods;
  logic  [7:0] raw_a;
  logic  [7:0] raw_b;
  logic  [7:0] captured_a;
  logic  [7:0] captured_b;
  real         expected_s;

  task automatic wait_until(input real time_s);
    if (time_s * 1e12 < $realtime) $fatal(1, "model run: clock edge at %g s is in the past", time_s);
    #(time_s * 1e12 - $realtime);
  endtask

  function automatic bit near(input real a, input real b);
    return (a - b < 1e-12) && (b - a < 1e-12);
  endfunction

  initial begin
    #1;
    out = $fopen(output_file, "w");
    if (out == 0) $fatal(1, "model run: cannot write %s", output_file);
    written_a = 0;
    written_b = 0;
    rst_n = 1'b0;
    fall_s = first_fall_s;
    rise_s = first_fall_s - period_s / 2.0;
    while (rise_s < 0.0) begin
      rise_s += period_s;
    end
    clk = rise_s > fall_s;

    for (periods = 0; written_a < codes || written_b < codes; periods++) begin
      if (periods > 2 * codes + 100 + int'(reset_release_s / period_s))
        $fatal(1, "model run: %0d periods gave %0d and %0d codes", periods, written_a, written_b);

      // rising edge: the raw codes that the output stage captures, and those
      // it captured on the edge before, which leave now
      if (rise_s < fall_s) begin
        wait_until(rise_s);
        raw_a = captured_a;
        raw_b = captured_b;
        captured_a = model.logic_core.code_a;
        captured_b = model.logic_core.code_b;
        clk = 1'b1;
        rise_s += period_s;
      end

      // falling edge: read the word that left on the last rising edge, three
      // periods after its sampling edge, when its channel has sampled again
      wait_until(fall_s);
      if (dvalid === 1'b1 && test) begin
        expected_s = fall_s - 3.0 * period_s;
        if (!near(model.channel_b.previous_edge_s, expected_s)
            || !near(model.channel_a.previous_edge_s, expected_s - period_s))
          $fatal(1, "model run: test pair at %g s has edges %g and %g s", fall_s,
                 model.channel_a.previous_edge_s, model.channel_b.previous_edge_s);
        $fdisplay(out, "pair %.15e %0d %0d %.12e %.12e", expected_s - period_s, dout, dout_b,
                  model.channel_a.previous_held_v, model.channel_b.previous_held_v);
        written_a++;
        written_b++;
      end else if (dvalid === 1'b1) begin
        expected_s = fall_s - 3.0 * period_s;
        if (dch === 1'b0 && near(model.channel_a.previous_edge_s, expected_s)) begin
          $fdisplay(out, "code %.15e 0 %0d %0d %.12e", expected_s, dout, raw_a, model.channel_a.previous_held_v);
          written_a++;
        end else if (dch === 1'b1 && near(model.channel_b.previous_edge_s, expected_s)) begin
          $fdisplay(out, "code %.15e 1 %0d %0d %.12e", expected_s, dout, raw_b, model.channel_b.previous_held_v);
          written_b++;
        end else
          $fatal(1, "model run: code at %g s names channel %b, whose last edge was elsewhere", fall_s, dch);
      end
      if (near(fall_s, reset_release_s)) rst_n = 1'b1;
      clk = 1'b0;
      fall_s += period_s;
    end

    $fdisplay(out, "cuts %0d", cuts);
    $fdisplay(out, "end");
    $fclose(out);
    $finish;
  end

endmodule
