`timescale 1ps/1ps
// Loss-of-reference detector testbench

module tb_lor_detect;

  localparam int REF_PERIOD = 11760;

  logic rst_n = 1'b0;
  logic ref_clk = 1'b0;
  logic div8 = 1'b0;
  logic ref_rst_n;
  logic arm = 1'b0;
  logic late_first = 1'b0;
  logic flag;
  logic flag_ref;
  logic late_hold;

  // Reference: running, or stopped at a level
  real    ref_period = REF_PERIOD;
  real    div8_period = REF_PERIOD;
  bit     ref_running = 1'b1;
  logic   stop_level = 1'b1;
  longint last_edge = 0;
  longint ref_edges = 0;

  int failures = 0;
  int checks = 0;

  lor_detect dut (
    .rst_n      (rst_n),
    .ref_clk    (ref_clk),
    .ref_rst_n  (ref_rst_n),
    .div8       (div8),
    .arm        (arm),
    .late_first (late_first),
    .flag       (flag),
    .flag_ref   (flag_ref),
    .late_hold  (late_hold)
  );

  reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(ref_rst_n));

  // Clocks
  // A stopped reference holds stop_level. div8 keeps running, as the ring
  // does when late takes over.
  // While aligned, the reference rises two thirds of a frame plus ref_offset
  // after div8 falls, so div8 falls a third of a frame after it, as in lock.
  // Otherwise it runs free at ref_period.
  bit  aligned = 1'b1;
  real ref_offset = 0.0;

  always begin
    if (ref_running) begin
      if (aligned) begin
        @(negedge div8);
        #(div8_period * 0.66 + ref_offset);
      end else begin
        #(ref_period / 2.0);
      end
      if (ref_running && !ref_clk) begin
        ref_clk = 1'b1;
        last_edge = $time;
        ref_edges++;
      end
      // Fall well before the next div8 edge while aligned
      #(aligned ? div8_period / 16.0 : ref_period / 2.0);
      if (ref_running || !stop_level)
        ref_clk = 1'b0;
    end else begin
      #(REF_PERIOD / 8);
    end
  end

  initial begin
    #(REF_PERIOD / 3);
    forever begin
      #(div8_period / 2.0) div8 = 1'b1;
      #(div8_period / 2.0) div8 = 1'b0;
    end
  end

  `include "check.svh"

  task automatic ref_cycles(int number);
    repeat (number) @(posedge ref_clk);
  endtask

  // Stop the reference after a rising edge, high or low
  task automatic stop_reference(logic level);
    @(posedge ref_clk);
    if (!level)
      @(negedge ref_clk);
    #1;
    stop_level = level;
    ref_running = 1'b0;
  endtask

  // Wait for the flag; returns its delay after the last edge in reference periods
  task automatic flag_delay(int limit, output real periods);
    longint start = $time;
    while (!flag && $time - start < longint'(limit) * REF_PERIOD)
      #(REF_PERIOD / 16);
    periods = flag ? real'($time - last_edge) / REF_PERIOD : -1.0;
  endtask

  // Set late_first for a number of frames; returns late_hold after each, first frame in the MSB
  task automatic late_frames(int number, output logic [7:0] pattern);
    @(posedge div8);
    late_first = 1'b1;
    pattern = '0;
    for (int frame = 0; frame < number; frame++) begin
      @(negedge div8);
      #1;
      pattern[7 - frame] = late_hold;
    end
    @(posedge div8);
    late_first = 1'b0;
    @(negedge div8);
    #1;
  endtask

  // Bring the reference back; returns the edges taken to clear the flag
  task automatic return_reference(output int edges, output int flag_ref_edge);
    longint first;
    ref_running = 1'b1;
    first = ref_edges;
    flag_ref_edge = -1;
    while (flag && ref_edges - first < 200) begin
      @(posedge ref_clk);
      #1;
      if (flag_ref && flag_ref_edge < 0)
        flag_ref_edge = int'(ref_edges - first);
    end
    edges = flag ? -1 : int'(ref_edges - first);
  endtask

  initial begin
    real periods;
    int  edges;
    int  flag_ref_edge;
    bit  seen;
    logic [7:0] pattern;

    $display("tb_lor_detect: reference at %0d ps, div8 falling a third of a frame later", REF_PERIOD);
    #(REF_PERIOD * 2.3);
    rst_n = 1'b1;
    ref_cycles(6);

    // Not armed
    $display("reference stops high while not armed");
    stop_reference(1'b1);
    #(REF_PERIOD * 20);
    check("no flag while not armed", !flag && !flag_ref);
    ref_running = 1'b1;
    ref_cycles(4);

    // Armed, stopped high and low
    @(negedge ref_clk);
    arm = 1'b1;
    ref_cycles(6);
    for (int level = 1; level >= 0; level--) begin
      $display("reference stops %s", level ? "high" : "low");
      stop_reference(1'(level));
      flag_delay(20, periods);
      check($sformatf("flag %0.2f periods after the last edge", periods),
            periods >= 3.0 && periods <= 4.0);
      #(REF_PERIOD * 30);
      check("flag held while the reference is away", flag);
      return_reference(edges, flag_ref_edge);
      check($sformatf("flag_ref seen at returned edge %0d, flag cleared after %0d edges",
                      flag_ref_edge, edges),
            flag_ref_edge >= 1 && flag_ref_edge <= 2 && edges >= 16 && edges <= 18);
      ref_cycles(3);
      check("flag_ref follows the clear", !flag_ref);
    end

    // Stops at other phases of div8
    $display("reference stops high with div8 falling 0.14 and 0.54 frame after it");
    for (int offset = -1; offset <= 1; offset += 2) begin
      ref_offset = real'(offset * REF_PERIOD) / 5.0;
      ref_cycles(4);
      stop_reference(1'b1);
      flag_delay(20, periods);
      check($sformatf("offset %0.2f frame: flag %0.2f periods after the last edge",
                      ref_offset / REF_PERIOD, periods),
            periods >= 3.0 && periods <= 4.0);
      return_reference(edges, flag_ref_edge);
      check($sformatf("offset %0.2f frame: cleared after %0d edges", ref_offset / REF_PERIOD, edges),
            edges >= 16 && edges <= 18);
    end

    // Missing edges
    $display("one missing reference edge, then two");
    for (int missing = 1; missing <= 2; missing++) begin
      ref_cycles(8);
      stop_reference(1'b0);
      #(REF_PERIOD * missing - REF_PERIOD / 2 + REF_PERIOD / 4);
      ref_running = 1'b1;
      seen = 1'b0;
      repeat (6) begin
        @(posedge ref_clk);
        seen |= flag;
      end
      check($sformatf("%0d missing: flag %0s", missing, seen ? "set" : "not set"),
            seen == (missing == 2));
      while (flag)
        @(posedge ref_clk);
    end

    // Return at another rate
    // The clear needs 16 div8 cycles that each saw an edge. A faster
    // reference toggles twice in some cycles, which then count as missed.
    ref_offset = 0.0;
    $display("reference returns at 75 MHz with the ring still at 95 MHz");
    aligned = 1'b0;
    ref_period = REF_PERIOD * 95.0 / 75.0;
    div8_period = REF_PERIOD;
    ref_cycles(4);
    stop_reference(1'b1);
    flag_delay(20, periods);
    check($sformatf("flag %0.2f periods after the last edge", periods), flag);
    return_reference(edges, flag_ref_edge);
    check($sformatf("cleared after %0d edges", edges), edges >= 16 && edges <= 20);

    $display("reference returns at 95 MHz with the ring at 75 MHz");
    ref_period = REF_PERIOD;
    div8_period = REF_PERIOD * 95.0 / 75.0;
    ref_cycles(4);
    stop_reference(1'b0);
    flag_delay(20, periods);
    check($sformatf("flag %0.2f periods after the last edge", periods), flag);
    return_reference(edges, flag_ref_edge);
    check($sformatf("cleared after %0d edges", edges), edges >= 16 && edges <= 32);
    div8_period = REF_PERIOD;
    aligned = 1'b1;

    // Late frames with the reference running
    $display("late frames while armed");
    ref_cycles(4);
    late_frames(8, pattern);
    check($sformatf("late_hold after eight late frames in a row %08b", pattern),
          pattern == 8'b11110000 && !late_hold && !flag);
    late_frames(2, pattern);
    check($sformatf("late_hold after two late frames %08b, clear after a frame that is not late", pattern),
          pattern == 8'b11000000 && !late_hold);

    // Disarm
    $display("disarmed while flagged");
    ref_cycles(4);
    stop_reference(1'b1);
    flag_delay(20, periods);
    arm = 1'b0;
    #(REF_PERIOD * 4);
    check("flag cleared by disarming", !flag);
    late_frames(8, pattern);
    check($sformatf("late_hold after eight late frames while not armed %08b", pattern), pattern == 8'b0);

    $display("tb_lor_detect: %0d checks, %0d failed", checks, failures);
    if (failures != 0)
      $fatal(1, "tb_lor_detect FAILED");
    $display("tb_lor_detect PASSED");
    $finish;
  end

  // Watchdog
  initial begin
    #(longint'(REF_PERIOD) * 20000);
    $fatal(1, "tb_lor_detect timed out");
  end

endmodule
