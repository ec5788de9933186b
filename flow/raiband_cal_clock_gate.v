// the flow reads this view in place of the RTL latch and AND, because the kit's integrated
// clock gate carries its own gating check and lets the tree builder see one clock gate cell
module raiband_cal_clock_gate (
  input  wire clock,
  input  wire enable,
  output wire gated_clock
);

  sky130_fd_sc_hd__dlclkp_1 gate_cell (
    .CLK  (clock),
    .GATE (enable),
    .GCLK (gated_clock)
  );

endmodule
