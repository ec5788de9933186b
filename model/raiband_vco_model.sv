`timescale 1ns / 1fs

// NOISE_FACTOR and SEED_V come from no block simulation. NOISE_FACTOR is Leeson's excess factor, taken
// as 2 for a cross-coupled pair whose tail noise the centre tap keeps out of the tank. SEED_V is the
// differential imbalance that the supply ramp leaves on the tank, from which start-up grows.
module raiband_vco_model #(
  parameter string PARAMETER_FILE = "model/raiband_vco_tt.params",
  parameter real   NOISE_FACTOR = 2.0,
  parameter real   SEED_V = 1.0e-3
) (
  input  real         vdd,
  input  real         vtune,
  input  real         temp_c,
  input  logic [3:0]  code,
  input  logic        power_good,
  input  real         trim_f,
  input  int unsigned seed,
  output logic        fdiv,
  output real         frequency_hz,
  output real         amplitude_v,
  output real         startup_s,
  output real         noise_1mhz_dbc
);

  localparam real PI = 3.141592653589793;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real ZERO_CELSIUS_K = 273.15;
  localparam real NOISE_OFFSET_HZ = 1.0e6;

  // parameter file
  real vdd_ref_v;
  real temp_ref_c;
  real inductance_h;
  real series_ohm;
  real wire_f;
  real shunt_f;
  real amplitude_lo_v;
  real amplitude_hi_v;
  real pair_lo_f;
  real pair_hi_f;
  real pair_lo_s;
  real pair_hi_s;
  real pair_small_s;
  real pair_s_per_v;
  real pair_s_per_k;
  real divider_lo_f;
  real divider_hi_f;
  real divider_lo_s;
  real divider_hi_s;
  real bank_off_lo_f;
  real bank_off_hi_f;
  real bank_off_lo_s;
  real bank_off_hi_s;
  real bit_lo_f [4];
  real bit_hi_f [4];
  real bit_lo_s [4];
  real bit_hi_s [4];
  int  tune_count;
  real tune_v [];
  real varactor_lo_f [];
  real varactor_hi_f [];
  real varactor_lo_s [];
  real varactor_hi_s [];
  real supply_f_per_v;
  real temp_f_per_k;
  real common_mode_v;
  real bias_start_s;
  bit  loaded = 1'b0;

  // reading
  string path;
  string entry_names [$];
  real   entry_values [$];
  bit    entry_used [$];

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // decimal number with an optional sign, fraction and exponent, nothing else
  function automatic bit is_number(input string text);
    int position = 0;
    int digits = 0;
    int exponent_digits = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 1'b0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 1'b0;
    end
    return position == text.len();
  endfunction

  // character codes, because Icarus reads "\r" as a plain r
  function automatic bit is_blank(input byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  task automatic read_entries();
    int    fd;
    int    line_number;
    int    start;
    int    word_count;
    string line;
    string name;
    string value_text;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "raiband_vco_model: cannot open %s", path);
    line_number = 0;
    while ($fgets(line, fd) != 0) begin
      line_number++;
      name = "";
      value_text = "";
      word_count = 0;
      start = -1;
      for (int position = 0; position <= line.len(); position++) begin
        if (position == line.len() || is_blank(line[position])) begin
          if (start >= 0) begin
            if (word_count == 0) name = line.substr(start, position - 1);
            if (word_count == 1) value_text = line.substr(start, position - 1);
            word_count++;
          end
          start = -1;
        end else if (start < 0) begin
          start = position;
        end
      end
      if (word_count == 0 || name[0] == "#") continue;
      if (word_count != 2 || !is_number(value_text))
        $fatal(1, "raiband_vco_model: %s line %0d is not 'name value': %s", path, line_number, line);
      foreach (entry_names[index])
        if (entry_names[index] == name) $fatal(1, "raiband_vco_model: %s gives %s twice", path, name);
      entry_names.push_back(name);
      entry_values.push_back(value_text.atoreal());
      entry_used.push_back(1'b0);
    end
    $fclose(fd);
  endtask

  function automatic real take(input string name);
    foreach (entry_names[index]) begin
      if (entry_names[index] == name) begin
        entry_used[index] = 1'b1;
        return entry_values[index];
      end
    end
    $fatal(1, "raiband_vco_model: %s has no %s", path, name);
    return 0.0;
  endfunction

  task automatic load();
    real count;

    read_entries();
    vdd_ref_v       = take("vdd_ref_v");
    temp_ref_c      = take("temp_ref_c");
    inductance_h    = take("inductance_h");
    series_ohm      = take("series_ohm");
    wire_f          = take("wire_f");
    shunt_f         = take("shunt_f");
    amplitude_lo_v  = take("amplitude_lo_v");
    amplitude_hi_v  = take("amplitude_hi_v");
    pair_lo_f       = take("pair_lo_f");
    pair_hi_f       = take("pair_hi_f");
    pair_lo_s       = take("pair_lo_s");
    pair_hi_s       = take("pair_hi_s");
    pair_small_s    = take("pair_small_s");
    pair_s_per_v    = take("pair_s_per_v");
    pair_s_per_k    = take("pair_s_per_k");
    divider_lo_f    = take("divider_lo_f");
    divider_hi_f    = take("divider_hi_f");
    divider_lo_s    = take("divider_lo_s");
    divider_hi_s    = take("divider_hi_s");
    bank_off_lo_f   = take("bank_off_lo_f");
    bank_off_hi_f   = take("bank_off_hi_f");
    bank_off_lo_s   = take("bank_off_lo_s");
    bank_off_hi_s   = take("bank_off_hi_s");
    for (int k = 0; k < 4; k++) begin
      bit_lo_f[k] = take($sformatf("bit%0d_lo_f", k));
      bit_hi_f[k] = take($sformatf("bit%0d_hi_f", k));
      bit_lo_s[k] = take($sformatf("bit%0d_lo_s", k));
      bit_hi_s[k] = take($sformatf("bit%0d_hi_s", k));
    end
    supply_f_per_v  = take("supply_f_per_v");
    temp_f_per_k    = take("temp_f_per_k");
    common_mode_v   = take("common_mode_v");
    bias_start_s    = take("bias_start_s");

    count = take("tune_count");
    if (count < 2.0 || count > 1000.0 || count != real'(int'(count)))
      $fatal(1, "raiband_vco_model: tune_count in %s must be a whole number from 2, not %g", path, count);
    tune_count    = int'(count);
    tune_v        = new[tune_count];
    varactor_lo_f = new[tune_count];
    varactor_hi_f = new[tune_count];
    varactor_lo_s = new[tune_count];
    varactor_hi_s = new[tune_count];
    for (int i = 0; i < tune_count; i++) begin
      tune_v[i]        = take($sformatf("tune_v_%0d", i));
      varactor_lo_f[i] = take($sformatf("varactor_lo_f_%0d", i));
      varactor_hi_f[i] = take($sformatf("varactor_hi_f_%0d", i));
      varactor_lo_s[i] = take($sformatf("varactor_lo_s_%0d", i));
      varactor_hi_s[i] = take($sformatf("varactor_hi_s_%0d", i));
      if (i > 0 && tune_v[i] <= tune_v[i - 1])
        $fatal(1, "raiband_vco_model: tune_v_%0d in %s does not rise", i, path);
    end

    foreach (entry_names[index])
      if (!entry_used[index]) $fatal(1, "raiband_vco_model: unknown name %s in %s", entry_names[index], path);

    if (inductance_h <= 0.0) $fatal(1, "raiband_vco_model: inductance_h in %s must be positive", path);
    if (series_ohm < 0.0) $fatal(1, "raiband_vco_model: series_ohm in %s must not be negative", path);
    if (amplitude_hi_v == amplitude_lo_v)
      $fatal(1, "raiband_vco_model: amplitude_lo_v and amplitude_hi_v in %s are equal", path);
    if (common_mode_v <= 0.0 || bias_start_s < 0.0)
      $fatal(1, "raiband_vco_model: common_mode_v must be positive and bias_start_s not negative in %s", path);
  endtask

  // interpolation
  function automatic real weight(input real amplitude);
    return (amplitude - amplitude_lo_v) / (amplitude_hi_v - amplitude_lo_v);
  endfunction

  function automatic real blend(input real low, input real high, input real share);
    return low + (high - low) * share;
  endfunction

  // segment of the tuning table, held at its end points
  function automatic int tune_index(input real tune);
    int index = 0;
    while (index < tune_count - 2 && tune > tune_v[index + 1]) index++;
    return index;
  endfunction

  function automatic real tune_along(input real tune, input int index);
    real along = (tune - tune_v[index]) / (tune_v[index + 1] - tune_v[index]);
    if (along < 0.0) return 0.0;
    if (along > 1.0) return 1.0;
    return along;
  endfunction

  function automatic real varactor_f(input real tune, input real share);
    int  index = tune_index(tune);
    real along = tune_along(tune, index);
    return blend(blend(varactor_lo_f[index], varactor_lo_f[index + 1], along),
                 blend(varactor_hi_f[index], varactor_hi_f[index + 1], along), share);
  endfunction

  function automatic real varactor_s(input real tune, input real share);
    int  index = tune_index(tune);
    real along = tune_along(tune, index);
    return blend(blend(varactor_lo_s[index], varactor_lo_s[index + 1], along),
                 blend(varactor_hi_s[index], varactor_hi_s[index + 1], along), share);
  endfunction

  // tank
  function automatic real capacitance_side(input logic [3:0] bits, input real tune, input real supply,
                                           input real temp, input real trim, input real amplitude);
    real share = weight(amplitude);
    real total = wire_f + shunt_f
               + blend(pair_lo_f, pair_hi_f, share)
               + blend(divider_lo_f, divider_hi_f, share)
               + blend(bank_off_lo_f, bank_off_hi_f, share)
               + varactor_f(tune, share)
               + supply_f_per_v * (supply - vdd_ref_v)
               + temp_f_per_k * (temp - temp_ref_c)
               + trim;
    for (int k = 0; k < 4; k++)
      if (bits[k]) total += blend(bit_lo_f[k], bit_hi_f[k], share);
    return total;
  endfunction

  function automatic real conductance_side(input logic [3:0] bits, input real tune, input real amplitude);
    real share = weight(amplitude);
    real total = blend(divider_lo_s, divider_hi_s, share)
               + blend(bank_off_lo_s, bank_off_hi_s, share)
               + varactor_s(tune, share);
    for (int k = 0; k < 4; k++)
      if (bits[k]) total += blend(bit_lo_s[k], bit_hi_s[k], share);
    return total;
  endfunction

  // inductor loss as a parallel conductance of series_ohm C_d / L
  function automatic real resistance_differential(input real capacitance_d, input real conductance_per_side);
    return 1.0 / (series_ohm * capacitance_d / inductance_h + conductance_per_side / 2.0);
  endfunction

  function automatic real smaller(input real first, input real second);
    return first < second ? first : second;
  endfunction

  // the pair's in-phase conductance per side, negative, at the corner's tank current
  function automatic real pair_conductance(input real supply, input real temp, input real share);
    return blend(pair_lo_s, pair_hi_s, share) + pair_s_per_v * (supply - vdd_ref_v) + pair_s_per_k * (temp - temp_ref_c);
  endfunction

  // differential conductance that the pair gives less what the tank takes, at weight w
  function automatic real net_conductance(input real pair, input real capacitance, input real loss);
    return -pair / 2.0 - series_ohm * capacitance / 2.0 / inductance_h - loss / 2.0;
  endfunction

  // the amplitude at which the pair's negative conductance cancels the tank's loss, limited where the
  // drains reach ground. Every term is linear in w, so the crossing is found in one step.
  function automatic real amplitude_at(input logic [3:0] bits, input real tune, input real supply, input real temp,
                                       input real trim);
    real net_lo = net_conductance(pair_conductance(supply, temp, 0.0),
                                  capacitance_side(bits, tune, supply, temp, trim, amplitude_lo_v),
                                  conductance_side(bits, tune, amplitude_lo_v));
    real net_hi = net_conductance(pair_conductance(supply, temp, 1.0),
                                  capacitance_side(bits, tune, supply, temp, trim, amplitude_hi_v),
                                  conductance_side(bits, tune, amplitude_hi_v));
    real amplitude;
    if (net_lo <= net_hi)
      $fatal(1, "raiband_vco_model: the pair's conductance does not fall with amplitude at code %0d, %.2f V", bits, tune);
    amplitude = blend(amplitude_lo_v, amplitude_hi_v, net_lo / (net_lo - net_hi));
    return smaller(amplitude, 2.0 * common_mode_v);
  endfunction

  function automatic real resonance(input real capacitance_d);
    real loss_term = series_ohm * series_ohm * capacitance_d / inductance_h;
    if (capacitance_d <= 0.0 || loss_term >= 1.0)
      $fatal(1, "raiband_vco_model: no resonance with C_d %g F and series_ohm %g", capacitance_d, series_ohm);
    return 1.0 / (2.0 * PI * $sqrt(inductance_h * capacitance_d)) * $sqrt(1.0 - loss_term);
  endfunction

  // the bias's own start after the ramp, then the envelope's growth to 90%; negative for a tank that never
  // starts
  function automatic real startup_delay(input real amplitude, input real capacitance_d, input real resistance_d);
    real growth = (-pair_small_s / 2.0 - 1.0 / resistance_d) / (2.0 * capacitance_d);
    real delay;
    if (growth <= 0.0 || amplitude <= 0.0) return -1.0;
    delay = $ln(0.9 * amplitude / SEED_V) / growth;
    return bias_start_s + (delay > 0.0 ? delay : 0.0);
  endfunction

  // Leeson
  function automatic real phase_noise(input real frequency, input real amplitude, input real capacitance_d,
                                      input real resistance_d, input real temp, input real offset);
    real power = amplitude * amplitude / (2.0 * resistance_d);
    real quality = resistance_d * $sqrt(capacitance_d / inductance_h);
    real ratio = frequency / (2.0 * quality * offset);
    return 10.0 * $log10(2.0 * NOISE_FACTOR * BOLTZMANN * (temp + ZERO_CELSIUS_K) / power * ratio * ratio);
  endfunction

  task automatic evaluate(input logic [3:0] bits, input real tune, input real supply, input real temp,
                          input real trim, output real frequency, output real amplitude,
                          output real startup, output real noise);
    real capacitance_d;
    real resistance_d;
    amplitude = amplitude_at(bits, tune, supply, temp, trim);
    capacitance_d = capacitance_side(bits, tune, supply, temp, trim, amplitude) / 2.0;
    resistance_d = resistance_differential(capacitance_d, conductance_side(bits, tune, amplitude));
    frequency = resonance(capacitance_d);
    startup = startup_delay(amplitude, capacitance_d, resistance_d);
    noise = phase_noise(frequency, amplitude, capacitance_d, resistance_d, temp, NOISE_OFFSET_HZ);
  endtask

  initial begin
    if (!$value$plusargs("params=%s", path)) path = PARAMETER_FILE;
    load();
    loaded = 1'b1;
  end

  always @(vdd, vtune, temp_c, code, trim_f, loaded) begin
    if (loaded) evaluate(code, vtune, vdd, temp_c, trim_f, frequency_hz, amplitude_v, startup_s, noise_1mhz_dbc);
  end

  // fdiv
  function automatic int unsigned xorshift(input int unsigned value);
    int unsigned next = value;
    next ^= next << 13;
    next ^= next >> 17;
    next ^= next << 5;
    return next;
  endfunction

  function automatic real start_phase(input int unsigned value);
    int unsigned state = xorshift(value ^ 32'h9e37_79b9);
    if (state == 0) state = 32'h1234_5678;
    repeat (4) state = xorshift(state);
    return real'(state % 32'd1_000_000) / 1.0e6;
  endfunction

  // eight tank periods per half period of fdiv
  function automatic real half_period_ns();
    return 8.0e9 / frequency_hz;
  endfunction

  // fdiv follows the outputs above, which follow every input at once, and its edge times stay absolute
  // reals, so rounding to the time precision never accumulates
  task automatic oscillate();
    real edge_ns;

    if (startup_s < 0.0) begin
      $display("raiband_vco_model: the tank does not start (code %0d, %.3f V, %.1f C), fdiv stays low",
               code, vdd, temp_c);
      wait (!power_good);
      return;
    end

    edge_ns = $realtime + startup_s * 1.0e9 + start_phase(seed) * 2.0 * half_period_ns();
    while (power_good && edge_ns - $realtime > 10.0) #10.0;
    if (!power_good) return;
    if (edge_ns > $realtime) #(edge_ns - $realtime);

    while (power_good) begin
      fdiv = ~fdiv;
      edge_ns += half_period_ns();
      if (edge_ns > $realtime) #(edge_ns - $realtime);
    end
    fdiv = 1'b0;
  endtask

  initial begin
    fdiv = 1'b0;
    wait (loaded);
    forever begin
      wait (power_good === 1'b1);
      oscillate();
      wait (power_good !== 1'b1);
    end
  end

endmodule
