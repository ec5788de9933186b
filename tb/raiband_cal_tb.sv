`timescale 1ns / 1fs

module raiband_cal_tb;

  localparam int  WINDOW_CYCLES = 16;
  localparam int  THRESHOLD = 76;
  localparam real REF_HALF_NS = 15.625;
  localparam real MHZ_PER_COUNT = 16.0e3 / (2.0 * REF_HALF_NS * WINDOW_CYCLES);
  localparam real KEEP_FLOOR_MHZ = (THRESHOLD - 1) * MHZ_PER_COUNT;
  localparam real CLEAR_CEILING_MHZ = THRESHOLD * MHZ_PER_COUNT;
  localparam real RAMP_NS = 100.0;
  localparam real CALIBRATION_TUNE_V = 0.9;
  localparam int  LIMIT_CYCLES = 320;
  localparam int  HOLD_CYCLES = 8;
  localparam real QUERY_NS = 0.001;
  localparam real TRIM_LOW_F = -1.0e-12;
  localparam real TRIM_HIGH_F = 4.0e-12;
  localparam int  TRIM_STEPS = 60;
  localparam real PULSE_DELAY_NS = 7.0;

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
  real         startup_s;
  real         done_ns;
  int          run_number;
  real         bank_mhz [16];

  assign tank_code = hold_code ? held_code : code;

  raiband_cal dut (
    .clk_ref (clk_ref),
    .rst_n   (rst_n),
    .fdiv    (fdiv),
    .code    (code),
    .done    (done)
  );

  /* verilator lint_off PINCONNECTEMPTY */
  raiband_vco_model model (
    .vdd            (vdd),
    .vtune          (vtune),
    .temp_c         (temp_c),
    .code           (tank_code),
    .power_good     (power_good),
    .trim_f         (trim_f),
    .seed           (seed),
    .fdiv           (fdiv),
    .frequency_hz   (frequency_hz),
    .amplitude_v    (),
    .startup_s      (startup_s),
    .noise_1mhz_dbc ()
  );
  /* verilator lint_on PINCONNECTEMPTY */

  initial begin
    clk_ref = 1'b0;
    forever begin
      #(REF_HALF_NS) clk_ref = 1'b1;
      #(REF_HALF_NS) clk_ref = 1'b0;
    end
  end

  always @(posedge done) done_ns <= $realtime;

  // the model's frequency at one code and trim, read from its outputs with fdiv stopped
  task automatic tank_mhz(input logic [3:0] code_index, input real trim, output real mhz);
    hold_code = 1'b1;
    held_code = code_index;
    trim_f = trim;
    #(QUERY_NS);
    mhz = frequency_hz / 1.0e6;
    hold_code = 1'b0;
  endtask

  // the trim that puts one code at a frequency, so the rest of the bank keeps the model's own curve
  task automatic place(input logic [3:0] code_index, input real target_mhz, output real trim);
    real low = TRIM_LOW_F;
    real high = TRIM_HIGH_F;
    real mhz;

    tank_mhz(code_index, low, mhz);
    if (mhz < target_mhz) $fatal(1, "code %0d reaches only %.1f MHz, not %.1f", code_index, mhz, target_mhz);
    tank_mhz(code_index, high, mhz);
    if (mhz > target_mhz) $fatal(1, "code %0d stays at %.1f MHz, above %.1f", code_index, mhz, target_mhz);
    repeat (TRIM_STEPS) begin
      trim = (low + high) / 2.0;
      tank_mhz(code_index, trim, mhz);
      if (mhz > target_mhz) low = trim;
      else high = trim;
    end
    trim = (low + high) / 2.0;
  endtask

  task automatic bank_at(input real trim);
    for (int k = 0; k < 16; k++) tank_mhz(4'(k), trim, bank_mhz[k]);
    trim_f = trim;
    #(QUERY_NS);
  endtask

  task automatic raise_power_good(input int run, input real delay_ns);
    #(delay_ns);
    if (run == run_number) power_good = 1'b1;
  endtask

  // one calibration from reset
  // every run starts on a falling clk_ref edge, so the reference phase matches a run that starts at time
  // zero, and a negative power_good_us keeps the supply ramp from ever ending
  task automatic calibrate(input real power_good_us, input int pulse_window, input int pulse_cycles,
                           input real pulse_ns, input int unsigned run_seed,
                           output int picked, output real settle_us, output bit finished,
                           output bit reset_ok, output bit pulsed, output bit stable);
    real start_ns;
    real release_ns;
    int  windows;
    bit  window_before;

    power_good = 1'b0;
    rst_n = 1'b0;
    if ($realtime > 0.0) repeat (2) @(negedge clk_ref);
    start_ns = $realtime;
    done_ns = -1.0;
    seed = run_seed;
    run_number++;
    if (power_good_us >= 0.0) begin
      fork
        raise_power_good(run_number, power_good_us * 1.0e3);
      join_none
    end

    #(RAMP_NS / 2.0);
    reset_ok = code === 4'b1000 && done === 1'b0;
    #(RAMP_NS / 2.0);
    rst_n = 1'b1;
    release_ns = $realtime;

    // reset again inside the counting window of one trial
    pulsed = 1'b1;
    if (pulse_window > 0) begin
      windows = 0;
      window_before = 1'b0;
      for (int cycle = 0; cycle < LIMIT_CYCLES && windows < pulse_window; cycle++) begin
        @(posedge clk_ref);
        #(PULSE_DELAY_NS);
        if (dut.window && !window_before) windows++;
        window_before = dut.window;
      end
      repeat (pulse_cycles) @(posedge clk_ref);
      #(PULSE_DELAY_NS);
      pulsed = windows == pulse_window && dut.window === 1'b1 && done === 1'b0;
      rst_n = 1'b0;
      #(pulse_ns / 2.0);
      if (code !== 4'b1000 || done !== 1'b0) reset_ok = 1'b0;
      #(pulse_ns / 2.0);
      rst_n = 1'b1;
      release_ns = $realtime;
      done_ns = -1.0;
    end

    for (int cycle = 0; cycle < LIMIT_CYCLES && done !== 1'b1; cycle++) @(negedge clk_ref);
    finished = done === 1'b1;
    picked = int'(code);
    if (!finished) settle_us = -1.0;
    else if (pulse_window > 0) settle_us = (done_ns - release_ns) / 1.0e3;
    else settle_us = (done_ns - start_ns) / 1.0e3;

    stable = 1'b1;
    repeat (HOLD_CYCLES) begin
      @(negedge clk_ref);
      if (code !== 4'(picked) || done !== 1'b1) stable = 1'b0;
    end
  endtask

  // picked code against the threshold bounds
  // a kept code read at least THRESHOLD edges, so it lies above KEEP_FLOOR_MHZ, and the code above it
  // was tried and cleared, so that one lies below CLEAR_CEILING_MHZ
  function automatic bit in_bounds(input int picked);
    bit ok = 1'b1;
    if (picked > 0 && !(bank_mhz[picked] > KEEP_FLOOR_MHZ)) ok = 1'b0;
    if (picked < 15 && !(bank_mhz[picked + 1] < CLEAR_CEILING_MHZ)) ok = 1'b0;
    return ok;
  endfunction

  int  case_count;
  int  failure_count;
  real settle_worst_us;

  task automatic check_run(input string name, input real power_good_us, input real limit_us,
                           input int pulse_window, input int pulse_cycles, input real pulse_ns,
                           input int unsigned run_seed);
    int    picked;
    real   settle_us;
    bit    finished;
    bit    reset_ok;
    bit    pulsed;
    bit    stable;
    string reason;

    calibrate(power_good_us, pulse_window, pulse_cycles, pulse_ns, run_seed,
              picked, settle_us, finished, reset_ok, pulsed, stable);
    case_count++;

    reason = "";
    if (power_good_us >= 0.0 && startup_s < 0.0) reason = {reason, " no_start"};
    if (!reset_ok) reason = {reason, " reset_code"};
    if (!pulsed) reason = {reason, " no_pulse"};
    if (!finished) reason = {reason, " no_done"};
    else begin
      if (settle_us > limit_us) reason = {reason, " slow"};
      if (!stable) reason = {reason, " unstable"};
      if (power_good_us < 0.0) begin
        if (picked != 8) reason = {reason, " dead_code"};
      end else if (!in_bounds(picked)) reason = {reason, " bounds"};
    end

    if (finished && pulse_window == 0 && power_good_us >= 0.0 && power_good_us <= 0.3 && settle_us > settle_worst_us)
      settle_worst_us = settle_us;

    if (reason != "") begin
      failure_count++;
      $display("miss %s seed %0d: code %0d (%.1f MHz) settle %.3f us,%s",
               name, run_seed, picked, bank_mhz[picked], settle_us, reason);
    end
  endtask

  task automatic run_cases(input string path, input int unsigned base_seed);
    int    fd;
    int    fields;
    int    seeds;
    int    first;
    int    last;
    int    pulse_window;
    int    pulse_cycles;
    real   pulse_ns;
    real   limit_us;
    real   power_good_us;
    real   target_mhz;
    real   trim;
    string line;
    string kind;
    string name;
    string label;
    string start_text;
    string code_text;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);

    while ($fgets(line, fd) != 0) begin
      kind = "";
      if ($sscanf(line, "%s", kind) != 1 || kind.len() == 0 || kind[0] == "#") continue;

      first = -1;
      last = -1;
      target_mhz = 0.0;
      pulse_window = 0;
      pulse_cycles = 0;
      pulse_ns = 0.0;
      if (kind == "place") begin
        fields = $sscanf(line, "%s %s %s %d %f %s %f", kind, name, start_text, seeds, limit_us, code_text, target_mhz);
        if (fields != 7) $fatal(1, "bad place line in %s: %s", path, line);
        if (code_text == "all") begin
          first = 0;
          last = 15;
        end else begin
          first = code_text.atoi();
          last = first;
          if (first < 0 || first > 15 || $sformatf("%0d", first) != code_text)
            $fatal(1, "bad code %s in %s: %s", code_text, path, line);
        end
      end else if (kind == "model") begin
        fields = $sscanf(line, "%s %s %s %d %f", kind, name, start_text, seeds, limit_us);
        if (fields != 5) $fatal(1, "bad model line in %s: %s", path, line);
      end else if (kind == "reset") begin
        fields = $sscanf(line, "%s %s %s %d %f %d %d %f", kind, name, start_text, seeds, limit_us,
                         pulse_window, pulse_cycles, pulse_ns);
        if (fields != 8 || pulse_window < 1 || pulse_window > 4 || pulse_cycles < 0
            || pulse_cycles >= WINDOW_CYCLES || pulse_ns <= 0.0)
          $fatal(1, "bad reset line in %s: %s", path, line);
      end else begin
        $fatal(1, "unknown case kind %s in %s", kind, path);
      end

      power_good_us = start_text == "never" ? -1.0 : start_text.atoreal();

      for (int placed = first; placed <= last; placed++) begin
        label = name;
        trim = 0.0;
        if (placed >= 0) begin
          label = $sformatf("%s/%0d", name, placed);
          place(4'(placed), target_mhz, trim);
        end
        bank_at(trim);
        for (int s = 0; s < seeds; s++)
          check_run(label, power_good_us, limit_us, pulse_window, pulse_cycles, pulse_ns, base_seed + s);
      end
    end
    $fclose(fd);
  endtask

  initial begin
    string       cases_path;
    int unsigned base_seed;

    rst_n = 1'b0;
    power_good = 1'b0;
    hold_code = 1'b0;
    held_code = 4'b1000;
    trim_f = 0.0;
    vtune = CALIBRATION_TUNE_V;
    seed = 0;
    done_ns = -1.0;
    run_number = 0;

    if (!$value$plusargs("seed=%d", base_seed)) base_seed = 1;
    if (!$value$plusargs("cases=%s", cases_path)) cases_path = "tests/cases/raiband_cal_cases.txt";

    // the model's own corner
    wait (model.loaded);
    vdd = model.vdd_ref_v;
    temp_c = model.temp_ref_c;

    case_count = 0;
    failure_count = 0;
    settle_worst_us = 0.0;
    run_cases(cases_path, base_seed);
    if (case_count == 0) $fatal(1, "no cases in %s", cases_path);
    $display("cases = %0d", case_count);
    $display("settle_us_worst = %.4f", settle_worst_us);
    $display("failures = %0d", failure_count);
    $finish;
  end

endmodule
