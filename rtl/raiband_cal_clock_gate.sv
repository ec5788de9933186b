`timescale 1ns / 1ps

module raiband_cal_clock_gate (
  input  logic clock,
  input  logic enable,
  output logic gated_clock
);

  logic enable_latched;

  always_latch begin
    if (!clock) enable_latched = enable;
  end

  assign gated_clock = clock & enable_latched;

endmodule
