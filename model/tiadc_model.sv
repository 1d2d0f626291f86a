`timescale 1ps / 1fs

// Real-number model of the interleaved ADC around the project's own logic.
// Input convention: VINP and VINN are each a Taylor expansion about VIN_TIME
// (s), holding the side's voltage and its first three time derivatives, so
// that a channel can sample at a real-valued instant.

// Inertial delay whose rise and fall times are set at run time. We schedule
// each edge in its own thread and let a later edge cancel it, because a rise
// longer than the fall would otherwise let a short pulse stick.
module model_delay #(
  parameter real RISE_S = 0.0,
  parameter real FALL_S = 0.0
) (
  input  logic a,
  output logic y
);

  real         rise_s = RISE_S;
  real         fall_s = FALL_S;
  int unsigned generation = 0;

  initial y = 1'b0;

  task automatic follow(input logic level, input int unsigned mine);
    #((level ? rise_s : fall_s) * 1e12);
    if (mine == generation) y = level;
  endtask

  always @(a) begin
    generation++;
    fork
      follow(a, generation);
    join_none
  end

endmodule


// Clock gate: CLKS is CLK gated by a delayed copy of RST_N, and the selects
// come from a divide-by-two on the falling CLK, cleared to PHI_A low.
module clock_gate_model (
  input  logic CLK,
  input  logic RST_N,
  output logic CLKS,
  output logic PHI_A,
  output logic PHI_B
);

  real  select_delay_s = 0.3e-9;
  logic state;
  logic reset_gate;

  model_delay #(
    .RISE_S(0.15e-9),
    .FALL_S(0.15e-9)
  ) gate_reset (
    .a(RST_N),
    .y(reset_gate)
  );

  assign CLKS = CLK && reset_gate;

  // The divider sees a release that comes with the falling CLK, because its
  // clock is that edge delayed.
  always @(negedge CLK) begin
    #(select_delay_s * 1e12);
    if (RST_N === 1'b1) state = !state;
  end

  always @(negedge RST_N) state = 1'b0;

  assign PHI_A = state;
  assign PHI_B = !state;

endmodule


// One channel: bootstrapped switch pair, top-plate DAC and comparator, all
// differential. The parameter names follow the block runs' parameter set.
module channel_model (
  input  logic       CLKS,
  input  logic       PHI,
  input  logic       CLKC,
  input  logic [6:0] DP,
  input  logic [6:0] DN,
  input  real        VIN_TIME,
  input  real        VINP[0:3],
  input  real        VINN[0:3],
  output logic       OUTP,
  output logic       OUTN
);

  localparam int TABLE_SIZE = 64;

  // Parameters. The weights and the delay table start empty, so every bench
  // must load or set them.
  real instant_s      = 0.0;
  real skew_s         = 0.0;
  real pedestal_v     = 0.0;
  real gain           = 1.0;
  real weights_p_v[0:6];
  real weights_n_v[0:6];
  real offset_v       = 0.0;
  real noise_v_rms    = 0.0;
  real ktc_v_rms      = 0.0;
  real decision_s     = 0.5e-9;
  real decision_tau_s = 0.0;
  real reset_s        = 0.1e-9;
  real decision_raised_s = 0.0;
  real cm_raise_v     = 1.0;
  int  table_length   = 0;
  real delay_input_v[0:TABLE_SIZE-1];
  real delay_s[0:TABLE_SIZE-1];

  // state seen by the benches
  real             held_v          = 0.0;
  real             edge_s          = 0.0;
  real             previous_held_v = 0.0;
  real             previous_edge_s = 0.0;
  int unsigned     samples         = 0;
  real             overdrive_v     = 0.0;
  int unsigned     decisions       = 0;
  longint unsigned random_state    = 64'h9e37_79b9_7f4a_7c15;
  int unsigned     generation      = 0;

  initial begin
    OUTP = 1'b0;
    OUTN = 1'b0;
  end

  // seeded Gaussian source
  function automatic real uniform();
    random_state = random_state ^ (random_state >> 12);
    random_state = random_state ^ (random_state << 25);
    random_state = random_state ^ (random_state >> 27);
    return (real'((random_state * 64'h2545_f491_4f6c_dd1d) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(6.283185307179586 * uniform());
  endfunction

  task automatic seed(input longint unsigned value);
    random_state = value * 64'h9e37_79b9_7f4a_7c15 + 64'h6a09_e667_f3bc_c909;
    if (random_state == 0) random_state = 1;
    void'(uniform());
  endtask

  // parameter file
  task automatic expect_key(input integer file, input string wanted, output bit ok);
    string key;
    ok = $fscanf(file, "%s", key) == 1 && key == wanted;
    if (!ok) $display("error: parameter file has '%s' where '%s' belongs", key, wanted);
  endtask

  task automatic read_value(input integer file, input string name, output real value, output bit ok);
    ok = $fscanf(file, "%f", value) == 1;
    if (!ok) $display("error: parameter file has no number for %s", name);
  endtask

  // Array elements are read through a local number, because Icarus crashes
  // on an array element passed as an output argument.
  task automatic load(input integer file, output bit ok);
    bit  good;
    real count;
    real number;
    ok = 1'b1;
    expect_key(file, "instant_s", good);       ok &= good; read_value(file, "instant_s", instant_s, good); ok &= good;
    expect_key(file, "pedestal_v", good);      ok &= good; read_value(file, "pedestal_v", pedestal_v, good); ok &= good;
    expect_key(file, "gain", good);            ok &= good; read_value(file, "gain", gain, good); ok &= good;
    expect_key(file, "weights_p_v", good);     ok &= good;
    for (int i = 0; i < 7; i++) begin
      read_value(file, "weights_p_v", number, good); ok &= good;
      weights_p_v[i] = number;
    end
    expect_key(file, "weights_n_v", good);     ok &= good;
    for (int i = 0; i < 7; i++) begin
      read_value(file, "weights_n_v", number, good); ok &= good;
      weights_n_v[i] = number;
    end
    expect_key(file, "offset_v", good);        ok &= good; read_value(file, "offset_v", offset_v, good); ok &= good;
    expect_key(file, "noise_v_rms", good);     ok &= good; read_value(file, "noise_v_rms", noise_v_rms, good); ok &= good;
    expect_key(file, "ktc_v_rms", good);       ok &= good; read_value(file, "ktc_v_rms", ktc_v_rms, good); ok &= good;
    expect_key(file, "decision_s", good);      ok &= good; read_value(file, "decision_s", decision_s, good); ok &= good;
    expect_key(file, "decision_tau_s", good);  ok &= good; read_value(file, "decision_tau_s", decision_tau_s, good); ok &= good;
    expect_key(file, "reset_s", good);         ok &= good; read_value(file, "reset_s", reset_s, good); ok &= good;
    expect_key(file, "decision_raised_s", good); ok &= good; read_value(file, "decision_raised_s", decision_raised_s, good); ok &= good;
    expect_key(file, "cm_raise_v", good);      ok &= good; read_value(file, "cm_raise_v", cm_raise_v, good); ok &= good;
    expect_key(file, "delay_table", good);     ok &= good; read_value(file, "delay_table", count, good); ok &= good;
    table_length = int'(count);
    if (!ok || table_length < 1 || table_length > TABLE_SIZE || real'(table_length) != count) begin
      $display("error: delay table of %0g rows, 1 to %0d allowed", count, TABLE_SIZE);
      ok = 1'b0;
      return;
    end
    for (int i = 0; i < table_length; i++) begin
      read_value(file, "delay_input_v", number, good); ok &= good;
      delay_input_v[i] = number;
      read_value(file, "delay_s", number, good); ok &= good;
      delay_s[i] = number;
      if (good && i > 0 && delay_input_v[i] <= delay_input_v[i - 1]) begin
        $display("error: delay table inputs must rise");
        ok = 1'b0;
      end
    end
  endtask

  // input of one side at a real-valued time
  function automatic real side_at(input bit negative, input real time_s);
    real step;
    step = time_s - VIN_TIME;
    if (negative)
      return VINN[0] + step * (VINN[1] + step * (VINN[2] / 2.0 + step * VINN[3] / 6.0));
    return VINP[0] + step * (VINP[1] + step * (VINP[2] / 2.0 + step * VINP[3] / 6.0));
  endfunction

  // Extra sampling delay of one side, linear between table rows and held
  // at the end rows
  function automatic real delay_at(input real input_v);
    int i;
    if (table_length == 0) return 0.0;
    if (input_v <= delay_input_v[0]) return delay_s[0];
    if (input_v >= delay_input_v[table_length - 1]) return delay_s[table_length - 1];
    i = 1;
    while (delay_input_v[i] < input_v) i++;
    return delay_s[i - 1] + (delay_s[i] - delay_s[i - 1])
           * (input_v - delay_input_v[i - 1]) / (delay_input_v[i] - delay_input_v[i - 1]);
  endfunction

  // sampler
  task automatic hold(input real edge_time_s, input real instant_time_s);
    real p;
    real n;
    previous_held_v = held_v;
    previous_edge_s = edge_s;
    p = side_at(1'b0, instant_time_s + delay_at(side_at(1'b0, instant_time_s)));
    n = side_at(1'b1, instant_time_s + delay_at(side_at(1'b1, instant_time_s)));
    held_v = gain * (p - n) + pedestal_v;
    if (ktc_v_rms > 0.0) held_v += ktc_v_rms * gaussian();
    edge_s = edge_time_s;
    samples++;
  endtask

  // The held value is computed from the real-valued instant, and only its
  // scheduling is rounded. It waits at least 1 ps so that an input updated on
  // the same edge is seen.
  task automatic sample(input real edge_time_s);
    real wait_s;
    wait_s = instant_s + skew_s;
    if (wait_s < 1e-12) wait_s = 1e-12;
    #(wait_s * 1e12);
    hold(edge_time_s, edge_time_s + instant_s + skew_s);
  endtask

  always @(negedge CLKS)
    if (PHI === 1'b1)
      fork
        sample($realtime * 1e-12);
      join_none

  // DAC: a P-side bit raises VTOP_P - VTOP_N, an N-side bit lowers it
  function automatic real top_value();
    real value;
    value = held_v;
    for (int i = 0; i < 7; i++) begin
      if (DP[i] === 1'b1) value += weights_p_v[i];
      if (DN[i] === 1'b1) value -= weights_n_v[i];
    end
    return value;
  endfunction

  // Each set bit lifts its own side's top plate by its weight, so the common
  // mode rises by half the sum
  function automatic real common_mode_rise();
    real rise;
    rise = 0.0;
    for (int i = 0; i < 7; i++) begin
      if (DP[i] === 1'b1) rise += weights_p_v[i] / 2.0;
      if (DN[i] === 1'b1) rise += weights_n_v[i] / 2.0;
    end
    return rise;
  endfunction

  // comparator, faster as the common mode rises, up to the level the block
  // runs measured and no further
  function automatic real decision_time(input real overdrive);
    real magnitude;
    real time_s;
    real share;
    magnitude = overdrive < 0.0 ? -overdrive : overdrive;
    if (magnitude < 1e-9) magnitude = 1e-9;
    share = common_mode_rise() / cm_raise_v;
    if (share > 1.0) share = 1.0;
    time_s = decision_s + (decision_raised_s - decision_s) * share - decision_tau_s * $ln(magnitude / 1e-3);
    if (time_s < decision_s / 3.0) time_s = decision_s / 3.0;
    return time_s;
  endfunction

  task automatic decide(input bit p_wins, input real wait_s, input int unsigned mine);
    #(wait_s * 1e12);
    if (mine == generation && CLKC === 1'b1) begin
      if (p_wins) OUTP = 1'b1;
      else        OUTN = 1'b1;
      decisions++;
    end
  endtask

  task automatic drop_outputs(input real wait_s, input int unsigned mine);
    #(wait_s * 1e12);
    if (mine == generation) begin
      OUTP = 1'b0;
      OUTN = 1'b0;
    end
  endtask

  always @(posedge CLKC) begin
    generation++;
    overdrive_v = top_value() - offset_v;
    if (noise_v_rms > 0.0) overdrive_v += noise_v_rms * gaussian();
    fork
      decide(overdrive_v > 0.0, decision_time(overdrive_v), generation);
    join_none
  end

  always @(negedge CLKC) begin
    generation++;
    fork
      drop_outputs(reset_s, generation);
    join_none
  end

endmodule


// Converter top: clock gate, two channels and the logic. The logic's CLKC
// reaches each comparator through its path delay, and its output words leave
// through theirs. DAC bits switch at once, because the comparator reads the
// top plate only on its next CLKC, which always comes later.
module tiadc_model (
  input  logic              CLK,
  input  logic              RST_N,
  input  real               VIN_TIME,
  input  real               VINP[0:3],
  input  real               VINN[0:3],
  input  logic signed [4:0] OFFSET_A,
  input  logic signed [4:0] OFFSET_B,
  input  logic              TEST,
  output logic        [7:0] DOUT,
  output logic        [7:0] DOUT_B,
  output logic              DCH,
  output logic              DVALID,
  output logic        [7:0] CUTS,
  output logic              PHI_A,
  output logic              PHI_B,
  output logic              DONE_A,
  output logic              DONE_B
);

  // logic path delays, slow corner by default
  real  word_s = 0.538e-9;

  logic       clks;
  logic       clkc_a;
  logic       clkc_b;
  logic       clkc_a_late;
  logic       clk_logic;
  logic       clkc_b_late;
  logic       outa_p;
  logic       outa_n;
  logic       outb_p;
  logic       outb_n;
  logic [6:0] da_p;
  logic [6:0] da_n;
  logic [6:0] db_p;
  logic [6:0] db_n;
  logic [7:0] dout;
  logic [7:0] dout_b;
  logic       dch;
  logic       dvalid;
  logic [7:0] cuts;

  clock_gate_model clock_gate (
    .CLK  (CLK),
    .RST_N(RST_N),
    .CLKS (clks),
    .PHI_A(PHI_A),
    .PHI_B(PHI_B)
  );

  channel_model channel_a (
    .CLKS    (clks),
    .PHI     (PHI_A),
    .CLKC    (clkc_a_late),
    .DP      (da_p),
    .DN      (da_n),
    .VIN_TIME(VIN_TIME),
    .VINP    (VINP),
    .VINN    (VINN),
    .OUTP    (outa_p),
    .OUTN    (outa_n)
  );

  channel_model channel_b (
    .CLKS    (clks),
    .PHI     (PHI_B),
    .CLKC    (clkc_b_late),
    .DP      (db_p),
    .DN      (db_n),
    .VIN_TIME(VIN_TIME),
    .VINP    (VINP),
    .VINN    (VINN),
    .OUTP    (outb_p),
    .OUTN    (outb_n)
  );

  model_delay #(
    .RISE_S(0.656e-9),
    .FALL_S(0.276e-9)
  ) clkc_a_path (
    .a(clkc_a),
    .y(clkc_a_late)
  );

  model_delay #(
    .RISE_S(0.656e-9),
    .FALL_S(0.276e-9)
  ) clkc_b_path (
    .a(clkc_b),
    .y(clkc_b_late)
  );

  // The falling CLK reaches the logic late by the start path's excess over
  // CLKC's settling rise, as in the co-simulation
  model_delay #(
    .RISE_S(0.0),
    .FALL_S(0.0)
  ) start_path (
    .a(CLK),
    .y(clk_logic)
  );

  tiadc_logic logic_core (
    .CLK     (clk_logic),
    .RST_N   (RST_N),
    .PHI_A   (PHI_A),
    .PHI_B   (PHI_B),
    .OUTA_P  (outa_p),
    .OUTA_N  (outa_n),
    .OUTB_P  (outb_p),
    .OUTB_N  (outb_n),
    .OFFSET_A(OFFSET_A),
    .OFFSET_B(OFFSET_B),
    .TEST    (TEST),
    .CLKC_A  (clkc_a),
    .CLKC_B  (clkc_b),
    .DA_P    (da_p),
    .DA_N    (da_n),
    .DB_P    (db_p),
    .DB_N    (db_n),
    .DOUT    (dout),
    .DOUT_B  (dout_b),
    .DCH     (dch),
    .DVALID  (dvalid),
    .DONE_A  (DONE_A),
    .DONE_B  (DONE_B),
    .CUTS    (cuts)
  );

  // Output words change once a clock, so a transport delay keeps their order
  always @(dout)   DOUT   <= #(word_s * 1e12) dout;
  always @(dout_b) DOUT_B <= #(word_s * 1e12) dout_b;
  always @(dch)    DCH    <= #(word_s * 1e12) dch;
  always @(dvalid) DVALID <= #(word_s * 1e12) dvalid;
  always @(cuts)   CUTS   <= #(word_s * 1e12) cuts;

endmodule
