`timescale 1ns / 1fs

module raiband_fdiv_source (
  input  logic [3:0]  code,
  input  logic        enable,
  input  real         tank_mhz [16],
  input  real         start_ns,
  input  real         settle_ns,
  input  int unsigned seed,
  output logic        fdiv
);

  real tank_now_mhz;

  function automatic int unsigned xorshift(input int unsigned value);
    int unsigned next = value;
    next ^= next << 13;
    next ^= next >> 17;
    next ^= next << 5;
    return next;
  endfunction

  // one period of fdiv is 16 tank periods
  function automatic real half_period_ns(input real mhz);
    return 8.0e3 / mhz;
  endfunction

  task automatic play();
    int unsigned state;
    real         phase;
    real         edge_ns;
    real         step_ns;

    state = xorshift(seed ^ 32'h9e37_79b9);
    if (state == 0) state = 32'h1234_5678;
    for (int i = 0; i < 4; i++) state = xorshift(state);
    phase = real'(state % 32'd1_000_000) / 1.0e6;

    tank_now_mhz = tank_mhz[code];
    edge_ns = start_ns + phase * 2.0 * half_period_ns(tank_now_mhz);

    // a negative start time keeps fdiv dead
    if (start_ns < 0.0) begin
      wait (!enable);
      return;
    end

    // wait in short steps so that a disable is seen before the first edge
    while (enable && edge_ns - $realtime > 10.0) #10.0;
    if (!enable) return;
    if (edge_ns > $realtime) #(edge_ns - $realtime);

    // settling after a code change
    // the frequency moves towards the new code exponentially, updated once
    // per half period, and edge times are kept as absolute reals so that
    // rounding to the time precision never accumulates
    while (enable) begin
      fdiv = ~fdiv;
      step_ns = half_period_ns(tank_now_mhz);
      tank_now_mhz += (tank_mhz[code] - tank_now_mhz) * (1.0 - $exp(-step_ns / settle_ns));
      edge_ns += half_period_ns(tank_now_mhz);
      if (edge_ns > $realtime) #(edge_ns - $realtime);
    end

    fdiv = 1'b0;
  endtask

  initial begin
    fdiv = 1'b0;
    forever begin
      wait (enable);
      play();
    end
  end

endmodule
