// Model and logic testbench

module tb_model;
  import model_params::*;

  // Step codes read in STATUS.state
  localparam logic [2:0] STEP_SEARCH  = 3'd2;
  localparam logic [2:0] STEP_ACQUIRE = 3'd3;
  localparam logic [2:0] STEP_TRIM    = 3'd4;
  localparam logic [2:0] STEP_FAILED  = 3'd7;

  localparam logic [2:0] ADDR_CONTROL = 3'd0;
  localparam logic [2:0] ADDR_MANUAL  = 3'd1;
  localparam logic [2:0] ADDR_WINDOW  = 3'd2;
  localparam logic [2:0] ADDR_STATUS  = 3'd5;
  localparam logic [2:0] ADDR_COUNT   = 3'd7;
  localparam int STATUS_LOR        = 9;
  localparam int STATUS_RATE_ERROR = 10;
  localparam int STATUS_CAL_FAIL   = 11;

  localparam real COLD_LIMIT_NS = 20000.0;
  localparam real V_HIGH = 1.2;

  // Bench state
  string case_name;
  int    phases;
  string params_path;
  real   fref;
  real   reg_period;
  int    checks;
  int    failures;

  // Reference generator controls
  real   ref_period;
  real   ref_shift;
  real   resume_delay;
  int    ref_stop;
  bit    ref_stopped;
  bit    resume_request;
  real   last_ref_rise;
  longint ref_edges;

  // Design under test and its ports
  logic        rst_n;
  logic        ref_in;
  logic        reg_clk;
  logic        reg_en;
  logic        reg_we;
  logic [2:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic [15:0] reg_rdata;
  real         rate_scale;
  real         free_rate;
  logic        clk_out;
  logic        lock;
  logic        lol;
  logic [2:0]  step;
  logic [2:0]  band;
  logic [4:0]  trim;
  logic        inj_en;
  logic        pump_on;
  logic        lor;
  logic        rate_error;
  logic        cal_fail;
  real         vctrl;
  logic        preset;
  real         preset_v;

  mdll_model dut (.*);

  // Open-loop blocks for the phase step
  logic       step_ref;
  logic [2:0] step_band;
  logic [4:0] step_trim;
  logic       step_preset;
  real        step_preset_v;
  logic       step_out;
  logic       step_ref_g;
  logic       step_fb_g;
  /* verilator lint_off PINCONNECTEMPTY */
  macro_model open_loop (
    .ref_in     (step_ref),
    .bias_en    (case_name == "step"),
    .band       (step_band),
    .trim       (step_trim),
    .inj_en     (case_name == "step"),
    .pump_on    (case_name == "step"),
    .clamp      (1'b0),
    .rate_scale (1.0),
    .free_rate  (0.0),
    .preset     (step_preset),
    .preset_v   (step_preset_v),
    .clk_out    (step_out),
    .div8       (),
    .div32      (),
    .bb         (),
    .early      (),
    .late_first (),
    .ref_g      (step_ref_g),
    .fb_g       (step_fb_g),
    .vctrl      ()
  );
  /* verilator lint_on PINCONNECTEMPTY */

  // Register clock
  initial begin
    reg_clk = 1'b0;
    forever #(reg_period / 2.0) reg_clk = ~reg_clk;
  end

  // Reference, with stops and returns
  // A stop high holds the level from the next rising edge, a stop low from
  // the next falling edge. A return drops the level and rises resume_delay later.
  real next_rise;
  bit  started;
  initial begin
    ref_in = 1'b0;
    wait (started);
    forever begin
      #(next_rise - $realtime);
      ref_in = 1'b1;
      last_ref_rise = $realtime;
      ref_edges++;
      if (ref_stop == 1) begin
        hold_reference();
      end else begin
        #(ref_period / 2.0);
        ref_in = 1'b0;
        if (ref_stop == 2) hold_reference();
        else begin
          next_rise = last_ref_rise + ref_period + ref_shift;
          ref_shift = 0.0;
        end
      end
    end
  end

  task automatic hold_reference();
    ref_stop = 0;
    ref_stopped = 1'b1;
    wait (resume_request);
    resume_request = 1'b0;
    ref_stopped = 1'b0;
    ref_in = 1'b0;
    next_rise = $realtime + resume_delay;
  endtask

  // Output period record
  real last_out;
  real out_period;
  bit  watch_periods;
  real locked_period;
  real allowed_short;
  int  long_periods;
  int  short_periods;
  real worst_period_error;
  always @(posedge clk_out) begin
    out_period = $realtime - last_out;
    last_out = $realtime;
    if (watch_periods) begin
      if (out_period > 1.1 * locked_period || out_period < 0.9 * locked_period) long_periods++;
      if (out_period < locked_period - allowed_short - 0.001) short_periods++;
      if ((out_period > 1.1 * locked_period || out_period < locked_period - allowed_short - 0.001)
          && long_periods + short_periods <= 8)
        $display("note %s period %.4f ns against %.4f ns at %.4f us, step %0d, early %0d, late_first %0d",
                 case_name, out_period, locked_period, $realtime / 1e3, step, dut.early, dut.late_first);
      if (magnitude(out_period / locked_period - 1.0) > worst_period_error)
        worst_period_error = magnitude(out_period / locked_period - 1.0);
    end
  end

  // Frame trace on request
  bit trace;
  always @(posedge ref_in)
    if (trace)
      $display("trace %.3f us vctrl %.4f step %0d band %0d trim %0d early %0d late_first %0d bb %0d lock %0d period %.4f",
               $realtime / 1e3, vctrl, step, band, trim, dut.early, dut.late_first, dut.bb, lock, out_period);

  // Window trace on request, one line a window with the detector's enable
  always @(posedge dut.fb_g)
    if (trace)
      $display("window %.4f us vctrl %.4f early %0d late_first %0d pump_on %0d slow %0d far %0d phase %.4f",
               $realtime / 1e3, vctrl, dut.early, dut.late_first, pump_on, dut.logic_core.acquisition.slow,
               dut.logic_core.acquisition.ref_rise_sample, ($realtime - last_ref_rise) / ref_period);

  // Time of the first lock after reset
  real lock_time;
  always @(posedge lock) if (lock_time < 0.0) lock_time = $realtime;

  // Time of the latest loss-of-reference flag
  real lor_time;
  always @(posedge lor) lor_time = $realtime;

  // Steps seen
  bit search_seen;
  bit lol_seen;
  int acquire_frames;
  always @(posedge ref_in) if (step == STEP_SEARCH) search_seen <= 1'b1;
  always @(posedge ref_in) if (step == STEP_ACQUIRE) acquire_frames++;
  always @(posedge lol) lol_seen = 1'b1;

  // Reference phase against the ring's own edge at the first window of acquisition, in periods
  real start_phase;
  bit  start_pending;
  always @(posedge dut.macro.own) begin
    if (start_pending && step == STEP_ACQUIRE) begin
      start_phase = (last_ref_rise - $realtime) / ref_period;
      if (start_phase < -0.5) start_phase += 1.0;
      start_pending = 1'b0;
    end
  end

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Record one check
  function automatic void check(string name, bit ok, string detail);
    checks++;
    if (!ok) failures++;
    $display("check %s %s %s %s", case_name, name, ok ? "pass" : "fail", detail);
  endfunction

  // Register access
  task automatic reg_write(input logic [2:0] address, input logic [15:0] data);
    @(negedge reg_clk);
    reg_en = 1'b1;
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    @(negedge reg_clk);
    reg_en = 1'b0;
    reg_we = 1'b0;
  endtask

  task automatic reg_read(input logic [2:0] address, output logic [15:0] data);
    @(negedge reg_clk);
    reg_en = 1'b1;
    reg_we = 1'b0;
    reg_addr = address;
    @(negedge reg_clk);
    reg_en = 1'b0;
    data = reg_rdata;
  endtask

  // Wait for reference or output cycles
  task automatic ref_cycles(input int count);
    repeat (count) @(posedge ref_in);
  endtask

  task automatic out_cycles(input int count);
    repeat (count) @(posedge clk_out);
  endtask

  // Wait for lock, counting reference cycles, and return the wait in ns
  task automatic wait_lock(input real limit_ns, output real waited);
    real start;
    start = $realtime;
    while (!lock && $realtime - start < limit_ns) @(posedge ref_in);
    waited = lock ? $realtime - start : -1.0;
  endtask

  // Reset and cold start at the given reference
  task automatic cold_start(input real rate, output real waited);
    ref_period = 1e9 / rate;
    rst_n = 1'b0;
    ref_cycles(4);
    rst_n = 1'b1;
    lock_time = -1.0;
    wait_lock(COLD_LIMIT_NS + 4000.0, waited);
  endtask

  // Band the search should keep, and its relative speed at v_low
  function automatic string band_detail(int kept, real rate);
    return $sformatf("band %0d at v_low %.1f MHz against %.1f MHz", kept,
                     rate_scale * ring_frequency(kept, v_low) / 1e6, 8.0 * rate / 1e6);
  endfunction

  // Cases
  task automatic run_cold(input real rate);
    real waited;
    logic [15:0] status;
    cold_start(rate, waited);
    check("lock", waited >= 0.0 && waited <= COLD_LIMIT_NS,
          $sformatf("lock %.3f us after reset at %.1f MHz", waited / 1e3, rate / 1e6));
    if (waited >= 0.0) $display("figure lock_time_us %.4f", waited / 1e3);
    check("band_search", search_seen == 1'b1, "the sequencer passed through the band search step");
    check("band_slow", ring_frequency(int'(band), v_low) < 8.0 * rate,
          band_detail(int'(band), rate));
    ref_cycles(400);
    reg_read(ADDR_STATUS, status);
    check("no_cal_fail", status[STATUS_CAL_FAIL] == 1'b0, $sformatf("STATUS 0x%04h", status));
    check("no_loss_of_lock", !lol_seen && lock, "lock held 400 cycles after lock");
  endtask

  // Cold starts over the ring's starting phase, in one run
  // Each start powers the macro down and brings the select counter, div4,
  // the frame flags and vctrl back to their power-up state, so that every
  // start is the same as a fresh run of the cold case with its ring shift.
  // The shifts step through one frame of the ring at band 4 and 0 V, the rate
  // at which it starts, so the starts cover every phase of the frame. They
  // also add whole frames by the start's number modulo 4, which moves div32
  // against the search's windows, so that a count near a band switch reads
  // both ways. A start that does not lock, or fails a check, gives a lock
  // time over the limit.
  task automatic run_cold_sweep(input real rate, input int phases);
    real         frame_ns;
    real         waited;
    real         slow_pct;
    logic [15:0] status;
    bit          failed;
    frame_ns = 8.0e9 / (rate_scale * ring_frequency(4, 0.0));
    ref_period = 1e9 / rate;
    for (int phase = 0; phase < phases; phase++) begin
      power_down();
      start_shift_s = frame_ns * 1e-9 * (real'(phase) / real'(phases) + real'(phase % 4));
      search_seen = 1'b0;
      lol_seen = 1'b0;
      acquire_frames = 0;
      start_phase = 1.0;
      start_pending = 1'b1;
      lock_time = -1.0;
      rst_n = 1'b1;
      wait_lock(COLD_LIMIT_NS + 4000.0, waited);
      failed = waited < 0.0 || waited > COLD_LIMIT_NS;
      check($sformatf("lock_%0d", phase), !failed,
            $sformatf("lock %.3f us after reset at %.2f MHz, ring %.3f ns later", waited / 1e3, rate / 1e6,
                      start_shift_s * 1e9));
      slow_pct = 100.0 * (1.0 - rate_scale * ring_frequency(int'(band), v_low) / (8.0 * rate));
      check($sformatf("band_search_%0d", phase), search_seen == 1'b1, "the sequencer passed through the band search step");
      check($sformatf("band_slow_%0d", phase), slow_pct > 0.0, band_detail(int'(band), rate));
      failed |= !search_seen || !(slow_pct > 0.0);
      if (waited >= 0.0) begin
        ref_cycles(400);
        reg_read(ADDR_STATUS, status);
        check($sformatf("no_cal_fail_%0d", phase), status[STATUS_CAL_FAIL] == 1'b0, $sformatf("STATUS 0x%04h", status));
        check($sformatf("no_loss_of_lock_%0d", phase), !lol_seen && lock, "lock held 400 cycles after lock");
        failed |= status[STATUS_CAL_FAIL] || lol_seen || !lock;
      end
      $display("figure start_shift_ns %.4f", start_shift_s * 1e9);
      $display("figure start_phase %.4f", start_phase);
      $display("figure start_band %0d", band);
      $display("figure start_slow_pct %.3f", slow_pct);
      $display("figure acquire_frames %0d", acquire_frames);
      $display("figure lock_time_us %.4f", failed ? (waited > COLD_LIMIT_NS ? waited : COLD_LIMIT_NS + 4000.0) / 1e3
                                                   : waited / 1e3);
    end
  endtask

  // Power the macro down and bring its state back to power-up
  task automatic power_down();
    rst_n = 1'b0;
    preset_v = 0.0;
    ref_cycles(4);
    preset = 1'b1;
    dut.macro.select.state = 3'd0;
    dut.macro.select.count8 = 1'b0;
    dut.macro.select.div8 = 1'b0;
    dut.macro.divider.state = 2'd0;
    dut.macro.divider.div32 = 1'b0;
    dut.macro.ring.early = 1'b0;
    dut.macro.ring.late_first = 1'b0;
    ref_cycles(1);
    preset = 1'b0;
  endtask

  task automatic run_calibration_fail(input real rate, input real scale, input string label);
    real waited;
    logic [15:0] status;
    rate_scale = scale;
    ref_period = 1e9 / rate;
    rst_n = 1'b0;
    ref_cycles(4);
    rst_n = 1'b1;
    ref_cycles(1600);
    reg_read(ADDR_STATUS, status);
    check("cal_fail", status[STATUS_CAL_FAIL] == 1'b1, $sformatf("%s, STATUS 0x%04h after 1600 cycles", label, status));
    check("pump_held", pump_on == 1'b0, $sformatf("pump_on %0d", pump_on));
    check("no_lock", lock_time < 0.0, "lock never asserted");
    waited = 0.0;
  endtask

  // vctrl drift from a time after a stop to now
  real held_v;
  task automatic mark_hold();
    held_v = vctrl;
  endtask

  task automatic run_gap_in_trim();
    real waited;
    real gap_start;
    logic [15:0] status;
    ref_period = 1e9 / fref;
    rst_n = 1'b0;
    ref_cycles(4);
    rst_n = 1'b1;
    lock_time = -1.0;
    while (step != STEP_TRIM && ref_edges < 4000) @(posedge ref_in);
    check("trim_reached", step == STEP_TRIM, "the sequencer reached the trim step");
    ref_cycles(100);
    ref_stop = 2;
    wait (ref_stopped);
    gap_start = $realtime;
    #(4.0 * ref_period);
    mark_hold();
    out_cycles(int'(2000.0 / ref_period * 8.0) - 32);
    check("hold_in_gap", magnitude(vctrl - held_v) < 0.005,
          $sformatf("vctrl moved %.2f mV from 4 periods after the last edge to the end of the 2 us gap",
                    (vctrl - held_v) * 1e3));
    reg_read(ADDR_STATUS, status);
    check("lor_in_gap", status[STATUS_LOR] == 1'b1, $sformatf("STATUS 0x%04h", status));
    resume_delay = ref_period;
    resume_request = 1'b1;
    wait_lock(COLD_LIMIT_NS, waited);
    check("relock", waited >= 0.0, $sformatf("lock %.3f us after the return", waited / 1e3));
  endtask

  task automatic run_never_returns();
    real waited;
    logic [15:0] status;
    cold_start(fref, waited);
    check("lock", waited >= 0.0, "locked before the stop");
    ref_cycles(64);
    locked_period = out_period;
    allowed_short = by_band(lead_stages[0], lead_stages[1], int'(band)) * locked_period / 10.0;
    watch_periods = 1'b1;
    ref_stop = 2;
    wait (ref_stopped);
    #(4.0 * ref_period);
    mark_hold();
    out_cycles(8 * 1000);
    watch_periods = 1'b0;
    reg_read(ADDR_STATUS, status);
    check("lor", status[STATUS_LOR] == 1'b1, $sformatf("STATUS 0x%04h", status));
    check("hold", magnitude(vctrl - held_v) < 0.005,
          $sformatf("vctrl moved %.2f mV over 1000 frames without reference", (vctrl - held_v) * 1e3));
    check("periods", long_periods == 0 && short_periods == 0,
          $sformatf("%0d periods off by over 10%%, %0d short by more than the lead, worst %.1f %%",
                    long_periods, short_periods, 100.0 * worst_period_error));
  endtask

  task automatic run_return_slower();
    real waited;
    logic [15:0] status;
    cold_start(95e6, waited);
    check("lock_95", waited >= 0.0, "locked at 95 MHz");
    ref_cycles(64);
    ref_stop = 2;
    wait (ref_stopped);
    out_cycles(8 * 100);
    ref_period = 1e9 / 75e6;
    resume_delay = ref_period;
    resume_request = 1'b1;
    wait_lock(COLD_LIMIT_NS, waited);
    check("relock_75", waited >= 0.0, $sformatf("lock %.3f us after the return at 75 MHz", waited / 1e3));
    reg_read(ADDR_STATUS, status);
    check("no_cal_fail", status[STATUS_CAL_FAIL] == 1'b0, $sformatf("STATUS 0x%04h", status));
  endtask

  // The sampler's threshold is put a residual away from the equilibrium
  // error of code 16 at the searched band, once the search has ended.
  task automatic run_residual(input real residual);
    real waited;
    real zero;
    int  held;
    ref_period = 1e9 / fref;
    rst_n = 1'b0;
    ref_cycles(4);
    rst_n = 1'b1;
    lock_time = -1.0;
    while (step != STEP_TRIM && ref_edges < 4000) @(posedge ref_in);
    zero = trim_current(int'(band), 16) / (by_band(icp_a[0], icp_a[1], int'(band)) * fref);
    sampler_offset_s = zero + residual;
    wait_lock(COLD_LIMIT_NS, waited);
    check("lock", waited >= 0.0, $sformatf("lock with the sampler %.1f ps from code 16's error", residual * 1e12));
    held = 0;
    while (lock && !lol_seen && held < 1000) begin
      @(posedge ref_in);
      held++;
    end
    check("held", held == 1000, $sformatf("lock held %0d of 1000 cycles, trim %0d", held, trim));
  endtask

  task automatic run_return_phases();
    real waited;
    real base;
    int  relocked;
    cold_start(fref, waited);
    check("lock", waited >= 0.0, "locked before the first stop");
    ref_cycles(64);
    locked_period = out_period;
    allowed_short = by_band(lead_stages[0], lead_stages[1], int'(band)) * locked_period / 10.0;
    relocked = 0;
    for (int phase = 0; phase < 16; phase++) begin
      watch_periods = 1'b1;
      ref_stop = 2;
      wait (ref_stopped);
      base = last_ref_rise;
      out_cycles(8 * 8);
      // return on the old reference grid plus a sixteenth of a period a step
      resume_delay = ref_period * (real'(phase) / 16.0)
                     + ref_period * $ceil(($realtime - base) / ref_period) - ($realtime - base) + ref_period;
      resume_request = 1'b1;
      wait_lock(COLD_LIMIT_NS, waited);
      if (waited >= 0.0) relocked++;
      $display("note %s phase %0d/16 relock %.3f us", case_name, phase, waited / 1e3);
      ref_cycles(32);
      watch_periods = 1'b0;
    end
    check("relock", relocked == 16, $sformatf("%0d of 16 returns locked again", relocked));
    check("periods", long_periods == 0 && short_periods == 0,
          $sformatf("%0d periods off by over 10%%, %0d short by more than the lead, worst %.1f %%",
                    long_periods, short_periods, 100.0 * worst_period_error));
  endtask

  // COUNT read every reg_clk cycle with the ring a half count off
  task automatic run_count_reads();
    real periods[7] = '{9.7, 13.1, 17.3, 21.9, 26.3, 31.7, 37.1};
    logic [15:0] value;
    logic [15:0] reads[$];
    int torn;
    int changes;
    int stable[int];
    ref_period = 1e9 / fref;
    free_rate = 8.0 * fref * (1.0 - 1.0 / 64.0);
    rst_n = 1'b0;
    ref_cycles(4);
    rst_n = 1'b1;
    reg_write(ADDR_WINDOW, 16'd7);
    ref_cycles(400);
    foreach (periods[index]) begin
      reg_period = periods[index];
      reads.delete();
      stable.delete();
      repeat (6000) begin
        reg_read(ADDR_COUNT, value);
        reads.push_back(value);
      end
      torn = 0;
      changes = 0;
      for (int read = 1; read < reads.size(); read++)
        if (reads[read] == reads[read - 1]) stable[int'(reads[read])] = 1;
      for (int read = 1; read + 1 < reads.size(); read++) begin
        if (reads[read] != reads[read - 1]) changes++;
        if (!stable.exists(int'(reads[read]))) begin
          torn++;
          $display("note %s torn read 0x%04h between 0x%04h and 0x%04h", case_name,
                   reads[read], reads[read - 1], reads[read + 1]);
        end
      end
      check($sformatf("reads_%.1fns", reg_period), torn == 0 && changes >= 10,
            $sformatf("%0d reads, %0d changes, %0d torn", reads.size(), changes, torn));
    end
  endtask

  // Monitor against a ring off its rate
  // The ring runs free at the wrong rate, and the frame flags are held as in
  // lock (bb alternating, neither early nor late_first) so that only the
  // monitor can see the error and the tracker neither drifts nor drops lock.
  bit  flags_held;
  bit  bb_alternate;
  always @(posedge ref_in) bb_alternate <= ~bb_alternate;
  always @(posedge flags_held) begin
    force dut.bb = bb_alternate;
    force dut.early = 1'b0;
    force dut.late_first = 1'b0;
  end

  int monitor_missed;
  int monitor_false;
  task automatic run_monitor(input real error);
    real waited;
    logic [15:0] status;
    cold_start(fref, waited);
    check("lock", waited >= 0.0, "locked before the rate error");
    reg_write(ADDR_WINDOW, 16'd11);
    reg_write(ADDR_STATUS, 16'hffff);
    flags_held = 1'b1;
    free_rate = 8.0 * fref * (1.0 + error);
    ref_cycles(4 * 2200);
    reg_read(ADDR_STATUS, status);
    check("lock_held", lock == 1'b1 || status[STATUS_RATE_ERROR] == 1'b1,
          $sformatf("lock %0d with rate_error %0d at the end", lock, status[STATUS_RATE_ERROR]));
    if (magnitude(error) > 0.01) begin
      check("flagged", status[STATUS_RATE_ERROR] == 1'b1,
            $sformatf("rate error %.1f %%, STATUS 0x%04h", 100.0 * error, status));
      if (!status[STATUS_RATE_ERROR]) monitor_missed++;
    end else begin
      check("quiet", status[STATUS_RATE_ERROR] == 1'b0,
            $sformatf("rate error %.1f %%, STATUS 0x%04h", 100.0 * error, status));
      if (status[STATUS_RATE_ERROR]) monitor_false++;
    end
  endtask

  // Flag latency after the last reference edge, at the detector's output
  task automatic run_lor_latency(input real rate, input int level);
    real waited;
    real latency;
    real stop_edge;
    cold_start(rate, waited);
    check("lock", waited >= 0.0, "locked before the stop");
    ref_cycles(64);
    check("armed_quiet", lor == 1'b0, "no flag while the reference runs");
    ref_stop = level;
    wait (ref_stopped);
    stop_edge = last_ref_rise;
    while (!lor && $realtime - stop_edge < 20.0 * ref_period) out_cycles(1);
    latency = lor ? (lor_time - stop_edge) / ref_period : 20.0;
    $display("figure lor_periods %.3f", latency);
    check("latency", latency <= 4.0, $sformatf("flag %.2f reference periods after the last edge, stopped %s",
                                              latency, level == 1 ? "high" : "low"));
  endtask

  // Phase step from a preset on the open-loop blocks
  task automatic run_step();
    int  settle;
    int  frames;
    real step_size;
    real reference_time;
    real own_time;
    settle = 64;
    frames = 40;
    step_size = 100e-3;
    if (!$value$plusargs("band=%d", step_band)) $fatal(1, "step: +band missing");
    if (!$value$plusargs("trim=%d", step_trim)) $fatal(1, "step: +trim missing");
    if (!$value$plusargs("vctrl=%f", step_preset_v)) $fatal(1, "step: +vctrl missing");
    void'($value$plusargs("settle=%d", settle));
    void'($value$plusargs("frames=%d", frames));
    if ($value$plusargs("step_ps=%f", step_size)) step_size = step_size * 1e-3;
    step_preset = 1'b0;
    #(bias_start_s * 1e9 + 1.0);
    step_preset = 1'b1;
    for (int frame = -settle; frame < frames; frame++) begin
      if (frame == 0) ref_shift = step_size;
      fork
        begin @(posedge step_ref_g); reference_time = $realtime; end
        begin @(posedge step_fb_g); own_time = $realtime; end
      join
      if (frame >= -4) $display("frame %0d %.4f", frame, (own_time - reference_time) * 1e3);
    end
  endtask

  // Settling run from a preset band, trim code and control voltage
  // The writes are those of the transistor loop run: band_manual, trim_manual unless +manual=0
  // (the trim search then starts from +trim), the short trim counts, then a restart. The run
  // ends once lock has held for hold frames.
  task automatic run_preset();
    int  preset_band;
    int  preset_trim;
    int  limit;
    int  hold;
    int  frames;
    int  manual;
    real waited;
    limit = 400;
    hold = 32;
    if (!$value$plusargs("band=%d", preset_band)) $fatal(1, "preset: +band missing");
    if (!$value$plusargs("trim=%d", preset_trim)) $fatal(1, "preset: +trim missing");
    if (!$value$plusargs("vctrl=%f", preset_v)) $fatal(1, "preset: +vctrl missing");
    void'($value$plusargs("frames=%d", limit));
    void'($value$plusargs("hold=%d", hold));
    if (!$value$plusargs("manual=%d", manual)) manual = 1;
    rst_n = 1'b0;
    ref_cycles(2);
    rst_n = 1'b1;
    preset = 1'b1;

    // Let reg_clk release its own reset first, or the first write is lost.
    repeat (3) @(negedge reg_clk);
    reg_write(ADDR_MANUAL, 16'(preset_trim) | (16'(preset_band) << 8));
    reg_write(ADDR_CONTROL, manual != 0 ? 16'h007f : 16'h005f);
    lock_time = -1.0;

    // wait for lock by frames, then hold it
    frames = 0;
    while (!lock && frames < limit) begin
      @(posedge ref_in);
      frames++;
    end
    waited = lock ? lock_time : -1.0;
    check("lock", lock == 1'b1, $sformatf("lock %s after %0d frames", lock ? "asserted" : "not asserted", frames));
    if (!lock) return;
    $display("figure lock_frame %0d", frames);
    $display("figure lock_us %.4f", waited / 1e3);
    ref_cycles(hold);
    check("held", lock == 1'b1 && !lol_seen, $sformatf("lock %0d, lol seen %0d, %0d frames after lock", lock, lol_seen, hold));
    $display("figure final_trim %0d", trim);
    $display("figure final_band %0d", band);
    $display("figure final_vctrl %.6f", vctrl);
    $display("figure end_frame %0d", frames + hold);
  endtask

  assign step_ref = ref_in;

  initial begin
    rst_n = 1'b0;
    preset = 1'b0;
    preset_v = 0.0;
    {reg_en, reg_we, reg_addr, reg_wdata} = '0;
    rate_scale = 1.0;
    free_rate = 0.0;
    ref_shift = 0.0;
    ref_stop = 0;
    ref_stopped = 1'b0;
    resume_request = 1'b0;
    ref_edges = 0;
    watch_periods = 1'b0;
    lock_time = -1.0;
    search_seen = 1'b0;
    lol_seen = 1'b0;
    checks = 0;
    failures = 0;
    monitor_missed = 0;
    monitor_false = 0;
    long_periods = 0;
    short_periods = 0;
    worst_period_error = 0.0;
    last_out = 0.0;
    out_period = 0.0;
    fref = 85e6;
    reg_period = 20.0;
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "+params=FILE missing");
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "+case=NAME missing");
    void'($value$plusargs("fref=%f", fref));
    next_rise = 10.0;
    if ($value$plusargs("ring_shift=%f", start_shift_s)) start_shift_s = start_shift_s * 1e-9;
    trace = $test$plusargs("trace");
    if (!$value$plusargs("phases=%d", phases)) phases = 48;
    load(params_path);
    ref_period = 1e9 / fref;
    started = 1'b1;
    $display("case %s at %.2f MHz, ring start %.3f ns later than the bias alone", case_name, fref / 1e6,
             start_shift_s * 1e9);

    case (case_name)
      "cold": run_cold(fref);
      "cold_sweep": run_cold_sweep(fref, phases);
      "too_fast": run_calibration_fail(75e6, 1.1 * 600e6 / ring_frequency(0, v_low), "every band too fast");
      "too_slow": run_calibration_fail(95e6, 0.9 * 760e6 / ring_frequency(7, V_HIGH), "every band too slow");
      "gap_in_trim": run_gap_in_trim();
      "never_returns": run_never_returns();
      "return_slower": run_return_slower();
      "residual_plus": run_residual(3e-12);
      "residual_minus": run_residual(-3e-12);
      "return_phases": run_return_phases();
      "count_reads": run_count_reads();
      "monitor_up_2": run_monitor(0.02);
      "monitor_down_2": run_monitor(-0.02);
      "monitor_up_half": run_monitor(0.005);
      "monitor_down_half": run_monitor(-0.005);
      "lor_high_75": run_lor_latency(75e6, 1);
      "lor_low_75": run_lor_latency(75e6, 2);
      "lor_high_95": run_lor_latency(95e6, 1);
      "lor_low_95": run_lor_latency(95e6, 2);
      "step": run_step();
      "preset": run_preset();
      default: $fatal(1, "unknown case %s", case_name);
    endcase

    if (case_name.substr(0, 7) == "monitor_")
      $display("figure monitor_missed %0d\nfigure monitor_false %0d", monitor_missed, monitor_false);
    $display("done %s checks %0d failures %0d", case_name, checks, failures);
    $finish;
  end

endmodule
