// bromdll logic top

module mdll_logic #(
  parameter logic [3:0] LOG2_WINDOW = 4'd7
) (
  input  logic        rst_n,
  input  logic        ref_clk,
  input  logic        div8,
  input  logic        div32,
  input  logic        bb,
  input  logic        early,
  input  logic        late_first,
  input  logic        reg_clk,
  input  logic        reg_en,
  input  logic        reg_we,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic [2:0]  band,
  output logic [4:0]  trim,
  output logic        inj_en,
  output logic        pump_on,
  output logic        clamp,
  output logic        bias_en,
  output logic        lock,
  output logic        lol,
  output logic        search_done,
  output logic [2:0]  step,
  output logic [12:0] count,
  output logic        count_valid,
  output logic        lor,
  output logic        rate_error,
  output logic        cal_fail
);

  localparam logic [12:0] EXPECTED = 13'd1 << (LOG2_WINDOW - 4'd2);
  localparam logic [2:0]  ACQUIRE  = 3'd3;

  logic        ref_rst_n;
  logic        div32_rst_n;
  logic        reg_rst_n;
  logic        bb_frame;
  logic        early_frame;
  logic        late_first_frame;
  logic        enable;
  logic        restart;
  logic        control_monitor_on;
  logic        control_lor_on;
  logic        control_band_manual;
  logic        control_trim_manual;
  logic        control_trim_step;
  logic [2:0]  control_band;
  logic [4:0]  control_trim;
  logic [3:0]  control_window_log2;
  logic [12:0] control_limit_low;
  logic [12:0] control_limit_high;
  logic        sequence_inj_en;
  logic        sequence_pump_on;
  logic        trim_run;
  logic        trim_hold;
  logic        trim_manual;
  logic        short_mode;
  logic [4:0]  manual_trim;
  logic [4:0]  idle_trim;
  logic        tracking;
  logic        load;
  logic        counter_restart;
  logic        lor_arm;
  logic        lor_ref;
  logic [1:0]  reversals;
  logic        end_code;
  logic        drift;
  logic        locked;
  logic [3:0]  window_log2;
  logic        monitor_active;
  logic        rate_fault;
  logic        count_monitor;
  logic        count_opened;
  logic        pump_hold;
  logic        late_hold;
  logic        pull_boost;
  logic        pull_boost_up;

  // Release reset per domain
  reset_sync ref_reset (
    .clk        (ref_clk),
    .rst_n      (rst_n),
    .rst_sync_n (ref_rst_n)
  );

  reset_sync div32_reset (
    .clk        (div32),
    .rst_n      (rst_n),
    .rst_sync_n (div32_rst_n)
  );

  reset_sync reg_reset (
    .clk        (reg_clk),
    .rst_n      (rst_n),
    .rst_sync_n (reg_rst_n)
  );

  // Sample the frame flags together
  frame_flags flags (
    .clk              (ref_clk),
    .rst_n            (ref_rst_n),
    .bb               (bb),
    .early            (early),
    .late_first       (late_first),
    .bb_frame         (bb_frame),
    .early_frame      (early_frame),
    .late_first_frame (late_first_frame)
  );

  // Registers
  regs registers (
    .reg_clk     (reg_clk),
    .reg_rst_n   (reg_rst_n),
    .reg_en      (reg_en),
    .reg_we      (reg_we),
    .reg_addr    (reg_addr),
    .reg_wdata   (reg_wdata),
    .reg_rdata   (reg_rdata),
    .ref_clk     (ref_clk),
    .ref_rst_n   (ref_rst_n),
    .step        (step),
    .band        (band),
    .trim        (trim),
    .count       (count),
    .lock        (lock),
    .lol         (lol),
    .lor         (lor),
    .rate_error  (rate_error),
    .cal_fail    (cal_fail),
    .enable      (enable),
    .restart     (restart),
    .monitor_on  (control_monitor_on),
    .lor_on      (control_lor_on),
    .band_manual (control_band_manual),
    .trim_manual (control_trim_manual),
    .trim_step   (control_trim_step),
    .manual_band (control_band),
    .manual_trim (control_trim),
    .window_log2 (control_window_log2),
    .limit_low   (control_limit_low),
    .limit_high  (control_limit_high)
  );

  // Start-up steps
  sequencer start_up (
    .clk                 (ref_clk),
    .rst_n               (ref_rst_n),
    .enable              (enable),
    .restart             (restart),
    .control_band_manual (control_band_manual),
    .control_trim_manual (control_trim_manual),
    .control_trim_step   (control_trim_step),
    .control_lor_on      (control_lor_on),
    .control_band        (control_band),
    .control_trim        (control_trim),
    .search_done         (search_done),
    .early               (early_frame),
    .late_first          (late_first_frame),
    .trim                (trim),
    .lock                (locked),
    .lor                 (lor_ref),
    .count               (count),
    .count_valid         (count_valid),
    .count_monitor       (count_monitor),
    .count_opened        (count_opened),
    .step                (step),
    .cal_fail            (cal_fail),
    .bias_en             (bias_en),
    .clamp               (clamp),
    .inj_en              (sequence_inj_en),
    .pump_on             (sequence_pump_on),
    .trim_run            (trim_run),
    .trim_hold           (trim_hold),
    .trim_manual         (trim_manual),
    .short_mode          (short_mode),
    .band                (band),
    .manual_trim         (manual_trim),
    .idle_trim           (idle_trim),
    .tracking            (tracking),
    .load                (load),
    .counter_restart     (counter_restart),
    .lor_arm             (lor_arm)
  );

  // Hold the pump after wrong-way frames while the loop pulls in
  pull_in acquisition (
    .div8       (div8),
    .rst_n      (rst_n),
    .active     (step == ACQUIRE && sequence_pump_on),
    .ref_clk    (ref_clk),
    .early      (early),
    .late_first (late_first),
    .hold       (pump_hold),
    .boost      (pull_boost),
    .boost_up   (pull_boost_up)
  );

  // Offset trim
  // In acquisition the pull-in's boost replaces the idle code with an end code.
  // The boost comes from the div8 domain, so a code torn by the crossing can
  // stand for one reference cycle, while the trim only assists the pump.
  trim_search trim_loop (
    .clk         (ref_clk),
    .rst_n       (ref_rst_n),
    .start       (trim_run),
    .hold        (trim_hold),
    .short_mode  (short_mode),
    .manual      (trim_manual),
    .manual_code (manual_trim),
    .idle_code   (pull_boost && !trim_manual ? (pull_boost_up ? 5'd0 : 5'd31) : idle_trim),
    .bb          (bb_frame),
    .early       (early_frame),
    .late_first  (late_first_frame),
    .trim        (trim),
    .search_done (search_done),
    .reversals   (reversals),
    .end_code    (end_code),
    .drift       (drift)
  );

  // Rate count
  freq_counter #(
    .SHORT_LOG2 (LOG2_WINDOW)
  ) counter (
    .ref_clk       (ref_clk),
    .ref_rst_n     (ref_rst_n),
    .div32         (div32),
    .div32_rst_n   (div32_rst_n),
    .log2_window   (window_log2),
    .monitor       (monitor_active),
    .restart       (counter_restart),
    .count         (count),
    .count_valid   (count_valid),
    .count_monitor (count_monitor),
    .opened        (count_opened)
  );

  // Rate monitor
  monitor rate_monitor (
    .clk                 (ref_clk),
    .rst_n               (ref_rst_n),
    .load                (load),
    .clear               (!search_done),
    .control_monitor_on  (control_monitor_on),
    .control_window_log2 (control_window_log2),
    .control_limit_low   (control_limit_low),
    .control_limit_high  (control_limit_high),
    .lock                (locked),
    .count               (count),
    .count_valid         (count_valid),
    .count_monitor       (count_monitor),
    .window_log2         (window_log2),
    .active              (monitor_active),
    .rate_fault          (rate_fault),
    .rate_error          (rate_error)
  );

  // Lock flags
  lock_detect lock_flags (
    .clk           (ref_clk),
    .rst_n         (ref_rst_n),
    .expected      (EXPECTED),
    .count         (count),
    .count_valid   (count_valid),
    .count_monitor (count_monitor),
    .search_done   (search_done),
    .tracking      (tracking),
    .reversals     (reversals),
    .end_code      (end_code),
    .drift         (drift),
    .late_first    (late_first_frame),
    .rate_fault    (rate_fault),
    .lock          (locked),
    .lol           (lol)
  );

  // Loss of reference, div8 domain with its own reset release
  lor_detect reference_watch (
    .rst_n      (rst_n),
    .ref_clk    (ref_clk),
    .ref_rst_n  (ref_rst_n),
    .div8       (div8),
    .arm        (lor_arm),
    .late_first (late_first),
    .flag       (lor),
    .flag_ref   (lor_ref),
    .late_hold  (late_hold)
  );

  // Hold the pump and stop injection from the div8 domain
  // The ref domain stands still without its reference, so the flag acts on
  // the outputs directly, and lock falls with it. The acquisition hold takes
  // two frames to clear after the step, so the step gates it as well.
  assign inj_en  = sequence_inj_en && !lor;
  assign pump_on = sequence_pump_on && !(pump_hold && step == ACQUIRE) && !late_hold && !lor;
  assign lock    = locked && !lor;

endmodule
