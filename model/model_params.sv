// Model parameters

package model_params;

  localparam int BANDS = 8;
  localparam int MAX_LEVELS = 8;
  localparam int TRIM_POINTS = 5;
  localparam int TRIM_CODES[TRIM_POINTS] = '{0, 8, 16, 24, 31};

  // ring table, frequency in Hz at each control level
  int  levels;
  real level_v[MAX_LEVELS];
  real ring_hz[BANDS][MAX_LEVELS];

  // ring window and timeout in stage delays, at bands 0 and 7
  real lead_stages[2];
  real timeout_stages[2];

  // detector's charge time in early and late frames, in stage delays, at bands 0 and 7
  real early_pump_stages[2];
  real late_pump_stages[2];

  // pump and detector, at bands 0 and 7
  real icp_a[2];
  real trim_a[2][TRIM_POINTS];
  real c_int_f;
  real leak_a;
  real v_low;
  real vdd;

  // sampler and bias
  real sampler_offset_s;
  real bias_start_s;

  // bench setting, not from the file: extra start-up time that moves the ring's start
  real start_shift_s = 0.0;

  bit loaded = 0;

  // Read "name value" lines; lines starting with # are comments
  function automatic void load(string path);
    int    file;
    int    seen;
    string line;
    string name;
    real   value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model parameters: cannot open %s", path);
    seen = 0;
    levels = 0;
    while ($fgets(line, file) > 0) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if ($sscanf(line, "%s %f", name, value) != 2)
        $fatal(1, "model parameters: unparsed line in %s: %s", path, line);
      if (!store(name, value)) $fatal(1, "model parameters: unknown name %s", name);
      seen++;
    end
    $fclose(file);
    if (seen != 27 + 9 * levels)
      $fatal(1, "model parameters: %0d values in %s, %0d expected", seen, path, 27 + 9 * levels);
    check();
    loaded = 1;
  endfunction

  // Digit at one place of a name, -1 if none
  function automatic int digit(string name, int place);
    if (place >= name.len() || name[place] < "0" || name[place] > "9") return -1;
    return int'(name[place]) - 48;
  endfunction

  // Names carry one-digit indices: level_3, ring_b5_l2, lead_b7, trim_b0_p4
  function automatic bit store(string name, real value);
    int side;
    if (name == "levels") begin levels = int'(value); return 1; end
    if (name == "c_int") begin c_int_f = value; return 1; end
    if (name == "leak") begin leak_a = value; return 1; end
    if (name == "v_low") begin v_low = value; return 1; end
    if (name == "vdd") begin vdd = value; return 1; end
    if (name == "sampler_offset") begin sampler_offset_s = value; return 1; end
    if (name == "bias_start") begin bias_start_s = value; return 1; end
    if (name.len() == 7 && name.substr(0, 5) == "level_" && digit(name, 6) >= 0) begin
      level_v[digit(name, 6)] = value;
      return 1;
    end
    if (name.len() == 10 && name.substr(0, 5) == "ring_b" && name.substr(7, 8) == "_l"
        && digit(name, 6) >= 0 && digit(name, 9) >= 0) begin
      ring_hz[digit(name, 6)][digit(name, 9)] = value;
      return 1;
    end
    if (name.len() == 10 && name.substr(0, 5) == "trim_b" && name.substr(7, 8) == "_p"
        && (digit(name, 6) == 0 || digit(name, 6) == 7) && digit(name, 9) >= 0 && digit(name, 9) < TRIM_POINTS) begin
      trim_a[digit(name, 6) / 7][digit(name, 9)] = value;
      return 1;
    end
    side = digit(name, name.len() - 1);
    if (side != 0 && side != 7) return 0;
    side = side / 7;
    if (name.len() == 7 && name.substr(0, 5) == "lead_b") begin lead_stages[side] = value; return 1; end
    if (name.len() == 10 && name.substr(0, 8) == "timeout_b") begin timeout_stages[side] = value; return 1; end
    if (name.len() == 6 && name.substr(0, 4) == "icp_b") begin icp_a[side] = value; return 1; end
    if (name.len() == 13 && name.substr(0, 11) == "early_pump_b") begin early_pump_stages[side] = value; return 1; end
    if (name.len() == 12 && name.substr(0, 10) == "late_pump_b") begin late_pump_stages[side] = value; return 1; end
    return 0;
  endfunction

  // Refuse a file that leaves a value unset
  function automatic void check();
    if (levels < 2 || levels > MAX_LEVELS) $fatal(1, "model parameters: %0d control levels", levels);
    for (int band = 0; band < BANDS; band++)
      for (int level = 0; level < levels; level++)
        if (!(ring_hz[band][level] > 0.0)) $fatal(1, "model parameters: ring_b%0d_l%0d missing", band, level);
    for (int level = 1; level < levels; level++)
      if (!(level_v[level] > level_v[level - 1])) $fatal(1, "model parameters: control levels do not rise");
    for (int side = 0; side < 2; side++) begin
      if (!(lead_stages[side] > 0.0) || !(timeout_stages[side] > 0.0) || !(icp_a[side] > 0.0))
        $fatal(1, "model parameters: lead, timeout or icp missing");
      if (!(late_pump_stages[side] < timeout_stages[side] + 2.0) || !(early_pump_stages[side] > -2.0))
        $fatal(1, "model parameters: early or late charge time out of reach");
    end
    if (!(c_int_f > 0.0) || !(vdd > 0.0) || !(v_low > 0.0) || !(bias_start_s >= 0.0))
      $fatal(1, "model parameters: c_int, vdd, v_low or bias_start missing");
  endfunction

  // Linear blend between the band 0 and band 7 figures
  function automatic real by_band(real at_0, real at_7, int band);
    return at_0 + (at_7 - at_0) * real'(band) / 7.0;
  endfunction

  // Ring frequency, log-linear in the control voltage between table levels
  function automatic real ring_frequency(int band, real vctrl);
    int  segment;
    real share;
    segment = 0;
    while (segment < levels - 2 && vctrl > level_v[segment + 1]) segment++;
    share = (vctrl - level_v[segment]) / (level_v[segment + 1] - level_v[segment]);
    return ring_hz[band][segment] * $exp(share * $ln(ring_hz[band][segment + 1] / ring_hz[band][segment]));
  endfunction

  // Trim current in A, linear between the measured codes
  function automatic real trim_current(int band, int code);
    real at[2];
    int  point;
    point = 0;
    while (point < TRIM_POINTS - 2 && code > TRIM_CODES[point + 1]) point++;
    for (int side = 0; side < 2; side++)
      at[side] = trim_a[side][point] + (trim_a[side][point + 1] - trim_a[side][point])
                 * real'(code - TRIM_CODES[point]) / real'(TRIM_CODES[point + 1] - TRIM_CODES[point]);
    return by_band(at[0], at[1], band);
  endfunction

endpackage
