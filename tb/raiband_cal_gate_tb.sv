`timescale 1ns / 1ps

// the routed netlist under the reset test's stimulus, with the kit's functional cell models
module raiband_cal_gate_tb;

  localparam int  RESET_CYCLES = 10;
  localparam int  RUN_CYCLES = 400;
  localparam real LATE_START_NS = 1600.0;

  logic clk_ref = 1'b0;
  logic rst_n;
  logic fdiv_running = 1'b0;
  logic fdiv_late = 1'b0;
  logic fdiv_dead_low = 1'b0;
  logic fdiv_dead_high = 1'b1;

  logic [3:0] code [4];
  logic       done [4];
  int         unknown_outputs = 0;
  bit         checking = 1'b0;

  always #15.625 clk_ref = ~clk_ref;

  // fdiv near the middle of the band, 152.6 MHz
  always #3.276 fdiv_running = ~fdiv_running;

  initial begin
    #(LATE_START_NS);
    forever #3.276 fdiv_late = ~fdiv_late;
  end

  raiband_cal dut_running   (.clk_ref(clk_ref), .rst_n(rst_n), .fdiv(fdiv_running),   .code(code[0]), .done(done[0]));
  raiband_cal dut_late      (.clk_ref(clk_ref), .rst_n(rst_n), .fdiv(fdiv_late),      .code(code[1]), .done(done[1]));
  raiband_cal dut_dead_low  (.clk_ref(clk_ref), .rst_n(rst_n), .fdiv(fdiv_dead_low),  .code(code[2]), .done(done[2]));
  raiband_cal dut_dead_high (.clk_ref(clk_ref), .rst_n(rst_n), .fdiv(fdiv_dead_high), .code(code[3]), .done(done[3]));

  // clock gate latch at power-up
  // no reset reaches the latch, and it loads only while its clock is low. the models keep it
  // unknown for as long as fdiv has not been low, which for the dead-high instance is the whole
  // run, while the silicon holds 0 or 1 and the gated clock stays still either way. the bench
  // runs both values with +latch=0 and +latch=1.
  bit latch_power_up;

  initial begin
    if (!$value$plusargs("latch=%d", latch_power_up)) begin
      $display("error: no +latch=0 or +latch=1");
      $fatal(1);
    end
    force dut_dead_high.\fdiv_gate.gate_cell .m0 = latch_power_up;
    wait (fdiv_dead_high === 1'b0);
    release dut_dead_high.\fdiv_gate.gate_cell .m0;
  end

  // every output bit, on both clk_ref edges
  always @(clk_ref) begin
    if (checking) begin
      for (int i = 0; i < 4; i++) begin
        for (int b = 0; b < 4; b++) if (code[i][b] !== 1'b0 && code[i][b] !== 1'b1) unknown_outputs++;
        if (done[i] !== 1'b0 && done[i] !== 1'b1) unknown_outputs++;
      end
    end
  end

  initial begin
    rst_n = 1'b1;
    #2.0 rst_n = 1'b0;
    #1.0 checking = 1'b1;
    repeat (RESET_CYCLES) @(posedge clk_ref);
    #7.0 rst_n = 1'b1;
    repeat (RUN_CYCLES) @(posedge clk_ref);
    checking = 1'b0;

    for (int i = 0; i < 4; i++) $display("instance %0d, latch %0d: code %b done %b", i, latch_power_up, code[i], done[i]);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
