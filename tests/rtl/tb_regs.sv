`timescale 1ps/1ps
// Register block testbench

module tb_regs;

  localparam int REF_PERIOD = 11760;

  // Addresses and expected reset words
  localparam logic [2:0] CONTROL    = 3'd0;
  localparam logic [2:0] MANUAL     = 3'd1;
  localparam logic [2:0] WINDOW     = 3'd2;
  localparam logic [2:0] LIMIT_LOW  = 3'd3;
  localparam logic [2:0] LIMIT_HIGH = 3'd4;
  localparam logic [2:0] STATUS     = 3'd5;
  localparam logic [2:0] CODES      = 3'd6;
  localparam logic [2:0] COUNT      = 3'd7;

  logic        rst_n = 1'b0;
  logic        ref_clk = 1'b0;
  logic        reg_clk = 1'b0;
  logic        ref_rst_n;
  logic        reg_rst_n;
  logic        reg_en = 1'b0;
  logic        reg_we = 1'b0;
  logic [2:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic [2:0]  step = 3'd0;
  logic [2:0]  band = 3'd4;
  logic [4:0]  trim = 5'd16;
  logic [12:0] count = '0;
  logic        lock = 1'b0;
  logic        lol = 1'b0;
  logic        lor = 1'b0;
  logic        rate_error = 1'b0;
  logic        cal_fail = 1'b0;
  logic        enable;
  logic        restart;
  logic        monitor_on;
  logic        lor_on;
  logic        band_manual;
  logic        trim_manual;
  logic        trim_step;
  logic [2:0]  manual_band;
  logic [4:0]  manual_trim;
  logic [3:0]  window_log2;
  logic [12:0] limit_low;
  logic [12:0] limit_high;

  int reg_period = 10000;
  int restarts = 0;
  int failures = 0;
  int checks = 0;

  reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(ref_rst_n));
  reset_sync reg_reset (.clk(reg_clk), .rst_n(rst_n), .rst_sync_n(reg_rst_n));

  regs dut (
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
    .monitor_on  (monitor_on),
    .lor_on      (lor_on),
    .band_manual (band_manual),
    .trim_manual (trim_manual),
    .trim_step   (trim_step),
    .manual_band (manual_band),
    .manual_trim (manual_trim),
    .window_log2 (window_log2),
    .limit_low   (limit_low),
    .limit_high  (limit_high)
  );

  // Clocks
  always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

  always begin
    #(reg_period / 2) reg_clk = 1'b1;
    #(reg_period - reg_period / 2) reg_clk = 1'b0;
  end

  // Watch the words that the reg_clk side copies
  // Two-state RTL cannot tear a word, so the copy is checked instead: every
  // copy must take a held word that has been still for a whole reg_clk cycle.
  longint held_changed = 0;
  int     copies = 0;
  int     unsettled = 0;

  always @(dut.snapshot.held)
    held_changed = $time;

  always @(posedge reg_clk) begin
    longint      edge_time;
    longint      last_change;
    logic [23:0] old_word;
    edge_time = $time;
    last_change = held_changed;
    old_word = dut.snapshot.target_word;
    #1;
    if (dut.snapshot.target_word != old_word) begin
      copies++;
      if (edge_time - last_change < reg_period)
        unsettled++;
    end
  end

  // Count restart pulses
  always @(posedge ref_clk) begin
    if (restart === 1'b1)
      restarts++;
  end

  `include "check.svh"

  task automatic reg_cycles(int number);
    repeat (number) @(negedge reg_clk);
  endtask

  task automatic ref_cycles(int number);
    repeat (number) @(posedge ref_clk);
    #1;
  endtask

  `include "register_access.svh"

  task automatic expect_read(string name, logic [2:0] address, logic [15:0] expected);
    logic [15:0] data;
    reg_read(address, data);
    check($sformatf("%s reads 0x%04h (want 0x%04h)", name, data, expected), data === expected);
  endtask

  // Read COUNT and CODES every reg_clk cycle while the source word flips
  task automatic torn_reads(int period, logic [12:0] count_a, logic [12:0] count_b,
                            int updates);
    logic [15:0] codes_a = {5'd0, 3'd3, 3'd0, 5'd15};
    logic [15:0] codes_b = {5'd0, 3'd4, 3'd0, 5'd16};
    int  torn = 0;
    int  reads = 0;
    bit  seen_a = 1'b0;
    bit  seen_b = 1'b0;
    bit  done = 1'b0;
    int  copies_before;

    reg_period = period;
    count = count_a;
    {band, trim} = {3'd3, 5'd15};
    ref_cycles(4);
    reg_cycles(6);
    ref_cycles(4);
    copies_before = copies;
    unsettled = 0;
    fork
      begin
        for (int update = 0; update < updates; update++) begin
          ref_cycles(2 + update % 3);
          count = update % 2 ? count_a : count_b;
          {band, trim} = update % 2 ? {3'd3, 5'd15} : {3'd4, 5'd16};
        end
        ref_cycles(12);
        done = 1'b1;
      end
      begin
        @(negedge reg_clk);
        reg_en = 1'b1;
        reg_we = 1'b0;
        while (!done) begin
          reg_addr = reads % 2 ? CODES : COUNT;
          @(negedge reg_clk);
          if (reads > 0) begin
            if (reg_addr == COUNT) begin
              if (reg_rdata !== {3'd0, count_a} && reg_rdata !== {3'd0, count_b}) begin
                $display("  torn COUNT 0x%04h at %0t", reg_rdata, $time);
                torn++;
              end
              seen_a |= reg_rdata === {3'd0, count_a};
              seen_b |= reg_rdata === {3'd0, count_b};
            end else if (reg_rdata !== codes_a && reg_rdata !== codes_b) begin
              $display("  torn CODES 0x%04h at %0t", reg_rdata, $time);
              torn++;
            end
          end
          reads++;
        end
        reg_en = 1'b0;
      end
    join
    check($sformatf("reg_clk %0d ps, COUNT 0x%04h and 0x%04h: %0d reads, %0d torn, both seen",
                    period, count_a, count_b, reads, torn),
          torn == 0 && seen_a && seen_b && reads > 20);
    check($sformatf("%0d copies, %0d of a word changed within a reg_clk cycle",
                    copies - copies_before, unsettled),
          unsettled == 0 && copies - copies_before > 20);
  endtask

  initial begin
    logic [15:0] data;
    int earlier;

    $display("tb_regs: register block with ref_clk at %0d ps", REF_PERIOD);
    reg_cycles(3);
    rst_n = 1'b1;
    reg_cycles(3);
    ref_cycles(3);

    // Reset values
    $display("reset values");
    expect_read("CONTROL", CONTROL, 16'h000D);
    expect_read("MANUAL", MANUAL, 16'h0410);
    expect_read("WINDOW", WINDOW, 16'h000B);
    expect_read("LIMIT_LOW", LIMIT_LOW, 16'd506);
    expect_read("LIMIT_HIGH", LIMIT_HIGH, 16'd518);
    expect_read("STATUS", STATUS, 16'h0000);
    expect_read("CODES", CODES, 16'h0410);
    expect_read("COUNT", COUNT, 16'h0000);
    check("enable high, no restart, controls at reset values",
          enable && !restart && monitor_on && lor_on && !band_manual && !trim_manual &&
          !trim_step && manual_band == 3'd4 && manual_trim == 5'd16 && window_log2 == 4'd11 &&
          limit_low == 13'd506 && limit_high == 13'd518 && restarts == 0);

    // Writes
    $display("writes of all ones and all zeros");
    reg_write(CONTROL, 16'hFFFD);
    reg_write(MANUAL, 16'hFFFF);
    reg_write(WINDOW, 16'hFFFF);
    reg_write(LIMIT_LOW, 16'hFFFF);
    reg_write(LIMIT_HIGH, 16'hFFFF);
    reg_write(CODES, 16'hFFFF);
    reg_write(COUNT, 16'hFFFF);
    expect_read("CONTROL", CONTROL, 16'h007D);
    expect_read("MANUAL", MANUAL, 16'h071F);
    expect_read("WINDOW", WINDOW, 16'h000F);
    expect_read("LIMIT_LOW", LIMIT_LOW, 16'h1FFF);
    expect_read("LIMIT_HIGH", LIMIT_HIGH, 16'h1FFF);
    expect_read("CODES, read only", CODES, 16'h0410);
    expect_read("COUNT, read only", COUNT, 16'h0000);
    reg_write(CONTROL, 16'h0001);
    reg_write(MANUAL, 16'h0000);
    reg_write(WINDOW, 16'h0000);
    reg_write(LIMIT_LOW, 16'h0000);
    reg_write(LIMIT_HIGH, 16'h0000);
    expect_read("CONTROL", CONTROL, 16'h0001);
    expect_read("MANUAL", MANUAL, 16'h0000);
    expect_read("WINDOW", WINDOW, 16'h0000);
    expect_read("LIMIT_LOW", LIMIT_LOW, 16'h0000);
    expect_read("LIMIT_HIGH", LIMIT_HIGH, 16'h0000);

    $display("single fields");
    reg_write(CONTROL, 16'h0061);
    reg_write(MANUAL, 16'h0515);
    reg_write(WINDOW, 16'h0007);
    reg_write(LIMIT_LOW, 16'd500);
    reg_write(LIMIT_HIGH, 16'd524);
    expect_read("CONTROL with trim_manual and trim_step", CONTROL, 16'h0061);
    expect_read("MANUAL band 5 trim 21", MANUAL, 16'h0515);
    check("outputs follow the fields",
          enable && trim_manual && trim_step && !monitor_on && !lor_on && !band_manual &&
          manual_band == 3'd5 && manual_trim == 5'd21 && window_log2 == 4'd7 &&
          limit_low == 13'd500 && limit_high == 13'd524);
    reg_write(CONTROL, 16'h0010);
    ref_cycles(3);
    check("band_manual alone, enable low in the ref domain", band_manual && !enable);
    reg_write(CONTROL, 16'h0001);
    ref_cycles(3);
    check("enable high again in the ref domain", enable && !band_manual);
    check("no restart from writes without the restart bit", restarts == 0);

    // Restart
    $display("restart");
    reg_write(CONTROL, 16'h0063);
    expect_read("CONTROL after a restart, restart reads 0", CONTROL, 16'h0061);
    ref_cycles(6);
    check($sformatf("one restart pulse (%0d)", restarts), restarts == 1);
    earlier = restarts;
    reg_write(CONTROL, 16'h0003);
    reg_write(CONTROL, 16'h0003);
    ref_cycles(12);
    check($sformatf("two restarts written back to back give %0d pulses", restarts - earlier),
          restarts - earlier == 2);
    reg_period = 1300;
    reg_cycles(4);
    earlier = restarts;
    reg_write(CONTROL, 16'h0003);
    reg_write(CONTROL, 16'h0003);
    reg_write(CONTROL, 16'h0003);
    ref_cycles(12);
    check($sformatf("three restarts inside one reference cycle give %0d pulses",
                    restarts - earlier),
          restarts - earlier >= 1 && restarts - earlier <= 2);
    earlier = restarts;
    reg_write(CONTROL, 16'h0003);
    repeat (5) ref_cycles(1);
    check("a single restart pulse at a fast reg_clk", restarts - earlier == 1);
    reg_period = 10000;
    reg_cycles(4);

    // Status
    $display("status bits");
    step = 3'd5;
    lock = 1'b1;
    ref_cycles(2);
    reg_cycles(8);
    expect_read("STATUS with step 5 and lock", STATUS, 16'h0015);
    lol = 1'b1;
    lock = 1'b0;
    reg_cycles(4);
    lol = 1'b0;
    reg_cycles(4);
    expect_read("STATUS with lol held after its source fell", STATUS, 16'h0105);
    reg_write(STATUS, 16'h0EFF);
    expect_read("STATUS after writing 1 to every other bit", STATUS, 16'h0105);
    reg_write(STATUS, 16'h0100);
    expect_read("STATUS after writing 1 to lol", STATUS, 16'h0005);
    lol = 1'b1;
    reg_cycles(4);
    reg_write(STATUS, 16'h0100);
    expect_read("lol sets once a rise, not while its source stays high", STATUS, 16'h0005);
    lol = 1'b0;
    lor = 1'b1;
    reg_cycles(4);
    expect_read("STATUS with lor", STATUS, 16'h0205);
    rate_error = 1'b1;
    reg_cycles(4);
    expect_read("STATUS with rate_error", STATUS, 16'h0605);
    cal_fail = 1'b1;
    reg_cycles(4);
    expect_read("STATUS with cal_fail", STATUS, 16'h0E05);
    reg_write(STATUS, 16'h0A00);
    expect_read("STATUS after clearing cal_fail and lor", STATUS, 16'h0405);
    {lor, rate_error, cal_fail} = '0;
    step = 3'd0;

    // Words that never tear
    $display("COUNT and CODES read every reg_clk cycle across updates");
    torn_reads(3100, 13'h01FF, 13'h0200, 400);
    torn_reads(7300, 13'h0FFF, 13'h1000, 400);
    torn_reads(11760, 13'h0000, 13'h1FFF, 400);
    torn_reads(11900, 13'h01FF, 13'h0200, 400);
    torn_reads(23300, 13'h0FFF, 13'h1000, 300);
    torn_reads(47000, 13'h0000, 13'h1FFF, 300);

    // Reset
    $display("reset in the middle of a run");
    reg_period = 10000;
    reg_write(MANUAL, 16'h0203);
    rst_n = 1'b0;
    reg_cycles(2);
    check("restart low and enable high in reset", !restart && enable === 1'b1);
    rst_n = 1'b1;
    reg_cycles(3);
    expect_read("MANUAL back at its reset value", MANUAL, 16'h0410);

    $display("tb_regs: %0d checks, %0d failed", checks, failures);
    if (failures != 0)
      $fatal(1, "tb_regs FAILED");
    $display("tb_regs PASSED");
    $finish;
  end

  // Watchdog
  initial begin
    #(longint'(REF_PERIOD) * 200000);
    $fatal(1, "tb_regs timed out");
  end

endmodule
