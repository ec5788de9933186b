`timescale 1ns / 1fs

module raiband_vco_model_tb;

  localparam real REF_HALF_NS = 15.625;
  localparam real RAMP_NS = 100.0;
  localparam int  LIMIT_CYCLES = 320;
  localparam real CALIBRATION_TUNE_V = 0.9;
  localparam real LOW_TUNE_V = 0.3;
  localparam real HIGH_TUNE_V = 1.5;
  localparam real BAND_LOW_MHZ = 2400.0;
  localparam real BAND_HIGH_MHZ = 2484.0;
  localparam int  SUPPLY_POINTS = 7;
  localparam real SUPPLY_LOW_V = 1.62;
  localparam real SUPPLY_STEP_V = 0.06;
  localparam int  PUSHING_SUPPLY_POINTS [3] = '{0, 3, 6};
  localparam int  TUNE_POINTS = 25;
  localparam real TUNE_STEP_V = 0.05;
  localparam real POINT_WINDOW_NS = 1000.0;
  localparam real QUERY_NS = 0.001;
  localparam real PLAYBACK_START_NS = 200.0;

  logic        clk_ref;
  logic        rst_n;
  logic        power_good;
  logic        fdiv;
  logic [3:0]  code;
  logic        done;
  logic        hold_code;
  logic [3:0]  held_code;
  logic [3:0]  tank_code;
  real         vdd;
  real         vtune;
  real         temp_c;
  real         trim_f;
  int unsigned seed;
  real         frequency_hz;
  real         amplitude_v;
  real         startup_s;
  real         noise_dbc;
  real         done_ns;
  int          table_fd;

  assign tank_code = hold_code ? held_code : code;

  // playback: raiband_cal on a table of sixteen measured frequencies in place of the model's own
  logic fdiv_model;
  logic fdiv_table;
  bit   playing;
  real  table_mhz [16];

  assign fdiv = playing ? fdiv_table : fdiv_model;

  initial begin
    real edge_ns;
    fdiv_table = 1'b0;
    forever begin
      wait (playing && power_good);
      edge_ns = $realtime + PLAYBACK_START_NS;
      while (power_good) begin
        if (edge_ns > $realtime) #(edge_ns - $realtime);
        fdiv_table = ~fdiv_table;
        edge_ns += 8.0e3 / table_mhz[code];
      end
      fdiv_table = 1'b0;
    end
  end

  raiband_cal dut (
    .clk_ref (clk_ref),
    .rst_n   (rst_n),
    .fdiv    (fdiv),
    .code    (code),
    .done    (done)
  );

  raiband_vco_model model (
    .vdd            (vdd),
    .vtune          (vtune),
    .temp_c         (temp_c),
    .code           (tank_code),
    .power_good     (power_good),
    .trim_f         (trim_f),
    .seed           (seed),
    .fdiv           (fdiv_model),
    .frequency_hz   (frequency_hz),
    .amplitude_v    (amplitude_v),
    .startup_s      (startup_s),
    .noise_1mhz_dbc (noise_dbc)
  );

  initial begin
    clk_ref = 1'b0;
    forever begin
      #(REF_HALF_NS) clk_ref = 1'b1;
      #(REF_HALF_NS) clk_ref = 1'b0;
    end
  end

  always @(posedge done) done_ns <= $realtime;

  // every code at one tuning voltage and supply, read from the model's outputs
  // the bench never calls the model's functions, because Verilator inlines the whole chain at every call
  real code_mhz [16];
  real supply_mhz [SUPPLY_POINTS][16];

  task automatic codes_at(input real tune, input real supply);
    real bench_tune = vtune;
    real bench_supply = vdd;
    vtune = tune;
    vdd = supply;
    hold_code = 1'b1;
    for (int k = 0; k < 16; k++) begin
      held_code = 4'(k);
      #(QUERY_NS);
      code_mhz[k] = frequency_hz / 1.0e6;
    end
    hold_code = 1'b0;
    vtune = bench_tune;
    vdd = bench_supply;
    #(QUERY_NS);
  endtask

  function automatic real supply_point(input int index);
    return SUPPLY_LOW_V + SUPPLY_STEP_V * index;
  endfunction

  task automatic supply_sweep();
    for (int i = 0; i < SUPPLY_POINTS; i++) begin
      codes_at(CALIBRATION_TUNE_V, supply_point(i));
      for (int k = 0; k < 16; k++) supply_mhz[i][k] = code_mhz[k];
    end
  endtask

  // largest slope between neighbouring supply points of the last sweep
  function automatic real worst_pushing(input logic [3:0] code_index);
    real worst = 0.0;
    real slope;
    for (int i = 1; i < SUPPLY_POINTS; i++) begin
      slope = (supply_mhz[i][code_index] - supply_mhz[i - 1][code_index]) / SUPPLY_STEP_V;
      if (slope < 0.0) slope = -slope;
      if (slope > worst) worst = slope;
    end
    return worst;
  endfunction

  function automatic real band_margin(input real low_mhz, input real high_mhz);
    real below = BAND_LOW_MHZ - low_mhz;
    real above = high_mhz - BAND_HIGH_MHZ;
    return below < above ? below : above;
  endfunction

  // one calibration from reset, timed from the start of the supply ramp, which power_good ends
  task automatic calibrate(output logic [3:0] picked, output real settle_us);
    real start_ns;

    power_good = 1'b0;
    rst_n = 1'b0;
    vtune = CALIBRATION_TUNE_V;
    if ($realtime > 0.0) repeat (2) @(negedge clk_ref);
    start_ns = $realtime;
    done_ns = -1.0;

    #(RAMP_NS);
    power_good = 1'b1;
    rst_n = 1'b1;

    for (int cycle = 0; cycle < LIMIT_CYCLES && done !== 1'b1; cycle++) @(negedge clk_ref);
    if (done !== 1'b1) $fatal(1, "done did not rise within %0d reference cycles of release", LIMIT_CYCLES);
    picked = code;
    settle_us = (done_ns - start_ns) / 1.0e3;
  endtask

  task automatic run_bench(input logic [3:0] pushing_code);
    logic [3:0] picked;
    real        settle_us;

    codes_at(CALIBRATION_TUNE_V, vdd);
    for (int k = 0; k < 16; k++) $display("model_code_mhz = %.4f", code_mhz[k]);

    calibrate(picked, settle_us);
    $display("code = %0d", picked);
    $display("settle_us = %.4f", settle_us);

    // the window's ends at every code, since a count at the threshold can end the search on more than one
    codes_at(LOW_TUNE_V, vdd);
    for (int k = 0; k < 16; k++) $display("model_low_mhz = %.4f", code_mhz[k]);
    codes_at(HIGH_TUNE_V, vdd);
    for (int k = 0; k < 16; k++) $display("model_high_mhz = %.4f", code_mhz[k]);

    // the model's own outputs, at the picked code and 0.9 V
    // a tank that never starts has no amplitude, start-up or noise to print, and its calibration has
    // already ended on the reset code after the activity timeout
    if (startup_s < 0.0) begin
      $display("the model's tank does not start at code %0d", picked);
    end else begin
      $display("amplitude_v = %.5f", amplitude_v);
      $display("startup_ns = %.4f", startup_s * 1.0e9);
      $display("pn_1mhz_dbc = %.3f", noise_dbc);
    end

    // the transistor bench's three supplies, at both ends and the middle of the range
    supply_sweep();
    foreach (PUSHING_SUPPLY_POINTS[i])
      $display("model_supply_mhz = %.4f", supply_mhz[PUSHING_SUPPLY_POINTS[i]][pushing_code]);
  endtask

  task automatic run_playback(input string path);
    int         fd;
    logic [3:0] picked;
    real        settle_us;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    for (int k = 0; k < 16; k++) begin
      if ($fscanf(fd, "%f", table_mhz[k]) != 1 || table_mhz[k] <= 0.0)
        $fatal(1, "%s holds fewer than 16 frequencies", path);
    end
    $fclose(fd);
    playing = 1'b1;
    calibrate(picked, settle_us);
    $display("code = %0d", picked);
    $display("settle_us = %.4f", settle_us);
  endtask

  task automatic run_curve();
    string line;

    line = "vtune_v";
    for (int k = 0; k < 16; k++) line = {line, $sformatf(" code_%0d", k)};
    $fdisplay(table_fd, "%s", line);
    for (int point = 0; point < TUNE_POINTS; point++) begin
      codes_at(LOW_TUNE_V + TUNE_STEP_V * point, vdd);
      line = $sformatf("%.2f", LOW_TUNE_V + TUNE_STEP_V * point);
      for (int k = 0; k < 16; k++) line = {line, $sformatf(" %.4f", code_mhz[k])};
      $fdisplay(table_fd, "%s", line);
    end
  endtask

  task automatic run_pushing();
    string line;

    supply_sweep();
    line = "code";
    for (int i = 0; i < SUPPLY_POINTS; i++) line = {line, $sformatf(" mhz_at_%.2f_v", supply_point(i))};
    $fdisplay(table_fd, "%s worst_mhz_per_v", line);
    for (int k = 0; k < 16; k++) begin
      line = $sformatf("%0d", k);
      for (int i = 0; i < SUPPLY_POINTS; i++) line = {line, $sformatf(" %.4f", supply_mhz[i][k])};
      $fdisplay(table_fd, "%s %.4f", line, worst_pushing(4'(k)));
    end
  endtask

  task automatic run_temperature();
    logic [3:0] picked;
    real        settle_us;
    real        middle;
    real        low;
    real        high;

    $fdisplay(table_fd, "temp_c code settle_us mhz_at_0.9_v mhz_at_0.3_v mhz_at_1.5_v margin_mhz");
    for (int temp = -40; temp <= 85; temp += 5) begin
      temp_c = real'(temp);
      calibrate(picked, settle_us);
      codes_at(CALIBRATION_TUNE_V, vdd);
      middle = code_mhz[picked];
      codes_at(LOW_TUNE_V, vdd);
      low = code_mhz[picked];
      codes_at(HIGH_TUNE_V, vdd);
      high = code_mhz[picked];
      $fdisplay(table_fd, "%0d %0d %.4f %.4f %.4f %.4f %.4f", temp, picked, settle_us, middle, low, high,
                band_margin(low, high));
    end
  endtask

  // one code and tuning voltage held, the model's outputs, then fdiv's edges over a fixed window
  int  fdiv_edges;
  bit  counting;
  real first_edge_ns;
  real last_edge_ns;

  always @(posedge fdiv) begin
    if (counting) begin
      if (fdiv_edges == 0) first_edge_ns <= $realtime;
      last_edge_ns <= $realtime;
      fdiv_edges <= fdiv_edges + 1;
    end
  end

  task automatic run_point(input logic [3:0] point_code);
    real start_ns;

    hold_code = 1'b1;
    held_code = point_code;
    #(QUERY_NS);
    $display("frequency_mhz = %.6f", frequency_hz / 1.0e6);
    $display("amplitude_v = %.6f", amplitude_v);
    $display("startup_ns = %.6f", startup_s * 1.0e9);
    $display("pn_1mhz_dbc = %.4f", noise_dbc);

    fdiv_edges = 0;
    counting = 1'b1;
    start_ns = $realtime;
    power_good = 1'b1;
    #(POINT_WINDOW_NS);
    counting = 1'b0;
    $display("fdiv_edges = %0d", fdiv_edges);
    if (fdiv_edges > 1) begin
      $display("first_edge_ns = %.6f", first_edge_ns - start_ns);
      $display("fdiv_mhz = %.6f", (fdiv_edges - 1) * 1.0e3 / (last_edge_ns - first_edge_ns));
    end
  endtask

  initial begin
    string mode;
    string table_path;
    int    pushing_code;
    int    point_code;

    rst_n = 1'b0;
    power_good = 1'b0;
    hold_code = 1'b0;
    held_code = 4'b1000;
    counting = 1'b0;
    trim_f = 0.0;
    vtune = CALIBRATION_TUNE_V;
    vdd = 1.8;
    temp_c = 27.0;
    done_ns = -1.0;

    playing = 1'b0;
    if (!$value$plusargs("mode=%s", mode)) mode = "bench";
    table_fd = 32'h8000_0001;
    if (mode == "playback") begin
      if (!$value$plusargs("table=%s", table_path)) $fatal(1, "playback needs +table=FILE");
    end else if ($value$plusargs("table=%s", table_path)) begin
      table_fd = $fopen(table_path, "w");
      if (table_fd == 0) $fatal(1, "cannot write %s", table_path);
    end
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("pushing_code=%d", pushing_code)) pushing_code = 8;
    if (!$value$plusargs("code=%d", point_code)) point_code = 8;
    if (pushing_code < 0 || pushing_code > 15) $fatal(1, "pushing_code %0d is not a code", pushing_code);
    if (point_code < 0 || point_code > 15) $fatal(1, "code %0d is not a code", point_code);

    wait (model.loaded);
    if (!$value$plusargs("vdd=%f", vdd)) vdd = model.vdd_ref_v;
    if (!$value$plusargs("temp=%f", temp_c)) temp_c = model.temp_ref_c;
    if (!$value$plusargs("vtune=%f", vtune)) vtune = CALIBRATION_TUNE_V;

    if (mode == "bench") run_bench(4'(pushing_code));
    else if (mode == "curve") run_curve();
    else if (mode == "pushing") run_pushing();
    else if (mode == "temperature") run_temperature();
    else if (mode == "point") run_point(4'(point_code));
    else if (mode == "playback") run_playback(table_path);
    else $fatal(1, "unknown mode %s", mode);
    if (table_fd != 32'h8000_0001) $fclose(table_fd);
    $finish;
  end

endmodule
