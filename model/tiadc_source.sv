`timescale 1ps / 1fs

// Sine input for the model, expanded about every falling CLK
module sine_source (
  input  logic CLK,
  output real  VIN_TIME,
  output real  VINP[0:3],
  output real  VINN[0:3]
);

  real amplitude_v  = 0.0;
  real frequency_hz = 49e6;
  real phase_rad    = 0.0;
  real common_v     = 0.6;

  // Half the differential tone on each side, with its first three derivatives
  task automatic expand(input real time_s);
    real omega;
    real angle;
    omega = 6.283185307179586 * frequency_hz;
    angle = omega * time_s + phase_rad;
    VIN_TIME = time_s;
    VINP[0] = common_v + 0.5 * amplitude_v * $sin(angle);
    VINP[1] = 0.5 * amplitude_v * omega * $cos(angle);
    VINP[2] = -0.5 * amplitude_v * omega * omega * $sin(angle);
    VINP[3] = -0.5 * amplitude_v * omega * omega * omega * $cos(angle);
    VINN[0] = 2.0 * common_v - VINP[0];
    for (int i = 1; i < 4; i++) VINN[i] = -VINP[i];
  endtask

  initial expand(0.0);

  always @(negedge CLK) expand($realtime * 1e-12);

endmodule
