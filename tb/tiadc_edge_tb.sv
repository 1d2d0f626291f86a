`timescale 1ps / 1fs

// Directed test of the output stage with each conversion's eighth decision
// within 2 ps of its reading edge. Conversions alternate between A and B,
// with codes at both ends of the range and around mid-scale and an offset of
// one LSB either way. On the edge itself the last-bit and DONE flops are also
// forced to each of the four ways they could resolve.
module tiadc_edge_tb;

  localparam int PERIOD       = 10000;
  localparam int FIRST_RISE   = 4000;
  localparam int SELECT_DELAY = 1200;
  localparam int PULSE        = 400;
  localparam int FIRST_SAMPLE = 3;
  localparam int TRIALS       = 144;

  // decisions of bits 7 to 1 after the sampling edge; the eighth comes at the reading edge
  function automatic int decision_at(input int index);
    case (index)
      0: return 1900;
      1: return 3100;
      2: return 6000;
      3: return 7200;
      4: return 8400;
      5: return 11000;
      default: return 12400;
    endcase
  endfunction

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              phi_a = 1'b0;
  logic              phi_b = 1'b0;
  logic              outa_p = 1'b0;
  logic              outa_n = 1'b0;
  logic              outb_p = 1'b0;
  logic              outb_n = 1'b0;
  logic signed [4:0] offset_a = 5'sd0;
  logic signed [4:0] offset_b = 5'sd0;
  logic        [7:0] dout;
  logic        [7:0] dout_b;
  logic              dch;
  logic              dvalid;
  logic              done_a;
  logic              done_b;
  logic        [7:0] cuts;

  tiadc_logic dut (
    .CLK     (clk),
    .RST_N   (rst_n),
    .PHI_A   (phi_a),
    .PHI_B   (phi_b),
    .OUTA_P  (outa_p),
    .OUTA_N  (outa_n),
    .OUTB_P  (outb_p),
    .OUTB_N  (outb_n),
    .OFFSET_A(offset_a),
    .OFFSET_B(offset_b),
    .TEST    (1'b0),
    .CLKC_A  (),
    .CLKC_B  (),
    .DA_P    (),
    .DA_N    (),
    .DB_P    (),
    .DB_N    (),
    .DOUT    (dout),
    .DOUT_B  (dout_b),
    .DCH     (dch),
    .DVALID  (dvalid),
    .DONE_A  (done_a),
    .DONE_B  (done_b),
    .CUTS    (cuts)
  );

  function automatic int falling_edge(input int number);
    return FIRST_RISE + PERIOD / 2 + number * PERIOD;
  endfunction

  // codes around mid-scale and at both ends
  function automatic logic [7:0] mid_and_ends(input int index);
    case (index)
      0: return 8'h80;
      1: return 8'h81;
      2: return 8'h7f;
      3: return 8'h7e;
      4: return 8'h00;
      5: return 8'h01;
      6: return 8'hff;
      default: return 8'hfe;
    endcase
  endfunction

  function automatic logic [7:0] corrected(input logic [7:0] code, input logic signed [4:0] offset);
    int value;
    value = int'(code) - int'(offset);
    return value < 0 ? 8'd0 : value > 255 ? 8'd255 : 8'(value);
  endfunction

  // Trials: code, offset, eighth decision from the reading edge in ps, and the
  // resolution forced on the edge (-1 none, else bit 0 the last bit taken and
  // bit 1 DONE taken)
  logic        [7:0] trial_code[0:TRIALS-1];
  logic signed [4:0] trial_offset[0:TRIALS-1];
  int                trial_late[0:TRIALS-1];
  int                trial_forced[0:TRIALS-1];
  int                trials = 0;

  int failures = 0;
  int cases = 0;
  int cut_codes = 0;
  int max_error = 0;
  int expected_cuts = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $display("FAIL at %0.3f ns: %s", $realtime / 1000.0, message);
  endtask

  task automatic add_trial(input logic [7:0] code, input logic signed [4:0] offset, input int late,
                           input int forced);
    trial_code[trials]   = code;
    trial_offset[trials] = offset;
    trial_late[trials]   = late;
    trial_forced[trials] = forced;
    trials++;
  endtask

  // clock, with reset released on the third falling edge
  initial begin
    #(FIRST_RISE);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  initial begin
    #(falling_edge(2));
    rst_n = 1'b1;
  end

  // selects, toggling after each falling edge from the release on
  initial begin
    #(falling_edge(FIRST_SAMPLE - 1) + SELECT_DELAY);
    forever begin
      phi_a = 1'b1;
      phi_b = 1'b0;
      #(PERIOD);
      phi_a = 1'b0;
      phi_b = 1'b1;
      #(PERIOD);
    end
  end

  task automatic set_output(input int channel, input bit one, input logic level);
    if (channel == 0) begin
      if (one) outa_p = level; else outa_n = level;
    end else begin
      if (one) outb_p = level; else outb_n = level;
    end
  endtask

  // Emulates the last-bit and DONE flops resolving each its own way on the edge
  logic last;
  logic finished;

  task automatic resolve(input int index);
    last     = trial_forced[index] % 2 == 1 ? trial_code[index][0] : 1'b1;
    finished = trial_forced[index] / 2 == 1;
    if (index % 2 == 0) begin
      force dut.last_a = last;
      force dut.finished_a = finished;
      #1;
      release dut.last_a;
      release dut.finished_a;
    end else begin
      force dut.last_b = last;
      force dut.finished_b = finished;
      #1;
      release dut.last_b;
      release dut.finished_b;
    end
  endtask

  // One conversion: seven decisions, the channel's offset for this trial once
  // its previous word has left, and the eighth decision at the reading edge
  task automatic convert(input int index);
    logic [7:0] code;
    int         channel;
    int         sample_at;
    int         read_at;
    int         last_at;
    code      = trial_code[index];
    channel   = index % 2;
    sample_at = falling_edge(FIRST_SAMPLE + index);
    read_at   = sample_at + PERIOD * 3 / 2;
    last_at   = read_at + trial_late[index];
    for (int bit_index = 0; bit_index < 7; bit_index++) begin
      if (bit_index == 3) begin
        #(sample_at + 7000 - $time);
        if (channel == 0) offset_a = trial_offset[index];
        else              offset_b = trial_offset[index];
      end
      #(sample_at + decision_at(bit_index) - $time);
      set_output(channel, code[7 - bit_index], 1'b1);
      #(PULSE);
      set_output(channel, code[7 - bit_index], 1'b0);
    end
    // a negative offset must not meet the unsigned $time in one expression
    #(last_at - $time);
    set_output(channel, code[0], 1'b1);
    if (trial_forced[index] >= 0) begin
      #1;
      resolve(index);
    end
    #(last_at + PULSE - $time);
    set_output(channel, code[0], 1'b0);
  endtask

  // Trials in turn on A and B, each channel's in sequence
  initial begin
    for (int c = 0; c < 8; c++)
      for (int o = 0; o < 2; o++) begin
        for (int late = -2; late <= 2; late++)
          add_trial(mid_and_ends(c), o == 0 ? 5'sd1 : -5'sd1, late, -1);
        for (int way = 0; way < 4; way++)
          add_trial(mid_and_ends(c), o == 0 ? 5'sd1 : -5'sd1, 0, way);
      end
    for (int index = 0; index < TRIALS; index += 2) convert(index);
  end

  // channel B starts once the trials are listed
  initial begin
    #1;
    for (int index = 1; index < TRIALS; index += 2) convert(index);
  end

  // Each word leaves on the rising edge after its reading edge, 25 ns after its sample
  task automatic check(input int index);
    logic [7:0] code;
    bit         last_taken;
    bit         done_taken;
    logic [7:0] expected;
    int         error;
    code = trial_code[index];
    if (trial_forced[index] >= 0) begin
      last_taken = trial_forced[index] % 2 == 1;
      done_taken = trial_forced[index] / 2 == 1;
    end else if (trial_late[index] < 0) begin
      last_taken = 1'b1;
      done_taken = 1'b1;
    end else if (trial_late[index] > 0) begin
      last_taken = 1'b0;
      done_taken = 1'b0;
    end else begin
      // the same instant: either way, as long as both flops agree
      last_taken = cuts != 8'(expected_cuts + 1);
      done_taken = last_taken;
    end
    expected = corrected({code[7:1], last_taken ? code[0] : 1'b1}, trial_offset[index]);
    if (!done_taken) begin
      expected_cuts++;
      cut_codes++;
    end
    cases++;
    error = int'(dout) - int'(corrected(code, trial_offset[index]));
    if (error < 0) error = -error;
    if (error > max_error) max_error = error;
    if (dvalid !== 1'b1) fail("DVALID low");
    if (dch !== 1'(index % 2)) fail($sformatf("DCH %b for trial %0d", dch, index));
    if (dout !== expected)
      fail($sformatf("code 0x%02h offset %0d decided %0d ps from the edge, forced %0d: DOUT 0x%02h, expected 0x%02h",
                     code, trial_offset[index], trial_late[index], trial_forced[index], dout, expected));
    if (cuts !== 8'(expected_cuts)) fail($sformatf("CUTS %0d, expected %0d", cuts, expected_cuts));
  endtask

  initial begin
    #(falling_edge(FIRST_SAMPLE) + PERIOD * 5 / 2 + 2000);
    for (int index = 0; index < TRIALS; index++) begin
      check(index);
      #(PERIOD);
    end
    if (cases != TRIALS || trials != TRIALS) fail($sformatf("%0d cases checked of %0d trials", cases, trials));
    $display("cases = %0d", cases);
    $display("cut_codes = %0d", cut_codes);
    $display("max_error_lsb = %0d", max_error);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
