`timescale 1ps/1ps
// Logic top testbench

module tb_mdll_logic;

  localparam int REF_PERIOD = 11760;
  localparam int REG_PERIOD = 20000;

  localparam logic [2:0] CONTROL = 3'd0;
  localparam logic [2:0] MANUAL  = 3'd1;
  localparam logic [2:0] STATUS  = 3'd5;
  localparam logic [2:0] CODES   = 3'd6;
  localparam logic [2:0] COUNT   = 3'd7;

  // CONTROL words: enable, monitor_on and lor_on, then the options
  localparam logic [15:0] RUN       = 16'h000D;
  localparam logic [15:0] RESTART   = 16'h0002;
  localparam logic [15:0] PRESET    = 16'h0070;
  localparam logic [15:0] MANUAL_BAND = 16'h0010;

  localparam logic [2:0] STEP_OFF     = 3'd0;
  localparam logic [2:0] STEP_BIAS    = 3'd1;
  localparam logic [2:0] STEP_SEARCH  = 3'd2;
  localparam logic [2:0] STEP_ACQUIRE = 3'd3;
  localparam logic [2:0] STEP_TRIM    = 3'd4;
  localparam logic [2:0] STEP_TRACK   = 3'd5;

  logic        rst_n = 1'b0;
  logic        ref_clk = 1'b0;
  logic        div8 = 1'b0;
  logic        div32 = 1'b0;
  logic        bb = 1'b0;
  logic        early = 1'b0;
  logic        late_first = 1'b0;
  logic        reg_clk = 1'b0;
  logic        reg_en = 1'b0;
  logic        reg_we = 1'b0;
  logic [2:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic [2:0]  band;
  logic [4:0]  trim;
  logic        inj_en;
  logic        pump_on;
  logic        clamp;
  logic        bias_en;
  logic        lock;
  logic        lol;
  logic        search_done;
  logic [2:0]  step;
  logic [12:0] count;
  logic        count_valid;
  logic        lor;
  logic        rate_error;
  logic        cal_fail;

  // Loop model
  // The error in LSB settles towards zero_code - trim by beta a frame, and the
  // sampler reads bb = 1 when it is negative.
  real    beta = 0.35;
  real    zero_code = 16.5;
  real    error = 0.0;
  real    ratio = 1.0;
  // Ring rate at v_low against the target for each band, used while clamped
  // Band 4 is the fastest at or under 30 counts (29.4), band 5 reads 31.7.
  real    band_rate[8] = '{0.70, 0.76, 0.82, 0.88, 0.92, 0.99, 1.05, 1.11};
  int     early_frames = 0;
  int     early_cycle = 1;
  bit     force_late = 1'b0;
  longint frame = 0;
  longint reset_frame = 0;
  longint first_count_frame = -1;
  bit     bias_dropped = 1'b0;

  int failures = 0;
  int checks = 0;

  mdll_logic dut (
    .rst_n       (rst_n),
    .ref_clk     (ref_clk),
    .div8        (div8),
    .div32       (div32),
    .bb          (bb),
    .early       (early),
    .late_first  (late_first),
    .reg_clk     (reg_clk),
    .reg_en      (reg_en),
    .reg_we      (reg_we),
    .reg_addr    (reg_addr),
    .reg_wdata   (reg_wdata),
    .reg_rdata   (reg_rdata),
    .band        (band),
    .trim        (trim),
    .inj_en      (inj_en),
    .pump_on     (pump_on),
    .clamp       (clamp),
    .bias_en     (bias_en),
    .lock        (lock),
    .lol         (lol),
    .search_done (search_done),
    .step        (step),
    .count       (count),
    .count_valid (count_valid),
    .lor         (lor),
    .rate_error  (rate_error),
    .cal_fail    (cal_fail)
  );

  // Clocks
  always #(REF_PERIOD / 2) ref_clk = ~ref_clk;
  always #(REG_PERIOD / 2) reg_clk = ~reg_clk;

  // div32 runs at the band's v_low rate while clamped
  function automatic real div_period();
    if (clamp === 1'b1 && !$isunknown(band))
      return 4.0 * REF_PERIOD / band_rate[band];
    return 4.0 * REF_PERIOD / ratio;
  endfunction

  initial begin
    #(REF_PERIOD / 3);
    forever begin
      #(div_period() / 2.0) div32 = 1'b1;
      #(div_period() / 2.0) div32 = 1'b0;
    end
  end

  // div8 falls a third of a frame after the reference edge, as in lock
  initial begin
    #(REF_PERIOD * 84 / 100);
    forever begin
      div8 = 1'b0;
      #(REF_PERIOD / 2) div8 = 1'b1;
      #(REF_PERIOD / 2);
    end
  end

  // Count reference edges
  always @(posedge ref_clk)
    frame++;

  // Update the loop once a frame
  // The flags change 1 ns after the reference edge, inside the 3 ns in which
  // the ring and the sampler settle them.
  always @(posedge ref_clk) begin
    bit is_early;
    #1000;
    error += beta * (zero_code - real'(trim) - error);
    is_early = (frame % early_cycle) < early_frames;
    early = is_early;
    bb = is_early ? 1'b1 : error < 0.0;
    late_first = force_late;
  end

  // Note the first count after reset
  always @(posedge ref_clk) begin
    #2;
    if (count_valid && first_count_frame < 0)
      first_count_frame = frame - reset_frame;
  end

  `include "check.svh"

  task automatic frames(int number);
    repeat (number) @(posedge ref_clk);
    #1;
  endtask

  `include "register_access.svh"

  function automatic bit outputs_known();
    return (^{band, trim, inj_en, pump_on, clamp, bias_en, lock, lol, search_done, step, count,
              count_valid, lor, rate_error, cal_fail, reg_rdata}) !== 1'bx;
  endfunction

  // Conditions to wait for
  typedef enum int {
    BIAS_ON,
    INJECTION_ON,
    TRIM_LOADED,
    TRACKING,
    LOCKED,
    LOST
  } condition_t;

  function automatic bit seen(condition_t condition);
    case (condition)
      BIAS_ON:      return bias_en;
      INJECTION_ON: return inj_en;
      TRIM_LOADED:  return trim != 5'd16;
      TRACKING:     return search_done;
      LOCKED:       return lock;
      LOST:         return lol;
      default:      return 1'b0;
    endcase
  endfunction

  // Wait for a condition, at most limit frames
  task automatic wait_frames(condition_t condition, int limit, output longint taken);
    longint start = frame;
    while (!seen(condition) && frame - start < limit)
      frames(1);
    taken = frame - start;
    if (!seen(condition)) begin
      $display("  FAIL %s not seen in %0d frames", condition.name(), limit);
      failures++;
    end
  endtask

  task automatic loop_at(real zero, real loop_beta, real loop_ratio);
    zero_code = zero;
    beta = loop_beta;
    ratio = loop_ratio;
    error = zero_code - 16.0;
    force_late = 1'b0;
    early_frames = 0;
  endtask

  task automatic reset_logic();
    rst_n = 1'b0;
    frames(3);
    $display("  in reset: band %0d trim %0d inj_en %b pump_on %b clamp %b bias_en %b step %0d",
             band, trim, inj_en, pump_on, clamp, bias_en, step);
    $display("            lock %b lol %b search_done %b count %0d count_valid %b rdata %h",
             lock, lol, search_done, count, count_valid, reg_rdata);
    check("outputs known and at reset values in reset",
          outputs_known() && trim == 5'd16 && !clamp && !inj_en && !pump_on && !bias_en &&
          !lock && !lol && !search_done && !count_valid && step == STEP_OFF &&
          !lor && !rate_error && !cal_fail && reg_rdata == 16'h0000);
    #(REF_PERIOD / 4);
    rst_n = 1'b1;
    reset_frame = frame;
    first_count_frame = -1;
  endtask

  // Hold lock and watch for any loss
  task automatic hold_lock(int number, output bit lost, output int low_code,
                           output int high_code);
    lost = 1'b0;
    low_code = trim;
    high_code = trim;
    repeat (number) begin
      frames(1);
      lost |= lol || !lock;
      if (trim < low_code) low_code = trim;
      if (trim > high_code) high_code = trim;
    end
  endtask

  // The loop run's sequence: preset band and trim, short counts, restart
  task automatic preset_run(int preset_band, int preset_trim, real zero, real loop_beta);
    longint write_frame;
    longint restart_frame;
    longint taken;
    longint mark;
    int     low_code;
    int     high_code;
    bit     lost;
    logic [15:0] data;

    loop_at(zero, loop_beta, 1.0);
    reset_logic();

    // Write once reg_clk has released its own reset
    repeat (3) @(posedge reg_clk);
    reg_write(MANUAL, 16'(preset_band << 8 | preset_trim));
    reg_write(CONTROL, RUN | PRESET | RESTART);
    write_frame = frame - reset_frame;

    // Restart seen
    mark = frame;
    while (dut.start_up.frames != 0 || step != STEP_BIAS || frame == mark)
      frames(1);
    while (!(step == STEP_BIAS && dut.start_up.frames == 0))
      frames(1);
    restart_frame = frame;
    $display("  CONTROL written in frame %0d after reset; sequencer restarted in frame %0d",
             write_frame, restart_frame - reset_frame);
    check($sformatf("band %0d from MANUAL, bias_en high through the restart", band),
          band == 3'(preset_band) && bias_en && !bias_dropped && !inj_en);

    wait_frames(INJECTION_ON, 40, taken);
    check($sformatf("injection and pump on %0d frames after the restart (frame %0d)", taken,
                    frame - reset_frame),
          taken == 16 && pump_on && trim == 5'd16 && step == STEP_ACQUIRE);

    wait_frames(TRIM_LOADED, 60, taken);
    check($sformatf("trim loads the preset %0d %0d frames after injection (frame %0d)", trim,
                    taken, frame - reset_frame),
          taken == 41 && trim == 5'(preset_trim) && step == STEP_TRIM);

    wait_frames(TRACKING, 20, taken);
    check($sformatf("tracker starts %0d frames after the load (frame %0d)", taken,
                    frame - reset_frame),
          taken == 12 && trim == 5'(preset_trim));
    frames(1);
    check("step reads TRACK", step == STEP_TRACK);

    for (int index = 1; index <= 3; index++) begin
      logic [4:0] code = trim;
      mark = frame;
      while (trim == code && frame - mark < 40)
        frames(1);
      $display("  tracker step %0d to code %0d in frame %0d, %0d frames after the last, reversals %0d",
               index, trim, frame - reset_frame, frame - mark, dut.reversals);
    end

    wait_frames(LOCKED, 200, taken);
    check($sformatf("lock in frame %0d with count %0d; first count_valid in frame %0d",
                    frame - reset_frame, count, first_count_frame),
          lock && !lol && count == 13'd32 && first_count_frame > 0 && first_count_frame <= 162);

    hold_lock(600, lost, low_code, high_code);
    check($sformatf("lock held 600 frames on codes %0d..%0d, no lol", low_code, high_code),
          !lost && low_code == int'($floor(zero)) && high_code == low_code + 1);
    reg_read(STATUS, data);
    check($sformatf("STATUS reads 0x%04h: step TRACK and lock", data), data == 16'h0015);
    reg_read(CODES, data);
    check($sformatf("CODES reads 0x%04h", data), data == {5'd0, band, 3'd0, trim} ||
          data == {5'd0, band, 3'd0, trim ^ 5'd1} || data == {5'd0, band, 3'd0, trim + 5'd1} ||
          data == {5'd0, band, 3'd0, trim - 5'd1});
    reg_read(COUNT, data);
    check($sformatf("COUNT reads %0d", data), data == 16'd32);
  endtask

  always @(negedge bias_en) begin
    if (rst_n)
      bias_dropped = 1'b1;
  end

  initial begin
    longint taken;
    longint mark;
    bit     lost;
    int     low_code;
    int     high_code;
    logic [15:0] data;

    $display("tb_mdll_logic: logic top with its registers on a first-order loop model");

    // Default controls
    $display("reset values, trim search, beta 0.2, zero at 5.5");
    loop_at(5.5, 0.2, 1.0);
    reset_logic();
    wait_frames(BIAS_ON, 8, taken);
    check($sformatf("bias_en %0d frames after reset release", taken), taken == 3);
    frames(16);
    check($sformatf("band search with vctrl clamped 16 frames after bias_en, band %0d", band),
          step == STEP_SEARCH && clamp && !inj_en && !pump_on && band == 3'd4);
    wait_frames(INJECTION_ON, 1000, taken);
    check($sformatf("injection and pump on %0d frames into the search, band %0d", taken, band),
          taken <= 24 + 3 * (128 + 24) && !clamp && pump_on && trim == 5'd16 && band == 3'd4 &&
          step == STEP_ACQUIRE);
    wait_frames(TRACKING, 1000, taken);
    check($sformatf("search done on code %0d %0d frames after injection", trim, taken),
          trim == 5'd5 && taken == 96 + 1 + 335);
    wait_frames(LOCKED, 600, taken);
    check($sformatf("lock %0d frames after the search, count %0d", taken, count),
          lock && !lol && count == 13'd32);
    hold_lock(1500, lost, low_code, high_code);
    check($sformatf("lock held 1500 frames on codes %0d..%0d, no lol", low_code, high_code),
          !lost && low_code == 5 && high_code == 6);

    // Early frames while locked
    $display("early in 2 frames of 3 while locked, with bb set");
    early_frames = 2;
    early_cycle = 3;
    hold_lock(600, lost, low_code, high_code);
    check($sformatf("lock held on codes %0d..%0d", low_code, high_code),
          !lost && low_code == 5 && high_code == 6);
    early_frames = 0;

    // Monitor window while locked
    $display("monitor count while locked");
    mark = frame;
    while (!(count_valid && count > 13'd100) && frame - mark < 2 * (2048 + 24))
      frames(1);
    frames(20);
    reg_read(COUNT, data);
    check($sformatf("monitor count %0d, COUNT reads %0d, no rate_error", count, data),
          count == 13'd512 && data == 16'd512 && !rate_error && lock);
    frames(1);

    // Loss of lock
    $display("one late_first frame while locked");
    force_late = 1'b1;
    frames(1);
    force_late = 1'b0;
    frames(4);
    check("lol set and lock dropped", lol && !lock);
    frames(8);
    reg_read(STATUS, data);
    check($sformatf("STATUS reads 0x%04h with lol", data), data == 16'h0105);
    reg_write(STATUS, 16'h0100);
    reg_read(STATUS, data);
    check($sformatf("STATUS reads 0x%04h after writing 1 to lol", data), data == 16'h0005);
    frames(300);
    check("lol output holds until a restart", lol && !lock);

    // Restart with the same controls
    $display("restart after the loss");
    reg_write(CONTROL, RUN | RESTART);
    frames(6);
    check("lol cleared, step BIAS, bias_en still high",
          !lol && !lock && step == STEP_BIAS && bias_en && !bias_dropped && trim == 5'd16);
    wait_frames(LOCKED, 1200, taken);
    check($sformatf("lock again %0d frames after the restart", taken), lock && !lol);

    // Rate error while locked
    // The monitor judges whole 2048-cycle windows that open after lock.
    $display("ring 10%% fast while locked");
    ratio = 1.1;
    wait_frames(LOST, 2 * (2048 + 24) + 40, taken);
    check($sformatf("lol and rate_error after %0d frames on count %0d", taken, count),
          lol && !lock && rate_error && count > 13'd518);

    // Enable
    $display("enable cleared and set");
    reg_write(CONTROL, 16'h000C);
    frames(6);
    check("bias_en, injection and pump off, step OFF",
          !bias_en && !inj_en && !pump_on && step == STEP_OFF && trim == 5'd16 && !lol);
    bias_dropped = 1'b0;
    frames(20);
    check("still off", !bias_en && step == STEP_OFF);
    ratio = 1.0;
    reg_write(MANUAL, 16'h0210);
    reg_write(CONTROL, RUN | MANUAL_BAND);
    wait_frames(BIAS_ON, 8, taken);
    mark = frame;
    wait_frames(INJECTION_ON, 40, taken);
    check($sformatf("bias_en back, band %0d from MANUAL, injection %0d frames later", band,
                    taken),
          band == 3'd2 && taken == 16);

    // MANUAL is read only at a start
    $display("MANUAL written without a restart");
    reg_write(MANUAL, 16'h0609);
    frames(10);
    check($sformatf("band stays %0d", band), band == 3'd2);

    // Wrong rate from the start
    $display("ring 10%% fast from the start");
    loop_at(12.5, 0.35, 1.1);
    reset_logic();
    frames(300);
    reg_write(CONTROL, RUN | PRESET | RESTART);
    lost = 1'b0;
    repeat (600) begin
      frames(1);
      lost |= lock;
    end
    check($sformatf("no lock on count %0d, no lol", count), !lost && !lol && search_done);

    // The loop run's sequence
    $display("preset band 5, trim 9, short counts, zero at 9.5, beta 0.35");
    preset_run(5, 9, 9.5, 0.35);
    $display("preset band 5, trim 9, short counts, zero at 9.5, beta 0.1");
    preset_run(5, 9, 9.5, 0.1);
    $display("preset band 3, trim 22, short counts, zero at 21.5, beta 0.2");
    preset_run(3, 22, 21.5, 0.2);

    // Acquisition waits for clean frames
    $display("early in every frame for 60 frames after injection, preset band 5, trim 9");
    loop_at(9.5, 0.35, 1.0);
    reset_logic();
    repeat (3) @(posedge reg_clk);
    reg_write(MANUAL, 16'(5 << 8 | 9));
    reg_write(CONTROL, RUN | PRESET | RESTART);
    wait_frames(INJECTION_ON, 60, taken);
    early_frames = 1;
    early_cycle = 1;
    frames(60);
    early_frames = 0;
    mark = frame;
    wait_frames(TRIM_LOADED, 60, taken);
    // two frames through the flag capture, sixteen clean ones, then the step
    check($sformatf("trim step %0d frames after the last early frame", taken),
          taken == 19 && step == STEP_TRIM);

    // An acquisition that never settles
    $display("late_first in every frame from injection on");
    reset_logic();
    repeat (3) @(posedge reg_clk);
    reg_write(MANUAL, 16'(5 << 8 | 9));
    reg_write(CONTROL, RUN | PRESET | RESTART);
    wait_frames(INJECTION_ON, 60, taken);
    force_late = 1'b1;
    frames(398);
    check("still acquiring after 398 frames", step == STEP_ACQUIRE && inj_en && !cal_fail);
    frames(4);
    force_late = 1'b0;
    frames(4);
    reg_read(STATUS, data);
    check($sformatf("cal_fail after 400 frames, pump held, STATUS 0x%04h", data),
          step == 3'd7 && !pump_on && inj_en && data[11] && trim == 5'd16);
    frames(40);
    check("the sequence stays stopped", step == 3'd7 && !pump_on && !search_done);

    $display("tb_mdll_logic: %0d checks, %0d failed", checks, failures);
    if (failures != 0)
      $fatal(1, "tb_mdll_logic FAILED");
    $display("tb_mdll_logic PASSED");
    $finish;
  end

  // Watchdog
  initial begin
    #(longint'(REF_PERIOD) * 100000);
    $fatal(1, "tb_mdll_logic timed out");
  end

endmodule
