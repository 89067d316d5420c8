`timescale 1ps/1ps
// Lock detector testbench

module tb_lock_detect;

  localparam int REF_PERIOD = 11760;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [12:0] count = '0;
  logic        count_valid = 1'b0;
  logic        count_monitor = 1'b0;
  logic        search_done = 1'b0;
  logic        tracking = 1'b0;
  logic [1:0]  reversals = '0;
  logic        end_code = 1'b0;
  logic        drift = 1'b0;
  logic        late_first = 1'b0;
  logic        rate_fault = 1'b0;
  logic        lock;
  logic        lol;

  int failures = 0;
  int checks = 0;

  lock_detect dut (
    .clk           (clk),
    .rst_n         (rst_n),
    .expected      (13'd32),
    .count         (count),
    .count_valid   (count_valid),
    .count_monitor (count_monitor),
    .search_done   (search_done),
    .tracking      (tracking),
    .reversals     (reversals),
    .end_code      (end_code),
    .drift         (drift),
    .late_first    (late_first),
    .rate_fault    (rate_fault),
    .lock          (lock),
    .lol           (lol)
  );

  always #(REF_PERIOD / 2) clk = ~clk;

  `include "check.svh"

  task automatic cycles(int number);
    repeat (number) @(posedge clk);
    #1;
  endtask

  // Deliver one count word
  task automatic deliver(int value, bit monitor);
    @(negedge clk);
    count = 13'(value);
    count_monitor = monitor;
    count_valid = 1'b1;
    @(negedge clk);
    count_valid = 1'b0;
    cycles(1);
  endtask

  // Start a fresh search and track with two reversals
  task automatic fresh_track();
    @(negedge clk);
    search_done = 1'b0;
    tracking = 1'b0;
    reversals = 2'd0;
    cycles(2);
    @(negedge clk);
    search_done = 1'b1;
    tracking = 1'b1;
    reversals = 2'd2;
    cycles(2);
  endtask

  // Pulse one loss cause for a cycle
  task automatic pulse(int cause);
    @(negedge clk);
    case (cause)
      0: end_code = 1'b1;
      1: drift = 1'b1;
      2: late_first = 1'b1;
      default: rate_fault = 1'b1;
    endcase
    @(negedge clk);
    {end_code, drift, late_first, rate_fault} = '0;
    cycles(2);
  endtask

  initial begin
    string names[4];

    names = '{"end code", "drift", "late_first", "monitor flag"};
    $display("tb_lock_detect: lock and loss of lock, expected count 32");
    #(REF_PERIOD * 2.3);
    rst_n = 1'b1;
    cycles(2);

    // Count window for lock
    $display("lock count window");
    for (int value = 29; value <= 35; value++) begin
      fresh_track();
      deliver(value, 1'b0);
      cycles(2);
      check($sformatf("count %0d: lock %b", value, lock), lock == (value >= 31 && value <= 33));
    end

    // Lock needs two reversals
    $display("reversals");
    for (int turns = 0; turns <= 3; turns++) begin
      fresh_track();
      @(negedge clk);
      reversals = 2'(turns);
      deliver(32, 1'b0);
      cycles(2);
      check($sformatf("%0d reversals: lock %b", turns, lock), lock == (turns >= 2));
    end

    // Monitor windows are not lock counts
    $display("monitor window counts");
    fresh_track();
    deliver(512, 1'b1);
    cycles(2);
    check("a monitor count of 512 gives no lock", !lock);
    deliver(32, 1'b0);
    deliver(530, 1'b1);
    cycles(2);
    check("lock on a count of 32 stays through a monitor count", lock && !lol);

    // Each cause of loss while locked
    $display("loss of lock while locked");
    for (int cause = 0; cause < 4; cause++) begin
      fresh_track();
      deliver(32, 1'b0);
      cycles(2);
      pulse(cause);
      check($sformatf("%s: lol %b, lock %b", names[cause], lol, lock), lol && !lock);
      cycles(20);
      check($sformatf("%s: lol holds and lock stays low", names[cause]), lol && !lock);
    end

    // The same causes away from tracking
    $display("causes while not tracking");
    for (int cause = 0; cause < 4; cause++) begin
      fresh_track();
      deliver(32, 1'b0);
      cycles(2);
      @(negedge clk);
      tracking = 1'b0;
      cycles(1);
      check($sformatf("%s: lock drops with tracking", names[cause]), !lock && !lol);
      pulse(cause);
      check($sformatf("%s away from tracking: no lol", names[cause]), !lol && !lock);
    end

    // Causes before lock
    $display("causes before lock");
    fresh_track();
    pulse(2);
    check("late_first before lock sets no lol", !lol && !lock);

    // lol clears with a new search
    $display("new search after lol");
    fresh_track();
    deliver(32, 1'b0);
    pulse(1);
    @(negedge clk);
    search_done = 1'b0;
    cycles(1);
    check("lol cleared when the search restarts", !lol && !lock);

    $display("tb_lock_detect: %0d checks, %0d failed", checks, failures);
    if (failures != 0)
      $fatal(1, "tb_lock_detect FAILED");
    $display("tb_lock_detect PASSED");
    $finish;
  end

  // Watchdog
  initial begin
    #(longint'(REF_PERIOD) * 20000);
    $fatal(1, "tb_lock_detect timed out");
  end

endmodule
