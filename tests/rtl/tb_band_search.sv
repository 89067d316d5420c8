`timescale 1ps/1ps
// Band search and step limit testbench

module tb_band_search;

  localparam int REF_PERIOD = 13333;
  localparam int REG_PERIOD = 20000;

  localparam logic [2:0] CONTROL = 3'd0;
  localparam logic [2:0] MANUAL  = 3'd1;
  localparam logic [2:0] STATUS  = 3'd5;

  localparam logic [15:0] RUN         = 16'h000D;
  localparam logic [15:0] RESTART     = 16'h0002;
  localparam logic [15:0] BAND_MANUAL = 16'h0010;
  localparam logic [15:0] PRESET      = 16'h0070;

  localparam logic [2:0] STEP_BIAS    = 3'd1;
  localparam logic [2:0] STEP_SEARCH  = 3'd2;
  localparam logic [2:0] STEP_ACQUIRE = 3'd3;
  localparam logic [2:0] STEP_TRACK   = 3'd5;
  localparam logic [2:0] STEP_FAILED  = 3'd7;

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

  // Ring model
  // While clamped, div32 runs at the band's rate at v_low against the target.
  // With injection on, the ring locks unless even band 7 cannot reach the
  // target (reachable low), and then every frame is early.
  real    band_rate[8];
  bit     reachable = 1'b1;
  bit     ring_running = 1'b1;
  real    zero_code = 16.5;
  real    error = 0.0;
  longint frame = 0;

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

  function automatic real div_period();
    if (clamp === 1'b1 && !$isunknown(band))
      return 4.0 * REF_PERIOD / band_rate[band];
    return 4.0 * REF_PERIOD;
  endfunction

  initial begin
    #(REF_PERIOD / 3);
    forever begin
      if (ring_running) begin
        #(div_period() / 2.0) div32 = 1'b1;
        #(div_period() / 2.0) div32 = 1'b0;
      end else begin
        #(REF_PERIOD);
      end
    end
  end

  initial begin
    #(REF_PERIOD * 84 / 100);
    forever begin
      div8 = 1'b0;
      #(REF_PERIOD / 2) div8 = 1'b1;
      #(REF_PERIOD / 2);
    end
  end

  // Frame flags
  always @(posedge ref_clk) begin
    frame++;
    #1000;
    error += 0.35 * (zero_code - real'(trim) - error);
    early = inj_en && !reachable;
    bb = error < 0.0;
  end

  // Last count taken on band 0
  logic [12:0] confirm_count;
  always @(posedge ref_clk) if (count_valid && band == 3'd0) confirm_count <= count;

  `include "check.svh"

  task automatic frames(int number);
    repeat (number) @(posedge ref_clk);
    #1;
  endtask

  `include "register_access.svh"

  task automatic set_rates(real rate0, real step_rate);
    for (int index = 0; index < 8; index++)
      band_rate[index] = rate0 + step_rate * index;
  endtask

  // Reset, then follow the search from its first frame
  // trials lists the bands tried in order, one a window; the search must
  // hold the clamp and keep injection and the pump off throughout.
  task automatic run_search(output string trials, output longint taken, output bit quiet);
    logic [2:0] last_band;
    longint start;
    rst_n = 1'b0;
    frames(3);
    rst_n = 1'b1;
    while (step !== STEP_SEARCH)
      frames(1);
    start = frame;
    trials = $sformatf("%0d", band);
    last_band = band;
    quiet = 1'b1;
    while (step == STEP_SEARCH && frame - start < 3000) begin
      quiet &= clamp && !inj_en && !pump_on;
      frames(1);
      if (step == STEP_SEARCH && band != last_band) begin
        trials = {trials, $sformatf(" %0d", band)};
        last_band = band;
      end
    end
    taken = frame - start;
  endtask

  initial begin
    string       trials;
    longint      taken;
    bit          quiet;
    logic [15:0] data;

    $display("tb_band_search: band search on a ring model at 75 MHz");

    // Target between bands 5 and 6
    $display("bands 0.62 to 1.04 of the target at v_low, step 0.06");
    set_rates(0.62, 0.06);
    run_search(trials, taken, quiet);
    check($sformatf("trials %s in %0d frames, band %0d kept", trials, taken, band),
          trials == "4 6 5" && band == 3'd5 && step == STEP_ACQUIRE && taken <= 24 + 3 * 152);
    check("vctrl clamped, injection and pump off during the search", quiet);
    check("clamp released, injection and pump on", !clamp && inj_en && pump_on && !cal_fail);

    // Every band too fast, band 0 over a count above the target
    $display("every band too fast: 1.04 to 1.32");
    set_rates(1.04, 0.04);
    run_search(trials, taken, quiet);
    check($sformatf("trials %s, confirming window on band %0d after %0d frames", trials, band,
                    taken),
          trials == "4 2 1 0" && band == 3'd0 && taken <= 24 + 4 * 152);
    check("cal_fail at the confirming window, pump held, vctrl clamped",
          step == STEP_FAILED && cal_fail && !pump_on && !inj_en && clamp && quiet);
    frames(20);
    reg_read(STATUS, data);
    check($sformatf("STATUS reads 0x%04h with cal_fail", data), data == 16'h0807);
    frames(400);
    check("stays stopped", step == STEP_FAILED && !pump_on && !inj_en && band == 3'd0);

    // Only band 0 slow enough
    $display("only band 0 slow enough: 0.90, then 1.00 to 1.35");
    set_rates(0.95, 0.05);
    band_rate[0] = 0.90;
    run_search(trials, taken, quiet);
    check($sformatf("trials %s, band %0d confirmed after %0d frames", trials, band, taken),
          trials == "4 2 1 0" && band == 3'd0 && step == STEP_ACQUIRE && !cal_fail && quiet);

    // Band 0 a fifth of a count under the target reads the target's count
    $display("band 0 at 0.995 of the target, read as 32 counts");
    set_rates(0.995, 0.05);
    run_search(trials, taken, quiet);
    check($sformatf("trials %s, band %0d confirmed on a count of %0d after %0d frames", trials, band,
                    confirm_count, taken),
          trials == "4 2 1 0" && band == 3'd0 && confirm_count == 13'd32 && step == STEP_ACQUIRE
          && !cal_fail && quiet);

    // Every band too slow
    $display("every band too slow: 0.50 to 0.78, and out of reach with injection on");
    set_rates(0.50, 0.04);
    reachable = 1'b0;
    run_search(trials, taken, quiet);
    check($sformatf("trials %s, band %0d kept after %0d frames", trials, band, taken),
          trials == "4 6 7" && band == 3'd7 && step == STEP_ACQUIRE && quiet);
    frames(398);
    check("still acquiring after 398 frames", step == STEP_ACQUIRE && inj_en && !cal_fail);
    frames(4);
    check("cal_fail at the acquisition limit, pump held",
          step == STEP_FAILED && cal_fail && !pump_on && band == 3'd7);
    reachable = 1'b1;

    // Ring stopped
    $display("ring stopped during the search");
    set_rates(0.62, 0.06);
    ring_running = 1'b0;
    run_search(trials, taken, quiet);
    check($sformatf("trials %s, cal_fail after %0d frames at the search limit", trials, taken),
          step == STEP_FAILED && cal_fail && taken == 1024 && quiet);
    ring_running = 1'b1;

    // MANUAL.band
    $display("band_manual with MANUAL.band 6");
    rst_n = 1'b0;
    frames(3);
    rst_n = 1'b1;
    repeat (3) @(posedge reg_clk);
    reg_write(MANUAL, 16'h0610);
    reg_write(CONTROL, RUN | BAND_MANUAL | RESTART);
    quiet = 1'b1;
    repeat (60) begin
      frames(1);
      quiet &= !clamp && step != STEP_SEARCH;
    end
    check($sformatf("no search, band %0d, injection on", band),
          quiet && band == 3'd6 && step == STEP_ACQUIRE && inj_en && pump_on);

    // Lock limit
    // With the zero beyond code 31 the tracker walks to the end code, never
    // reverses and never locks.
    $display("tracker that never locks, preset band 5 trim 28, zero at 40");
    zero_code = 40.0;
    rst_n = 1'b0;
    frames(3);
    rst_n = 1'b1;
    repeat (3) @(posedge reg_clk);
    reg_write(MANUAL, 16'h051C);
    reg_write(CONTROL, RUN | PRESET | RESTART);
    while (step != STEP_TRACK)
      frames(1);
    taken = frame;
    while (step == STEP_TRACK && frame - taken < 1100)
      frames(1);
    check($sformatf("cal_fail %0d frames into tracking, trim %0d, pump held", frame - taken,
                    trim),
          step == STEP_FAILED && cal_fail && !pump_on && !lock && frame - taken == 1024);
    frames(100);
    check("trim held after the failure", trim == 5'd31 && step == STEP_FAILED);
    zero_code = 16.5;

    $display("tb_band_search: %0d checks, %0d failed", checks, failures);
    if (failures != 0)
      $fatal(1, "tb_band_search FAILED");
    $display("tb_band_search PASSED");
    $finish;
  end

  // Watchdog
  initial begin
    #(longint'(REF_PERIOD) * 40000);
    $fatal(1, "tb_band_search timed out");
  end

endmodule
