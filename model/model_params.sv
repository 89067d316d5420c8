// Model parameters

package model_params;

  localparam int BANDS = 8;
  localparam int MAX_LEVELS = 8;
  localparam int TRIM_POINTS = 5;
  localparam int TRIM_CODES[TRIM_POINTS] = '{0, 8, 16, 24, 31};
  localparam int MAX_ROWS = 24;

  // ring table, frequency in Hz at each control level, for the bands that were measured
  int  levels;
  real level_v[MAX_LEVELS];
  real ring_hz[BANDS][MAX_LEVELS];
  bit  ring_band[BANDS];

  // The figures below are kept at the lowest and highest band that carries them (bands 0 and 7
  // from the blocks bench) and blended in between; a file with one band gives it to every band.
  int  edge_band[2];

  // ring window and timeout in stage delays
  real lead_stages[2];
  real timeout_stages[2];

  // detector's charge time in early and late frames, in stage delays
  real early_pump_stages[2];
  real late_pump_stages[2];

  // pump and detector
  real icp_a[2];
  real trim_a[2][TRIM_POINTS];
  real c_int_f;
  real leak_a;
  real v_low;
  real vdd;

  // reference's arrival through the ring, in s: rows of the window's edges against the reference
  // time, each relative to the ring's own fb rise, and the rows of early and late frames. fb_g
  // and own follow the replica alone, so they are one time for every frame, and the rows hold
  // ref_g and inj against them.
  int  rows;
  real row_reference[MAX_ROWS];
  real row_ring[MAX_ROWS];
  real row_ref_g[MAX_ROWS];
  real row_inj[MAX_ROWS];
  real row_close[MAX_ROWS];
  real early_row[5];
  real late_row[5];
  real window_open_s;
  real window_fb_g_s;
  real window_own_s;
  real fall_ref_g_s;
  real fall_fb_g_s;

  // lag of the model's fb behind the ring's own, which puts every edge that a reference moves
  // after the reference's arrival at ref_in
  real table_lag_s;

  // sampler and bias
  real sampler_offset_s;
  real bias_start_s;

  // bench setting, not from the file: extra start-up time that moves the ring's start
  real start_shift_s = 0.0;

  // bench setting, not from the file: time by which the ring places its window's edges ahead,
  // to cancel an output delay that follows the model (d_cosim's)
  real output_lead_s = 0.0;

  bit loaded = 0;

  // figures as read, by band, before they are placed at the edge bands
  real band_figure[6][BANDS];
  real band_trim[BANDS][TRIM_POINTS];
  bit  band_seen[BANDS];
  int  ring_seen[BANDS];
  int  row_seen;
  int  table_seen;

  localparam int LEAD = 0, TIMEOUT = 1, EARLY_PUMP = 2, LATE_PUMP = 3, ICP = 4;
  localparam int COLUMNS = 5;
  localparam string ROW_COLUMNS[COLUMNS] = '{"reference", "ring", "ref_g", "inj", "close"};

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
    rows = 0;
    row_seen = 0;
    table_seen = 0;
    foreach (band_seen[band]) begin
      band_seen[band] = 1'b0;
      ring_seen[band] = 0;
      for (int figure = 0; figure < 6; figure++) band_figure[figure][band] = 0.0;
    end
    while ($fgets(line, file) > 0) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if ($sscanf(line, "%s %f", name, value) != 2)
        $fatal(1, "model parameters: unparsed line in %s: %s", path, line);
      if (!store(name, value)) $fatal(1, "model parameters: unknown name %s", name);
      seen++;
    end
    $fclose(file);
    if (seen != expected_count())
      $fatal(1, "model parameters: %0d values in %s, %0d expected", seen, path, expected_count());
    check();
    loaded = 1;
  endfunction

  // Values a complete file holds for the bands and rows that it names
  function automatic int expected_count();
    int count;
    count = 1 + levels + 6 + row_seen + table_seen + (rows > 0 ? 1 : 0);
    foreach (ring_seen[band]) count += ring_seen[band];
    foreach (band_seen[band]) if (band_seen[band]) count += 5 + TRIM_POINTS;
    return count;
  endfunction

  // Digit at one place of a name, -1 if none
  function automatic int digit(string name, int place);
    if (place >= name.len() || name[place] < "0" || name[place] > "9") return -1;
    return int'(name[place]) - 48;
  endfunction

  // Names carry one-digit indices (level_3, ring_b5_l2, lead_b7, trim_b0_p4) and the injection
  // rows two (row_04_fb_g)
  function automatic bit store(string name, real value);
    int band;
    int row;
    if (name == "levels") begin levels = int'(value); return 1; end
    if (name == "c_int") begin c_int_f = value; return 1; end
    if (name == "leak") begin leak_a = value; return 1; end
    if (name == "v_low") begin v_low = value; return 1; end
    if (name == "vdd") begin vdd = value; return 1; end
    if (name == "sampler_offset") begin sampler_offset_s = value; return 1; end
    if (name == "bias_start") begin bias_start_s = value; return 1; end
    if (name == "rows") begin rows = int'(value); return 1; end
    if (store_table(name, value)) begin table_seen++; return 1; end
    if (name.len() == 7 && name.substr(0, 5) == "level_" && digit(name, 6) >= 0) begin
      level_v[digit(name, 6)] = value;
      return 1;
    end
    if (name.len() == 10 && name.substr(0, 5) == "ring_b" && name.substr(7, 8) == "_l"
        && digit(name, 6) >= 0 && digit(name, 6) < BANDS && digit(name, 9) >= 0) begin
      ring_hz[digit(name, 6)][digit(name, 9)] = value;
      ring_seen[digit(name, 6)]++;
      return 1;
    end
    if (name.len() == 10 && name.substr(0, 5) == "trim_b" && name.substr(7, 8) == "_p"
        && digit(name, 6) >= 0 && digit(name, 6) < BANDS && digit(name, 9) >= 0 && digit(name, 9) < TRIM_POINTS) begin
      band_trim[digit(name, 6)][digit(name, 9)] = value;
      band_seen[digit(name, 6)] = 1'b1;
      return 1;
    end
    if (name.len() > 7 && name.substr(0, 3) == "row_" && digit(name, 4) >= 0 && digit(name, 5) >= 0
        && name[6] == "_") begin
      row = 10 * digit(name, 4) + digit(name, 5);
      if (row >= MAX_ROWS || !store_row(row, name.substr(7, name.len() - 1), value)) return 0;
      row_seen++;
      return 1;
    end
    band = digit(name, name.len() - 1);
    if (band < 0 || band >= BANDS || name.substr(name.len() - 3, name.len() - 2) != "_b") return 0;
    band_seen[band] = 1'b1;
    case (name.substr(0, name.len() - 4))
      "lead": band_figure[LEAD][band] = value;
      "timeout": band_figure[TIMEOUT][band] = value;
      "early_pump": band_figure[EARLY_PUMP][band] = value;
      "late_pump": band_figure[LATE_PUMP][band] = value;
      "icp": band_figure[ICP][band] = value;
      default: return 0;
    endcase
    return 1;
  endfunction

  // One column of an injection row
  function automatic bit store_row(int row, string column, real value);
    case (column)
      "reference": row_reference[row] = value;
      "ring": row_ring[row] = value;
      "ref_g": row_ref_g[row] = value;
      "inj": row_inj[row] = value;
      "close": row_close[row] = value;
      default: return 0;
    endcase
    return 1;
  endfunction

  // Early and late rows and the window's own edges
  function automatic bit store_table(string name, real value);
    string column;
    if (name == "window_open") begin window_open_s = value; return 1; end
    if (name == "window_fb_g") begin window_fb_g_s = value; return 1; end
    if (name == "window_own") begin window_own_s = value; return 1; end
    if (name == "fall_ref_g") begin fall_ref_g_s = value; return 1; end
    if (name == "fall_fb_g") begin fall_fb_g_s = value; return 1; end
    for (int index = 0; index < COLUMNS; index++) begin
      if (name == {"early_", ROW_COLUMNS[index]}) begin early_row[index] = value; return 1; end
      if (name == {"late_", ROW_COLUMNS[index]}) begin late_row[index] = value; return 1; end
    end
    return 0;
  endfunction

  // Refuse a file that leaves a value unset, then place the band figures at the edge bands
  function automatic void check();
    int found;
    if (levels < 2 || levels > MAX_LEVELS) $fatal(1, "model parameters: %0d control levels", levels);
    found = 0;
    for (int band = 0; band < BANDS; band++) begin
      ring_band[band] = ring_seen[band] > 0;
      if (ring_seen[band] > 0 && ring_seen[band] != levels)
        $fatal(1, "model parameters: band %0d has %0d of %0d ring levels", band, ring_seen[band], levels);
      for (int level = 0; level < levels && ring_band[band]; level++)
        if (!(ring_hz[band][level] > 0.0)) $fatal(1, "model parameters: ring_b%0d_l%0d missing", band, level);
      if (ring_band[band]) found++;
    end
    if (found == 0) $fatal(1, "model parameters: no ring table");
    for (int level = 1; level < levels; level++)
      if (!(level_v[level] > level_v[level - 1])) $fatal(1, "model parameters: control levels do not rise");

    // edge bands: the lowest and highest band with figures
    edge_band = '{-1, -1};
    for (int band = 0; band < BANDS; band++)
      if (band_seen[band]) begin
        if (edge_band[0] < 0) edge_band[0] = band;
        edge_band[1] = band;
      end
    if (edge_band[0] < 0) $fatal(1, "model parameters: no lead, timeout, pump or trim figures");
    for (int side = 0; side < 2; side++) begin
      lead_stages[side] = band_figure[LEAD][edge_band[side]];
      timeout_stages[side] = band_figure[TIMEOUT][edge_band[side]];
      early_pump_stages[side] = band_figure[EARLY_PUMP][edge_band[side]];
      late_pump_stages[side] = band_figure[LATE_PUMP][edge_band[side]];
      icp_a[side] = band_figure[ICP][edge_band[side]];
      for (int point = 0; point < TRIM_POINTS; point++) trim_a[side][point] = band_trim[edge_band[side]][point];
      if (!(lead_stages[side] > 0.0) || !(timeout_stages[side] > 0.0) || !(icp_a[side] > 0.0))
        $fatal(1, "model parameters: lead, timeout or icp missing");
      if (!(late_pump_stages[side] < timeout_stages[side] + 2.0) || !(early_pump_stages[side] > -2.0))
        $fatal(1, "model parameters: early or late charge time out of reach");
    end
    if (!(c_int_f > 0.0) || !(vdd > 0.0) || !(v_low > 0.0) || !(bias_start_s >= 0.0))
      $fatal(1, "model parameters: c_int, vdd, v_low or bias_start missing");

    // injection rows: whole, rising in reference time and between the early and late rows
    if (rows < 0 || rows > MAX_ROWS) $fatal(1, "model parameters: %0d injection rows", rows);
    if (row_seen != COLUMNS * rows) $fatal(1, "model parameters: %0d row values for %0d rows", row_seen, rows);
    if ((rows > 0) != (table_seen > 0) || (rows > 0 && table_seen != 2 * COLUMNS + 5))
      $fatal(1, "model parameters: the early and late rows and the window's edges come with the injection rows");
    for (int row = 1; row < rows; row++)
      if (!(row_reference[row] > row_reference[row - 1]))
        $fatal(1, "model parameters: injection rows do not rise in reference time");
    if (rows > 0 && !(early_row[0] <= row_reference[0] && late_row[0] >= row_reference[rows - 1]))
      $fatal(1, "model parameters: the early and late bounds do not enclose the injection rows");
    table_lag_s = 0.0;
    for (int row = 0; row < rows; row++)
      if (late_row[0] - row_ring[row] + 50e-12 > table_lag_s) table_lag_s = late_row[0] - row_ring[row] + 50e-12;
    if (rows > 0 && late_row[0] - late_row[1] + 50e-12 > table_lag_s) table_lag_s = late_row[0] - late_row[1] + 50e-12;
  endfunction

  // Linear blend between the figures at the two edge bands, held beyond them
  function automatic real by_band(real at_low, real at_high, int band);
    if (edge_band[1] == edge_band[0] || band <= edge_band[0]) return at_low;
    if (band >= edge_band[1]) return at_high;
    return at_low + (at_high - at_low) * real'(band - edge_band[0]) / real'(edge_band[1] - edge_band[0]);
  endfunction

  // Ring frequency, log-linear in the control voltage between table levels
  function automatic real ring_frequency(int band, real vctrl);
    int  segment;
    real share;
    if (!ring_band[band]) $fatal(1, "model parameters: no ring table at band %0d", band);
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

  // Window edges of a frame whose reference came at reference s after the ring's own fb rise
  // Columns as ROW_COLUMNS, linear between rows and held beyond the first and last; a
  // reference before the early bound takes the early row and none before the late bound the
  // late row.
  function automatic void injection_row(real reference, bit late, output real at[COLUMNS]);
    int  row;
    real share;
    if (late || reference > late_row[0]) begin
      at = late_row;
      return;
    end
    if (reference < early_row[0]) begin
      at = early_row;
      return;
    end
    row = 0;
    while (row < rows - 2 && reference > row_reference[row + 1]) row++;
    share = rows < 2 ? 0.0 : (reference - row_reference[row]) / (row_reference[row + 1] - row_reference[row]);
    if (share < 0.0) share = 0.0;
    if (share > 1.0) share = 1.0;
    at[0] = reference;
    at[1] = blend(row_ring, row, share);
    at[2] = blend(row_ref_g, row, share);
    at[3] = blend(row_inj, row, share);
    at[4] = blend(row_close, row, share);
  endfunction

  function automatic real blend(real column[MAX_ROWS], int row, real share);
    if (rows < 2) return column[row];
    return column[row] + (column[row + 1] - column[row]) * share;
  endfunction

endpackage
