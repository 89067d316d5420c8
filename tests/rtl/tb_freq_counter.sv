`timescale 1ps/1ps
// Frequency counter testbench

module tb_freq_counter;

  localparam int REF_PERIOD = 11760;

  logic        ref_clk = 1'b0;
  logic        div32 = 1'b0;
  logic        rst_n = 1'b0;
  logic        ref_rst_n;
  logic        div32_rst_n;
  logic [3:0]  log2_window = 4'd7;
  logic        monitor = 1'b1;
  logic        restart = 1'b0;
  logic [12:0] count;
  logic        count_valid;
  logic        count_monitor;
  logic        opened;

  real div_period = 4.0 * REF_PERIOD;
  bit  div_running = 1'b1;
  int  failures = 0;
  int  checks = 0;

  freq_counter dut (
    .ref_clk     (ref_clk),
    .ref_rst_n   (ref_rst_n),
    .div32       (div32),
    .div32_rst_n (div32_rst_n),
    .log2_window   (log2_window),
    .monitor       (monitor),
    .restart       (restart),
    .count         (count),
    .count_valid   (count_valid),
    .count_monitor (count_monitor),
    .opened        (opened)
  );

  reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(ref_rst_n));
  reset_sync div32_reset (.clk(div32), .rst_n(rst_n), .rst_sync_n(div32_rst_n));

  // Clocks
  always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

  always begin
    if (div_running) begin
      #(div_period / 2.0) div32 = 1'b1;
      #(div_period / 2.0) div32 = 1'b0;
    end else begin
      #(REF_PERIOD) div32 = 1'b0;
    end
  end

  // count_valid must be one cycle wide
  always @(posedge ref_clk) begin
    if (count_valid) begin
      @(posedge ref_clk);
      #1;
      if (count_valid) begin
        $display("  FAIL count_valid held for two cycles at %0t", $time);
        failures++;
      end
    end
  end

  task automatic next_count(output int value, output longint cycles_waited);
    longint start_time = $time;
    do begin
      @(posedge ref_clk);
      #1;
    end while (!count_valid);
    value = count;
    cycles_waited = ($time - start_time) / REF_PERIOD;
  endtask

  task automatic expect_counts(string name, int windows, int low, int high, real mean_low,
                               real mean_high);
    int     value;
    longint waited;
    real    sum = 0.0;
    int     bad = 0;
    real    mean;

    // Discard the window in flight
    next_count(value, waited);

    for (int window = 0; window < windows; window++) begin
      next_count(value, waited);
      sum += value;
      if (value < low || value > high) begin
        $display("  window %0d: count %0d outside %0d..%0d", window, value, low, high);
        bad++;
      end
    end
    mean = sum / windows;
    checks++;
    if (bad == 0 && mean >= mean_low && mean <= mean_high) begin
      $display("  pass %s: %0d windows, mean count %0.3f", name, windows, mean);
    end else begin
      $display("  FAIL %s: %0d bad windows, mean count %0.3f (want %0.2f..%0.2f)", name, bad,
               mean, mean_low, mean_high);
      failures++;
    end
  endtask

  initial begin
    int     value;
    longint waited;
    longint spacing;
    longint restart_time;

    $display("tb_freq_counter: ref period %0d ps", REF_PERIOD);
    #(REF_PERIOD * 3.3);
    rst_n = 1'b1;

    // Exact ratio
    $display("div32 at ref/4, window 128");
    expect_counts("ref/4, 2^7", 6, 32, 32, 32.0, 32.0);

    // Back-to-back windows
    next_count(value, waited);
    next_count(value, spacing);
    checks++;
    if (spacing == 128 + 24) begin
      $display("  pass windows repeat every %0d ref cycles", spacing);
    end else begin
      $display("  FAIL windows repeat every %0d ref cycles", spacing);
      failures++;
    end

    $display("div32 at ref/4, window 4096");
    log2_window = 4'd12;
    expect_counts("ref/4, 2^12", 2, 1024, 1024, 1024.0, 1024.0);

    // Two percent fast
    $display("div32 2%% fast");
    div_period = 4.0 * REF_PERIOD / 1.02;
    log2_window = 4'd7;
    expect_counts("2% fast, 2^7", 40, 32, 33, 32.39, 32.89);
    log2_window = 4'd11;
    expect_counts("2% fast, 2^11", 4, 521, 523, 521.0, 523.0);

    // Half a percent slow
    $display("div32 0.5%% slow");
    div_period = 4.0 * REF_PERIOD / 0.995;
    expect_counts("0.5% slow, 2^11", 4, 508, 510, 508.0, 510.0);

    // Far from lock
    $display("div32 at ref/6.7 and ref/2");
    div_period = 6.7 * REF_PERIOD;
    log2_window = 4'd7;
    expect_counts("ref/6.7, 2^7", 6, 19, 20, 19.0, 20.0);
    div_period = 2.0 * REF_PERIOD;
    expect_counts("ref/2, 2^7", 3, 63, 65, 63.0, 65.0);

    // Window clamp
    $display("log2_window 3 counts as 7");
    div_period = 4.0 * REF_PERIOD;
    log2_window = 4'd3;
    expect_counts("clamped to 2^7", 3, 32, 32, 32.0, 32.0);
    log2_window = 4'd7;

    // Ring stopped
    $display("div32 stopped");
    div_running = 1'b0;
    next_count(value, waited);
    next_count(value, waited);
    checks++;
    if (value == 0 && waited <= 128 + 256 + 4) begin
      $display("  pass stopped div32 gives count 0 after %0d ref cycles", waited);
    end else begin
      $display("  FAIL stopped div32 gives count %0d after %0d ref cycles", value, waited);
      failures++;
    end

    $display("div32 restarted");
    div_running = 1'b1;
    next_count(value, waited);
    expect_counts("restart, 2^7", 4, 32, 32, 32.0, 32.0);

    // Short windows whatever the programmed length
    $display("monitor low with log2_window 11");
    log2_window = 4'd11;
    monitor = 1'b0;
    next_count(value, waited);
    expect_counts("short windows, 2^7", 3, 32, 32, 32.0, 32.0);
    checks++;
    if (!count_monitor) begin
      $display("  pass count_monitor low on short windows");
    end else begin
      $display("  FAIL count_monitor high on a short window");
      failures++;
    end

    // Kind taken at the opening
    $display("monitor raised in the middle of a short window");
    @(posedge opened);
    #(REF_PERIOD * 10);
    monitor = 1'b1;
    next_count(value, waited);
    checks++;
    if (value == 32 && !count_monitor) begin
      $display("  pass window in flight stays short: count %0d", value);
    end else begin
      $display("  FAIL window in flight: count %0d, count_monitor %b", value, count_monitor);
      failures++;
    end
    next_count(value, waited);
    checks++;
    if (value == 512 && count_monitor && waited == 2048 + 24) begin
      $display("  pass next window is a monitor window: count %0d after %0d cycles", value, waited);
    end else begin
      $display("  FAIL next window: count %0d, count_monitor %b after %0d cycles", value,
               count_monitor, waited);
      failures++;
    end

    // Restart drops the window in flight
    $display("restart in the middle of a monitor window");
    @(posedge opened);
    #(REF_PERIOD * 300);
    monitor = 1'b0;
    @(negedge ref_clk);
    restart = 1'b1;
    @(negedge ref_clk);
    restart = 1'b0;
    restart_time = $time;
    @(posedge opened);
    waited = ($time - restart_time + REF_PERIOD / 2) / REF_PERIOD;
    next_count(value, spacing);
    checks++;
    if (waited == 24 && value == 32 && !count_monitor && spacing > 128 && spacing < 128 + 24) begin
      $display("  pass reopened %0d cycles after restart; count %0d after %0d more", waited, value,
               spacing);
    end else begin
      $display("  FAIL reopened %0d cycles after restart; count %0d (monitor %b) after %0d more",
               waited, value, count_monitor, spacing);
      failures++;
    end
    monitor = 1'b1;
    log2_window = 4'd7;

    // Phase sweep
    $display("div32 phase sweep at ref/4");
    for (int phase = 0; phase < 8; phase++) begin
      rst_n = 1'b0;
      div_running = 1'b0;
      #(REF_PERIOD * 2 + phase * REF_PERIOD / 2 + 137);
      div_running = 1'b1;
      #(REF_PERIOD * 2);
      rst_n = 1'b1;
      expect_counts($sformatf("phase %0d", phase), 3, 31, 33, 31.0, 33.0);
    end

    $display("tb_freq_counter: %0d checks, %0d failed", checks, failures);
    if (failures != 0)
      $fatal(1, "tb_freq_counter FAILED");
    $display("tb_freq_counter PASSED");
    $finish;
  end

  // Watchdog
  initial begin
    #(longint'(REF_PERIOD) * 200000);
    $fatal(1, "tb_freq_counter timed out");
  end

endmodule
