// bromdll logic top

module mdll_logic #(
  parameter logic [3:0] LOG2_WINDOW = 4'd7
) (
  input  logic        rst_n,
  input  logic        ref_clk,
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
  output logic        count_valid
);

  localparam logic [12:0] EXPECTED = 13'd1 << (LOG2_WINDOW - 4'd2);

  logic       ref_rst_n;
  logic       div32_rst_n;
  logic       reg_rst_n;
  logic       bb_frame;
  logic       early_frame;
  logic       late_first_frame;
  logic       enable;
  logic       restart;
  logic       control_trim_manual;
  logic       control_trim_step;
  logic [2:0] control_band;
  logic [4:0] control_trim;
  logic       trim_run;
  logic       trim_manual;
  logic       short_mode;
  logic [4:0] manual_trim;
  logic [1:0] reversals;
  logic       cal_fail;
  logic       end_code;
  logic       drift;

  // The monitor and the loss-of-reference detector will read these settings.
  // verilator lint_off UNUSEDSIGNAL
  logic        monitor_on;
  logic        lor_on;
  logic        band_manual;
  logic [3:0]  window_log2;
  logic [12:0] limit_low;
  logic [12:0] limit_high;
  // verilator lint_on UNUSEDSIGNAL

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
    .lor         (1'b0),
    .rate_error  (1'b0),
    .cal_fail    (cal_fail),
    .enable      (enable),
    .restart     (restart),
    .monitor_on  (monitor_on),
    .lor_on      (lor_on),
    .band_manual (band_manual),
    .trim_manual (control_trim_manual),
    .trim_step   (control_trim_step),
    .manual_band (control_band),
    .manual_trim (control_trim),
    .window_log2 (window_log2),
    .limit_low   (limit_low),
    .limit_high  (limit_high)
  );

  // Start-up steps
  sequencer start_up (
    .clk                 (ref_clk),
    .rst_n               (ref_rst_n),
    .enable              (enable),
    .restart             (restart),
    .control_trim_manual (control_trim_manual),
    .control_trim_step   (control_trim_step),
    .control_band        (control_band),
    .control_trim        (control_trim),
    .search_done         (search_done),
    .early               (early_frame),
    .late_first          (late_first_frame),
    .step                (step),
    .cal_fail            (cal_fail),
    .bias_en             (bias_en),
    .clamp               (clamp),
    .inj_en              (inj_en),
    .pump_on             (pump_on),
    .trim_run            (trim_run),
    .trim_manual         (trim_manual),
    .short_mode          (short_mode),
    .band                (band),
    .manual_trim         (manual_trim)
  );

  // Offset trim
  trim_search trim_loop (
    .clk         (ref_clk),
    .rst_n       (ref_rst_n),
    .start       (trim_run),
    .short_mode  (short_mode),
    .manual      (trim_manual),
    .manual_code (manual_trim),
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
  freq_counter counter (
    .ref_clk     (ref_clk),
    .ref_rst_n   (ref_rst_n),
    .div32       (div32),
    .div32_rst_n (div32_rst_n),
    .log2_window (LOG2_WINDOW),
    .count       (count),
    .count_valid (count_valid)
  );

  // Lock flags
  lock_detect lock_flags (
    .clk         (ref_clk),
    .rst_n       (ref_rst_n),
    .expected    (EXPECTED),
    .count       (count),
    .count_valid (count_valid),
    .search_done (search_done),
    .reversals   (reversals),
    .end_code    (end_code),
    .drift       (drift),
    .late_first  (late_first_frame),
    .lock        (lock),
    .lol         (lol)
  );

endmodule
