// Sine source and model with the signals that the model's driver and testbenches share

  logic              clk = 1'b0;
  logic              rst_n;
  logic signed [4:0] offset_a = 5'sd0;
  logic signed [4:0] offset_b = 5'sd0;
  logic              test = 1'b0;
  logic        [7:0] dout;
  logic        [7:0] dout_b;
  logic              dch;
  logic              dvalid;
  logic        [7:0] cuts;
  logic              phi_a;
  logic              phi_b;
  logic              done_a;
  logic              done_b;
  real               vin_time;
  real               vinp[0:3];
  real               vinn[0:3];

  sine_source source (
    .CLK     (clk),
    .VIN_TIME(vin_time),
    .VINP    (vinp),
    .VINN    (vinn)
  );

  tiadc_model model (
    .CLK     (clk),
    .RST_N   (rst_n),
    .VIN_TIME(vin_time),
    .VINP    (vinp),
    .VINN    (vinn),
    .OFFSET_A(offset_a),
    .OFFSET_B(offset_b),
    .TEST    (test),
    .DOUT    (dout),
    .DOUT_B  (dout_b),
    .DCH     (dch),
    .DVALID  (dvalid),
    .CUTS    (cuts),
    .PHI_A   (phi_a),
    .PHI_B   (phi_b),
    .DONE_A  (done_a),
    .DONE_B  (done_b)
  );
