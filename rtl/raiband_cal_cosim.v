`timescale 1ns / 1ps

// vlnggen does not keep port order, so each direction is one vector. the
// first d_cosim input drives inputs[2] and the first output is outputs[4].
module raiband_cal_cosim (
  input  wire [2:0] inputs,
  output wire [4:0] outputs
);

  raiband_cal calibration (
    .clk_ref (inputs[2]),
    .rst_n   (inputs[1]),
    .fdiv    (inputs[0]),
    .code    (outputs[4:1]),
    .done    (outputs[0])
  );

endmodule
