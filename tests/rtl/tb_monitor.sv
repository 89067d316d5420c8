`timescale 1ps/1ps
// Rate monitor testbench

module tb_monitor;

  localparam int REF_PERIOD = 11760;

  logic        ref_clk = 1'b0;
  logic        div32 = 1'b0;
  logic        rst_n = 1'b0;
  logic        ref_rst_n;
  logic        div32_rst_n;
  logic        load = 1'b0;
  logic        clear = 1'b0;
  logic        monitor_on = 1'b1;
  logic [3:0]  control_log2 = 4'd11;
  logic [12:0] limit_low = 13'd506;
  logic [12:0] limit_high = 13'd518;
  logic        lock = 1'b0;
  logic [3:0]  window_log2;
  logic        active;
  logic        rate_fault;
  logic        rate_error;
  logic [12:0] count;
  logic        count_valid;
  logic        count_monitor;
  logic        opened;

  real rate = 1.0;
  int  failures = 0;
  int  checks = 0;

  freq_counter counter (
    .ref_clk       (ref_clk),
    .ref_rst_n     (ref_rst_n),
    .div32         (div32),
    .div32_rst_n   (div32_rst_n),
    .log2_window   (window_log2),
    .monitor       (active),
    .restart       (1'b0),
    .count         (count),
    .count_valid   (count_valid),
    .count_monitor (count_monitor),
    .opened        (opened)
  );

  monitor dut (
    .clk                 (ref_clk),
    .rst_n               (ref_rst_n),
    .load                (load),
    .clear               (clear),
    .control_monitor_on  (monitor_on),
    .control_window_log2 (control_log2),
    .control_limit_low   (limit_low),
    .control_limit_high  (limit_high),
    .lock                (lock),
    .count               (count),
    .count_valid         (count_valid),
    .count_monitor       (count_monitor),
    .window_log2         (window_log2),
    .active              (active),
    .rate_fault          (rate_fault),
    .rate_error          (rate_error)
  );

  reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(ref_rst_n));
  reset_sync div32_reset (.clk(div32), .rst_n(rst_n), .rst_sync_n(div32_rst_n));

  // Clocks
  always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

  initial begin
    #(REF_PERIOD / 3);
    forever begin
      #(4.0 * REF_PERIOD / rate / 2.0) div32 = 1'b1;
      #(4.0 * REF_PERIOD / rate / 2.0) div32 = 1'b0;
    end
  end

  `include "check.svh"

  task automatic cycles(int number);
    repeat (number) @(posedge ref_clk);
    #1;
  endtask

  // Take new settings as a sequencer start does
  task automatic start(logic on, logic [3:0] log2, int low, int high);
    @(negedge ref_clk);
    monitor_on = on;
    control_log2 = log2;
    limit_low = 13'(low);
    limit_high = 13'(high);
    load = 1'b1;
    clear = 1'b1;
    @(negedge ref_clk);
    load = 1'b0;
    clear = 1'b0;
  endtask

  // Judge monitor windows; returns how many were flagged and their counts
  task automatic judge(int windows, output int flagged, output int low, output int high);
    int seen = 0;
    flagged = 0;
    low = 8191;
    high = 0;
    while (seen < windows) begin
      @(posedge ref_clk);
      #1;
      if (count_valid && count_monitor) begin
        seen++;
        flagged += rate_fault;
        if (count < low) low = count;
        if (count > high) high = count;
      end
    end
  endtask

  // Lock, let the first monitor window open, and shift the div32 phase
  task automatic lock_at(real new_rate, int shift);
    @(negedge ref_clk);
    lock = 1'b0;
    rate = new_rate;
    cycles(3 + shift);
    @(negedge ref_clk);
    lock = 1'b1;
  endtask

  initial begin
    int flagged;
    int low;
    int high;
    int windows;

    $display("tb_monitor: counter and monitor, 2048-cycle window, limits 506 and 518");
    #(REF_PERIOD * 10.3);
    rst_n = 1'b1;
    cycles(4);
    start(1'b1, 4'd11, 506, 518);
    cycles(2);
    check($sformatf("window log2 %0d, not active before lock", window_log2),
          window_log2 == 4'd11 && !active);

    // Rates around the target
    $display("rate errors of 2%% and 0.5%% either way, div32 phase swept");
    for (int sign = 0; sign < 4; sign++) begin
      real error_pct;
      int  total;
      int  hits;
      int  lowest;
      int  highest;
      total = 0;
      hits = 0;
      lowest = 8191;
      highest = 0;
      error_pct = (sign == 0) ? 2.0 : (sign == 1) ? -2.0 : (sign == 2) ? 0.5 : -0.5;
      for (int shift = 0; shift < 4; shift++) begin
        lock_at(1.0 + error_pct / 100.0, shift * 7);
        judge(2, flagged, low, high);
        $display("  shift %0d: counts %0d..%0d, %0d flagged", shift * 7, low, high, flagged);
        total += 2;
        hits += flagged;
        if (low < lowest) lowest = low;
        if (high > highest) highest = high;
      end
      if (sign < 2)
        check($sformatf("%0.1f%%: %0d of %0d windows flagged, counts %0d..%0d", error_pct, hits,
                        total, lowest, highest), hits == total);
      else
        check($sformatf("%0.1f%%: %0d of %0d windows flagged, counts %0d..%0d", error_pct, hits,
                        total, lowest, highest), hits == 0);
    end
    check("rate_error held from the 2% windows", rate_error);

    // Hold and clear
    $display("rate_error holds until a clear");
    rate = 1.0;
    judge(1, flagged, low, high);
    check($sformatf("count %0d in range, rate_error still set", low), rate_error && flagged == 0);
    start(1'b1, 4'd11, 506, 518);
    cycles(1);
    check("cleared at the next start", !rate_error);

    // First window after lock only
    $display("lock in the middle of a short window, 10%% fast");
    lock = 1'b0;
    rate = 1.1;
    cycles(400);
    @(posedge opened);
    cycles(30);
    @(negedge ref_clk);
    lock = 1'b1;
    @(posedge ref_clk);
    while (!count_valid) begin
      @(posedge ref_clk);
      #1;
    end
    check($sformatf("window in flight (count %0d) is not judged", count),
          !count_monitor && !rate_error);
    judge(1, flagged, low, high);
    cycles(1);
    check($sformatf("next window judged: count %0d flagged", low), flagged == 1 && rate_error);

    // Monitor off
    $display("monitor_on low");
    start(1'b0, 4'd11, 506, 518);
    lock_at(1.1, 0);
    windows = 0;
    repeat (3000) begin
      @(posedge ref_clk);
      #1;
      if (count_valid)
        windows += count_monitor ? 100 : 1;
    end
    check($sformatf("only short windows (%0d), no flag", windows),
          windows > 0 && windows < 100 && !rate_error && !active);

    // Other windows
    $display("window 2^12 with limits 1012 and 1036, 2%% slow and 0.5%% fast");
    start(1'b1, 4'd12, 1012, 1036);
    lock_at(0.98, 0);
    judge(2, flagged, low, high);
    check($sformatf("2%% slow: %0d of 2 flagged, counts %0d..%0d", flagged, low, high),
          flagged == 2);
    lock_at(1.005, 0);
    judge(2, flagged, low, high);
    check($sformatf("0.5%% fast: %0d of 2 flagged, counts %0d..%0d", flagged, low, high),
          flagged == 0);

    $display("window log2 15 counts as 12, 3 as 7");
    start(1'b1, 4'd15, 1012, 1036);
    lock_at(1.0, 0);
    judge(1, flagged, low, high);
    check($sformatf("log2 15: count %0d", low), low == 1024 && flagged == 0);
    start(1'b1, 4'd3, 31, 33);
    lock_at(1.0, 0);
    judge(1, flagged, low, high);
    check($sformatf("log2 3: count %0d", low), low == 32 && flagged == 0);

    $display("tb_monitor: %0d checks, %0d failed", checks, failures);
    if (failures != 0)
      $fatal(1, "tb_monitor FAILED");
    $display("tb_monitor PASSED");
    $finish;
  end

  // Watchdog
  initial begin
    #(longint'(REF_PERIOD) * 200000);
    $fatal(1, "tb_monitor timed out");
  end

endmodule
