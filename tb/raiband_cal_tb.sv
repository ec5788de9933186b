`timescale 1ns / 1fs

module raiband_cal_tb;

  localparam int  WINDOW_CYCLES = 16;
  localparam int  THRESHOLD = 76;
  localparam real REF_HALF_NS = 15.625;
  localparam real MHZ_PER_COUNT = 16.0e3 / (2.0 * REF_HALF_NS * WINDOW_CYCLES);
  localparam real KEEP_FLOOR_MHZ = (THRESHOLD - 1) * MHZ_PER_COUNT;
  localparam real CLEAR_CEILING_MHZ = THRESHOLD * MHZ_PER_COUNT;
  localparam real RELEASE_NS = 100.0;
  localparam int  LIMIT_CYCLES = 320;
  localparam int  HOLD_CYCLES = 8;

  logic        clk_ref;
  logic        rst_n;
  logic        fdiv;
  logic [3:0]  code;
  logic        done;

  logic        source_enable;
  real         tank_mhz [16];
  real         start_ns;
  real         settle_ns;
  int unsigned seed;
  real         done_ns;

  raiband_cal dut (
    .clk_ref (clk_ref),
    .rst_n   (rst_n),
    .fdiv    (fdiv),
    .code    (code),
    .done    (done)
  );

  raiband_fdiv_source source (
    .code         (code),
    .enable       (source_enable),
    .tank_mhz     (tank_mhz),
    .start_ns     (start_ns),
    .settle_ns    (settle_ns),
    .seed         (seed),
    .fdiv         (fdiv)
  );

  initial begin
    clk_ref = 1'b0;
    forever begin
      #(REF_HALF_NS) clk_ref = 1'b1;
      #(REF_HALF_NS) clk_ref = 1'b0;
    end
  end

  always @(posedge done) done_ns <= $realtime;

  // one calibration from reset
  // every run starts on a falling clk_ref edge, so the reference phase
  // matches a run that starts at time zero
  task automatic calibrate(input real frequencies [16], input real fdiv_start_us, input int unsigned run_seed,
                           output int picked, output real settle_us, output bit finished,
                           output bit reset_ok, output bit stable);
    real t0;

    source_enable = 1'b0;
    rst_n = 1'b0;
    if ($realtime > 0.0) repeat (2) @(negedge clk_ref);
    t0 = $realtime;
    done_ns = -1.0;

    tank_mhz = frequencies;
    seed = run_seed;
    start_ns = fdiv_start_us < 0.0 ? -1.0 : t0 + fdiv_start_us * 1.0e3;
    source_enable = 1'b1;

    #(RELEASE_NS / 2.0);
    reset_ok = code === 4'b1000 && done === 1'b0;
    #(RELEASE_NS / 2.0);
    rst_n = 1'b1;

    for (int cycle = 0; cycle < LIMIT_CYCLES && done !== 1'b1; cycle++) @(negedge clk_ref);
    finished = done === 1'b1;
    picked = int'(code);
    settle_us = finished ? (done_ns - t0) / 1.0e3 : -1.0;

    stable = 1'b1;
    repeat (HOLD_CYCLES) begin
      @(negedge clk_ref);
      if (code !== 4'(picked) || done !== 1'b1) stable = 1'b0;
    end

    source_enable = 1'b0;
  endtask

  // picked code against the threshold bounds
  // a kept code read at least THRESHOLD edges, so it lies above
  // KEEP_FLOOR_MHZ, and the code above it was tried and cleared, so that
  // one lies below CLEAR_CEILING_MHZ
  function automatic bit in_bounds(input real frequencies [16], input int picked);
    bit ok = 1'b1;
    if (picked > 0 && !(frequencies[picked] > KEEP_FLOOR_MHZ)) ok = 1'b0;
    if (picked < 15 && !(frequencies[picked + 1] < CLEAR_CEILING_MHZ)) ok = 1'b0;
    return ok;
  endfunction

  // playback mode
  task automatic playback(input string path, input int unsigned run_seed, input real fdiv_start_us);
    int  fd;
    real frequencies [16];
    int  picked;
    real settle_us;
    bit  finished;
    bit  reset_ok;
    bit  stable;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    for (int i = 0; i < 16; i++) begin
      if ($fscanf(fd, "%f", frequencies[i]) != 1) $fatal(1, "%s holds fewer than 16 frequencies", path);
    end
    $fclose(fd);

    calibrate(frequencies, fdiv_start_us, run_seed, picked, settle_us, finished, reset_ok, stable);
    if (!finished) $fatal(1, "done did not rise within %0d reference cycles of release", LIMIT_CYCLES);
    if (!reset_ok) $fatal(1, "code was not 4'b1000 during reset");
    if (!stable) $fatal(1, "code or done moved after done rose");

    $display("code = %0d", picked);
    $display("settle_us = %.4f", settle_us);
    $display("freq_mhz = %.3f", frequencies[picked]);
  endtask

  // case tables
  int  case_count;
  int  failure_count;
  real settle_worst_us;

  task automatic check_run(input string name, input real frequencies [16],
                           input real fdiv_start_us, input real limit_us, input int unsigned run_seed);
    int    picked;
    real   settle_us;
    bit    finished;
    bit    reset_ok;
    bit    stable;
    string reason;

    calibrate(frequencies, fdiv_start_us, run_seed, picked, settle_us, finished, reset_ok, stable);
    case_count++;

    reason = "";
    if (!reset_ok) reason = {reason, " reset_code"};
    if (!finished) reason = {reason, " no_done"};
    else begin
      if (settle_us > limit_us) reason = {reason, " slow"};
      if (!stable) reason = {reason, " unstable"};
      if (fdiv_start_us < 0.0) begin
        if (picked != 8) reason = {reason, " dead_code"};
      end else if (!in_bounds(frequencies, picked)) reason = {reason, " bounds"};
    end

    if (finished && fdiv_start_us >= 0.0 && fdiv_start_us <= 0.3 && settle_us > settle_worst_us)
      settle_worst_us = settle_us;

    if (reason != "") begin
      failure_count++;
      $display("miss %s seed %0d: code %0d (%.1f MHz) settle %.3f us,%s",
               name, run_seed, picked, frequencies[picked], settle_us, reason);
    end
  endtask

  task automatic run_cases(input string path, input int unsigned base_seed);
    int    fd;
    string line;
    string kind;
    string name;
    string label;
    string start_text;
    string crossing_text;
    int    seeds;
    real   limit_us;
    real   fdiv_start_us;
    real   frequencies [16];
    real   upper_mhz;
    real   lower_mhz;
    real   step_mhz;
    int    first;
    int    last;
    int    fields;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);

    while ($fgets(line, fd) != 0) begin
      kind = "";
      if ($sscanf(line, "%s", kind) != 1 || kind.len() == 0 || kind.getc(0) == "#") continue;

      if (kind == "edge") begin
        fields = $sscanf(line, "%s %s %s %d %f %s %f %f %f", kind, name, start_text, seeds, limit_us,
                         crossing_text, upper_mhz, lower_mhz, step_mhz);
        if (fields != 9) $fatal(1, "bad edge line in %s: %s", path, line);
        if (crossing_text == "all") begin
          first = 0;
          last = 14;
        end else begin
          first = crossing_text.atoi();
          last = first;
        end
      end else if (kind == "table") begin
        fields = $sscanf(line, "%s %s %s %d %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f",
                         kind, name, start_text, seeds, limit_us,
                         frequencies[0], frequencies[1], frequencies[2], frequencies[3],
                         frequencies[4], frequencies[5], frequencies[6], frequencies[7],
                         frequencies[8], frequencies[9], frequencies[10], frequencies[11],
                         frequencies[12], frequencies[13], frequencies[14], frequencies[15]);
        if (fields != 21) $fatal(1, "bad table line in %s: %s", path, line);
        first = -1;
        last = -1;
      end else begin
        $fatal(1, "unknown case kind %s in %s", kind, path);
      end

      fdiv_start_us = start_text == "never" ? -1.0 : start_text.atoreal();

      for (int crossing = first; crossing <= last; crossing++) begin
        label = name;
        if (kind == "edge") begin
          label = $sformatf("%s/%0d", name, crossing);
          for (int i = 0; i < 16; i++)
            frequencies[i] = i <= crossing ? upper_mhz + (crossing - i) * step_mhz
                                           : lower_mhz - (i - crossing - 1) * step_mhz;
        end
        for (int s = 0; s < seeds; s++)
          check_run(label, frequencies, fdiv_start_us, limit_us, base_seed + s);
      end
    end
    $fclose(fd);
  endtask

  initial begin
    string       freqs_path;
    string       cases_path;
    int unsigned base_seed;
    real         fdiv_start_us;

    rst_n = 1'b0;
    source_enable = 1'b0;
    start_ns = -1.0;
    seed = 0;
    foreach (tank_mhz[i]) tank_mhz[i] = 2442.0;
    settle_ns = 5.0;
    done_ns = -1.0;

    if (!$value$plusargs("seed=%d", base_seed)) base_seed = 1;
    if (!$value$plusargs("fdiv_start_us=%f", fdiv_start_us)) fdiv_start_us = 0.3;
    if (!$value$plusargs("settle_ns=%f", settle_ns)) settle_ns = 5.0;

    if ($value$plusargs("freqs=%s", freqs_path)) begin
      playback(freqs_path, base_seed, fdiv_start_us);
    end else begin
      if (!$value$plusargs("cases=%s", cases_path)) cases_path = "tests/cases/raiband_cal_cases.txt";
      case_count = 0;
      failure_count = 0;
      settle_worst_us = 0.0;
      run_cases(cases_path, base_seed);
      if (case_count == 0) $fatal(1, "no cases in %s", cases_path);
      $display("cases = %0d", case_count);
      $display("settle_us_worst = %.4f", settle_worst_us);
      $display("failures = %0d", failure_count);
    end
    $finish;
  end

endmodule
