// bromdll logic top

module mdll_logic #(
  parameter int unsigned SETTLE_START = 96,
  parameter logic [3:0]  LOG2_WINDOW  = 4'd7
) (
  input  logic        rst_n,
  input  logic        ref_clk,
  input  logic        div32,
  input  logic        bb,
  // verilator lint_off UNUSEDSIGNAL
  // early is read by the acquisition step of the full sequencer.
  input  logic        early,
  // verilator lint_on UNUSEDSIGNAL
  input  logic        late_first,
  input  logic [2:0]  band_preset,
  input  logic        trim_fast,
  output logic [2:0]  band,
  output logic [4:0]  trim,
  output logic        inj_en,
  output logic        pump_on,
  output logic        clamp,
  output logic        bias_en,
  output logic        lock,
  output logic        lol,
  output logic        search_done,
  output logic [12:0] count,
  output logic        count_valid
);

  localparam logic [12:0] EXPECTED = 13'd1 << (LOG2_WINDOW - 4'd2);

  logic       ref_rst_n;
  logic       div32_rst_n;
  logic       bb_sync;
  logic       late_first_sync;
  logic       trim_start;
  logic [1:0] reversals;
  logic       end_code;
  logic       drift;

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

  // Synchronise the frame flags
  sync_bit bb_synchroniser (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .d     (bb),
    .q     (bb_sync)
  );

  sync_bit late_first_synchroniser (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .d     (late_first),
    .q     (late_first_sync)
  );

  // Start-up steps
  sequencer #(
    .SETTLE_START (SETTLE_START)
  ) start_up (
    .clk        (ref_clk),
    .rst_n      (ref_rst_n),
    .trim_fast  (trim_fast),
    .bias_en    (bias_en),
    .clamp      (clamp),
    .inj_en     (inj_en),
    .pump_on    (pump_on),
    .trim_start (trim_start)
  );

  assign band = band_preset;

  // Offset trim
  trim_search trim_loop (
    .clk         (ref_clk),
    .rst_n       (ref_rst_n),
    .start       (trim_start),
    .trim_fast   (trim_fast),
    .bb          (bb_sync),
    .late_first  (late_first_sync),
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
    .late_first  (late_first_sync),
    .lock        (lock),
    .lol         (lol)
  );

endmodule
