`timescale 1ps/1ps
// Trim search testbench

module tb_trim_search;

  localparam int REF_PERIOD = 11760;
  localparam int LAG = 3;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       ref_rst_n;
  logic       start = 1'b0;
  logic       trim_fast = 1'b0;
  logic       bb = 1'b0;
  logic       late_first = 1'b0;
  logic       bb_sync;
  logic       late_first_sync;
  logic [4:0] trim;
  logic       search_done;
  logic [1:0] reversals;
  logic       end_code;
  logic       drift;

  // Loop model: the sampler reads early once the applied code passes the flip code
  int         flip_code = 16;
  bit         vote_on_late = 1'b0;
  int         noise_percent = 0;
  logic [4:0] applied [LAG];

  int failures = 0;
  int checks = 0;
  int seed = 7;

  reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(ref_rst_n));
  sync_bit bb_synchroniser (.clk(ref_clk), .rst_n(ref_rst_n), .d(bb), .q(bb_sync));
  sync_bit late_first_synchroniser (.clk(ref_clk), .rst_n(ref_rst_n), .d(late_first),
                                    .q(late_first_sync));

  trim_search dut (
    .clk         (ref_clk),
    .rst_n       (ref_rst_n),
    .start       (start),
    .trim_fast   (trim_fast),
    .bb          (bb_sync),
    .late_first  (late_first_sync),
    .trim        (trim),
    .search_done (search_done),
    .reversals   (reversals),
    .end_code    (end_code),
    .drift       (drift)
  );

  always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

  // Update the loop model once a frame
  always @(posedge ref_clk) begin
    bit early;
    int offset;
    int draw;
    #(REF_PERIOD / 10);
    for (int stage = LAG - 1; stage > 0; stage--)
      applied[stage] = applied[stage - 1];
    applied[0] = trim;
    offset = int'(applied[LAG - 1]) - flip_code;
    if (noise_percent == 0)
      early = offset > 0;
    else begin
      draw = $random(seed);
      draw = (draw < 0 ? -draw : draw) % 100;
      early = draw < 50 + noise_percent * offset - noise_percent / 2;
    end
    bb = vote_on_late ? 1'b0 : early;
    late_first = vote_on_late ? early : 1'b0;
  end

  task automatic check(string name, bit ok);
    checks++;
    if (ok) begin
      $display("  pass %s", name);
    end else begin
      $display("  FAIL %s", name);
      failures++;
    end
  endtask

  task automatic frames(int count);
    repeat (count) @(posedge ref_clk);
    #1;
  endtask

  task automatic search(int flip, bit fast, int tracker_steps, bit expect_lock_ready,
                        int tolerance = 0);
    int frames_to_done = 0;
    int low_code = 31;
    int high_code = 0;
    int block;

    flip_code = flip;
    trim_fast = fast;
    start = 1'b0;
    frames(4);
    check($sformatf("code 16 before start (got %0d)", trim), trim == 5'd16 && !search_done);
    start = 1'b1;
    while (!search_done && frames_to_done < 1000) begin
      frames(1);
      frames_to_done++;
    end
    check($sformatf("search ends on code %0d (want %0d +/- %0d) after %0d frames", trim, flip,
                    tolerance, frames_to_done),
          int'(trim) >= flip - tolerance && int'(trim) <= flip + tolerance &&
          frames_to_done == (fast ? 141 : 336));

    block = fast ? 32 : 64;
    repeat (tracker_steps * block) begin
      frames(1);
      if (trim < low_code) low_code = trim;
      if (trim > high_code) high_code = trim;
    end
    if (tracker_steps > 0)
      $display("  tracker %0d..%0d, reversals %0d, end_code %b, drift %b", low_code, high_code,
               reversals, end_code, drift);
    if (expect_lock_ready)
      check("tracker dithers on the flip code with reversals",
            low_code == flip && high_code == flip + 1 && reversals >= 2'd2 && !end_code &&
            !drift);
  endtask

  initial begin
    $display("tb_trim_search: flip-code loop model, %0d frames of lag", LAG);
    for (int stage = 0; stage < LAG; stage++)
      applied[stage] = 5'd16;
    frames(3);
    rst_n = 1'b1;
    frames(3);

    $display("flip code 3, from above");
    search(3, 1'b0, 5, 1'b1);

    $display("flip code 27, from below");
    search(27, 1'b0, 5, 1'b1);

    $display("flip code 11, trim_fast");
    search(11, 1'b1, 5, 1'b1);

    $display("flip code 20, voting on late_first only");
    vote_on_late = 1'b1;
    search(20, 1'b0, 4, 1'b1);
    vote_on_late = 1'b0;

    // Reversal count
    $display("reversals need two direction changes");
    flip_code = 9;
    start = 1'b0;
    frames(2);
    start = 1'b1;
    while (!search_done) frames(1);
    frames(64 + 2);
    check($sformatf("one tracker step, reversals %0d", reversals), reversals == 2'd0);
    frames(64);
    check($sformatf("two tracker steps, reversals %0d", reversals), reversals == 2'd1);
    frames(64);
    check($sformatf("three tracker steps, reversals %0d", reversals), reversals == 2'd2);

    // End codes
    $display("flip codes at the ends");
    search(31, 1'b1, 0, 1'b0);
    check("end_code at 31", end_code);
    search(0, 1'b1, 0, 1'b0);
    check("end_code at 0", end_code);

    // Drift
    $display("flip code moves from 10 to 16 after the search");
    search(10, 1'b1, 4, 1'b1);
    flip_code = 16;
    frames(32 * 8);
    check($sformatf("drift set on code %0d", trim), drift && !end_code && trim > 5'd14);

    // Restart
    $display("start released");
    start = 1'b0;
    frames(2);
    check("code 16, no flags", trim == 5'd16 && !search_done && reversals == 2'd0 && !drift);

    // Noisy sampler
    $display("noisy sampler around flip code 13");
    noise_percent = 20;
    for (int run = 0; run < 4; run++) begin
      seed = 11 + run;
      search(13, 1'b0, 0, 1'b0, 1);
    end
    noise_percent = 0;

    $display("tb_trim_search: %0d checks, %0d failed", checks, failures);
    if (failures != 0)
      $fatal(1, "tb_trim_search FAILED");
    $display("tb_trim_search PASSED");
    $finish;
  end

endmodule
