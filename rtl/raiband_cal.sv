`timescale 1ns / 1ps

module raiband_cal #(
  parameter int WINDOW_CYCLES = 16,
  parameter int THRESHOLD = 76,
  parameter int ACTIVE_CYCLES = 4,
  parameter int ACTIVITY_TIMEOUT = 128
) (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       fdiv,
  output logic [3:0] code,
  output logic       done
);

  localparam int COUNT_WIDTH = $clog2(WINDOW_CYCLES * 8 + 1);
  localparam int TIMER_WIDTH = $clog2((WINDOW_CYCLES > ACTIVITY_TIMEOUT ? WINDOW_CYCLES : ACTIVITY_TIMEOUT) + 1);
  localparam int STREAK_WIDTH = $clog2(ACTIVE_CYCLES + 1);

  typedef enum logic [2:0] {
    WAIT_ACTIVITY,
    SETTLE,
    WINDOW,
    HOLD,
    GATE_OFF,
    FINISHED
  } state_t;

  state_t                  state;
  logic [1:0]              bit_index;
  logic [TIMER_WIDTH-1:0]  timer;
  logic [STREAK_WIDTH-1:0] streak;
  logic                    run;
  logic                    window;
  logic                    count_clear;

  // reference reset synchroniser
  logic [1:0] ref_reset_sync;
  logic       ref_rst_n;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) ref_reset_sync <= 2'b00;
    else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};
  end

  assign ref_rst_n = ref_reset_sync[1];

  // fdiv clock gate
  // run stays low until the cycle after ref_rst_n rises, so run_sync leaves
  // reset with its input at the reset value and the gate is still closed
  // when the flops behind it leave reset.
  logic [1:0] run_sync;
  logic       fdiv_gated;

  always_ff @(posedge fdiv or negedge ref_rst_n) begin
    if (!ref_rst_n) run_sync <= 2'b00;
    else            run_sync <= {run_sync[0], run};
  end

  raiband_cal_clock_gate fdiv_gate (
    .clock       (fdiv),
    .enable      (run_sync[1]),
    .gated_clock (fdiv_gated)
  );

  // activity gray counter
  logic [3:0] activity_gray;
  logic [3:0] activity_binary;

  assign activity_binary = {activity_gray[3],
                            ^activity_gray[3:2],
                            ^activity_gray[3:1],
                            ^activity_gray[3:0]};

  always_ff @(posedge fdiv_gated or negedge ref_rst_n) begin
    if (!ref_rst_n) activity_gray <= 4'b0000;
    else            activity_gray <= (activity_binary + 4'd1) ^ ((activity_binary + 4'd1) >> 1);
  end

  // activity detector
  // fdiv gives 3 to 7 edges per reference cycle over its whole range, so
  // the sampled gray value moves by 2 to 8 states (one more or less when a
  // bit resolves late) and never by a multiple of 16. a running fdiv
  // therefore changes the sample every cycle and a stopped one never does.
  logic [3:0] activity_meta;
  logic [3:0] activity_sample;
  logic [3:0] activity_last;
  logic       activity_seen;

  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      activity_meta   <= 4'b0000;
      activity_sample <= 4'b0000;
      activity_last   <= 4'b0000;
    end else begin
      activity_meta   <= activity_gray;
      activity_sample <= activity_meta;
      activity_last   <= activity_sample;
    end
  end

  assign activity_seen = activity_sample != activity_last;

  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n)                                  streak <= '0;
    else if (!activity_seen)                         streak <= '0;
    else if (streak != STREAK_WIDTH'(ACTIVE_CYCLES)) streak <= streak + 1'b1;
  end

  // window synchroniser
  logic [1:0] window_sync;

  always_ff @(posedge fdiv_gated or negedge ref_rst_n) begin
    if (!ref_rst_n) window_sync <= 2'b00;
    else            window_sync <= {window_sync[0], window};
  end

  // edge counter
  // edge_count takes its last step at most three fdiv periods (25 ns at
  // 120 MHz) after window falls, and it is read in HOLD a reference cycle
  // later. count_clear rises on the reading edge, so the path through the
  // counter's clear pin is a clk_ref hold path and must stay in timing.
  logic [COUNT_WIDTH-1:0] edge_count;
  logic                   count_high;

  always_ff @(posedge fdiv_gated or posedge count_clear) begin
    if (count_clear)                           edge_count <= '0;
    else if (window_sync[1] && !(&edge_count)) edge_count <= edge_count + 1'b1;
  end

  assign count_high = edge_count >= COUNT_WIDTH'(THRESHOLD);

  // search
  // the first trial is the reset code, so the first window opens without a
  // settle cycle. with no fdiv activity before the timeout the search is
  // skipped and code keeps 4'b1000, the middle of the bank.
  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      state       <= WAIT_ACTIVITY;
      code        <= 4'b1000;
      bit_index   <= 2'd3;
      timer       <= '0;
      run         <= 1'b0;
      window      <= 1'b0;
      count_clear <= 1'b1;
      done        <= 1'b0;
    end else begin
      case (state)
        WAIT_ACTIVITY: begin
          run   <= 1'b1;
          timer <= timer + 1'b1;
          if (activity_seen && streak == STREAK_WIDTH'(ACTIVE_CYCLES - 1)) begin
            state       <= WINDOW;
            timer       <= '0;
            window      <= 1'b1;
            count_clear <= 1'b0;
          end else if (timer == TIMER_WIDTH'(ACTIVITY_TIMEOUT - 1)) begin
            state <= GATE_OFF;
            run   <= 1'b0;
          end
        end

        SETTLE: begin
          state       <= WINDOW;
          timer       <= '0;
          window      <= 1'b1;
          count_clear <= 1'b0;
        end

        WINDOW: begin
          timer <= timer + 1'b1;
          if (timer == TIMER_WIDTH'(WINDOW_CYCLES - 1)) begin
            state  <= HOLD;
            window <= 1'b0;
          end
        end

        HOLD: begin
          code[bit_index] <= count_high;
          count_clear     <= 1'b1;
          if (bit_index == 2'd0) begin
            state <= GATE_OFF;
            run   <= 1'b0;
          end else begin
            state               <= SETTLE;
            bit_index           <= bit_index - 1'b1;
            code[bit_index - 1] <= 1'b1;
          end
        end

        // the gate closes within three fdiv edges of run falling
        GATE_OFF: begin
          state <= FINISHED;
          done  <= 1'b1;
        end

        default: ;
      endcase
    end
  end

endmodule
