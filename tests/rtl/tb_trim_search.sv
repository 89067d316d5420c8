`timescale 1ps/1ps
// Trim search testbench

module tb_trim_search;

  localparam int REF_PERIOD = 11760;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       ref_rst_n;
  logic       start = 1'b0;
  logic       short_mode = 1'b0;
  logic       manual = 1'b0;
  logic [4:0] manual_code = 5'd16;
  logic       bb = 1'b0;
  logic       early = 1'b0;
  logic       late_first = 1'b0;
  logic       bb_frame;
  logic       early_frame;
  logic       late_first_frame;
  logic [4:0] trim;
  logic       search_done;
  logic [1:0] reversals;
  logic       end_code;
  logic       drift;

  // Loop model
  // The error in LSB settles towards zero_code - trim by beta a frame, and the
  // sampler reads bb = 1 when it is negative.
  real beta = 0.35;
  real betas [3] = '{0.1, 0.2, 0.35};
  real zero_code = 16.5;
  real error = 0.0;
  int  early_frames = 0;
  int  early_cycle = 1;
  bit  early_bb = 1'b1;
  bit  late_always = 1'b0;
  int  noise_percent = 0;
  int  seed = 7;
  longint frame = 0;

  int failures = 0;
  int checks = 0;

  reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(ref_rst_n));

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

  trim_search dut (
    .clk         (ref_clk),
    .rst_n       (ref_rst_n),
    .start       (start),
    .short_mode  (short_mode),
    .manual      (manual),
    .manual_code (manual_code),
    .idle_code   (5'd16),
    .hold        (1'b0),
    .bb          (bb_frame),
    .early       (early_frame),
    .late_first  (late_first_frame),
    .trim        (trim),
    .search_done (search_done),
    .reversals   (reversals),
    .end_code    (end_code),
    .drift       (drift)
  );

  always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

  // Update the loop once a frame
  // The flags change 1 ns after the reference edge, inside the 3 ns in which
  // the ring and the sampler settle them.
  always @(posedge ref_clk) begin
    bit is_early;
    int draw;
    #1000;
    frame++;
    error += beta * (zero_code - real'(trim) - error);
    is_early = (frame % early_cycle) < early_frames;
    early = is_early;
    late_first = late_always;
    if (is_early) begin
      bb = early_bb;
    end else if (noise_percent > 0) begin
      draw = $random(seed);
      draw = (draw < 0 ? -draw : draw) % 100;
      bb = real'(draw) < 50.0 - real'(noise_percent) * error;
    end else begin
      bb = error < 0.0;
    end
  end

  `include "check.svh"

  task automatic frames(int count);
    repeat (count) @(posedge ref_clk);
    #1;
  endtask

  // Start from code 16 with the loop settled there
  task automatic begin_run(bit use_short, bit use_manual, int code, real zero, real loop_beta);
    start = 1'b0;
    short_mode = use_short;
    manual = use_manual;
    manual_code = 5'(code);
    zero_code = zero;
    beta = loop_beta;
    frames(3);
    error = zero_code - 16.0;
    frames(1);
    check($sformatf("code 16 and no flags before start (got %0d)", trim),
          trim == 5'd16 && !search_done && reversals == 2'd0);
    start = 1'b1;
  endtask

  // Run the search and report its end
  task automatic search(bit use_short, real zero, real loop_beta, int tolerance,
                        output int result);
    int taken = 0;
    int intervals_bad = 0;
    int last_change = 0;
    logic [4:0] last_code;
    int settle_decide = use_short ? 12 + 16 : 35 + 32;

    begin_run(use_short, 1'b0, 16, zero, loop_beta);
    last_code = trim;
    while (!search_done && taken < 1000) begin
      frames(1);
      taken++;
      if (trim != last_code) begin
        if (last_change != 0 && taken - last_change != settle_decide)
          intervals_bad++;
        last_change = taken;
        last_code = trim;
      end
    end
    result = trim;
    check($sformatf("search at beta %0.2f ends on code %0d (zero at %0.1f, %0d allowed) after %0d frames",
                    loop_beta, trim, zero, tolerance, taken),
          int'(trim) >= $floor(zero) - tolerance && int'(trim) <= $floor(zero) + tolerance &&
          taken == (use_short ? 1 + 5 * 28 : 1 + 5 * 67));
    check($sformatf("trial codes %0d frames apart", settle_decide), intervals_bad == 0);
  endtask

  // Run the tracker for a number of blocks
  task automatic track(int blocks, bit use_short, output int low_code, output int high_code,
                       output int steps);
    int block = use_short ? 16 : 64;
    logic [4:0] last_code = trim;
    low_code = trim;
    high_code = trim;
    steps = 0;
    repeat (blocks * block) begin
      frames(1);
      if (trim != last_code) steps++;
      last_code = trim;
      if (trim < low_code) low_code = trim;
      if (trim > high_code) high_code = trim;
    end
    $display("  tracker %0d..%0d, %0d steps, reversals %0d, end_code %b, drift %b", low_code,
             high_code, steps, reversals, end_code, drift);
  endtask

  initial begin
    int result;
    int low_code;
    int high_code;
    int steps;
    int taken;

    $display("tb_trim_search: first-order loop model, flags sampled by frame_flags");
    frames(3);
    rst_n = 1'b1;
    frames(3);

    // Searches and tracking
    $display("normal counts, zero at 3.5, beta 0.35");
    search(1'b0, 3.5, 0.35, 0, result);
    track(4, 1'b0, low_code, high_code, steps);
    check("tracker dithers on codes 3 and 4 with two reversals, a step every 64 frames",
          low_code == 3 && high_code == 4 && steps == 4 && reversals >= 2'd2 && !end_code &&
          !drift);

    $display("normal counts, zero at 27.5, beta 0.1");
    search(1'b0, 27.5, 0.1, 0, result);
    track(4, 1'b0, low_code, high_code, steps);
    check("tracker dithers on codes 27 and 28 with two reversals",
          low_code == 27 && high_code == 28 && reversals >= 2'd2 && !end_code && !drift);

    $display("short counts, zero at 11.5, beta 0.35");
    search(1'b1, 11.5, 0.35, 0, result);
    track(6, 1'b1, low_code, high_code, steps);
    check("tracker dithers on codes 11 and 12 with two reversals, a step every 16 frames",
          low_code == 11 && high_code == 12 && steps == 6 && reversals >= 2'd2 && !end_code &&
          !drift);

    // A search step of 8 codes is not settled in 12 frames at beta 0.1.
    $display("short counts, zero at 11.5, beta 0.1");
    search(1'b1, 11.5, 0.1, 2, result);
    track(8, 1'b1, low_code, high_code, steps);
    check("tracker reaches codes 11 and 12 and stays within 4 of the result",
          low_code <= 11 && high_code >= 12 && high_code - low_code <= 3 && !drift &&
          !end_code);

    // Preset start
    $display("preset code 9, zero at 9.5, short counts, beta 0.35");
    begin_run(1'b1, 1'b1, 9, 9.5, 0.35);
    frames(1);
    check($sformatf("code %0d one frame after start", trim), trim == 5'd9 && !search_done);
    taken = 1;
    while (!search_done && taken < 100) begin
      frames(1);
      taken++;
    end
    check($sformatf("tracker starts %0d frames after start", taken), taken == 13 && trim == 5'd9);
    frames(15);
    check($sformatf("code %0d through the first block", trim), trim == 5'd9);
    frames(1);
    check($sformatf("first step to code %0d, 28 frames after the load", trim), trim == 5'd10);
    track(6, 1'b1, low_code, high_code, steps);
    check("tracker alternates between 9 and 10 with two reversals, no drift",
          low_code == 9 && high_code == 10 && steps == 6 && reversals >= 2'd2 && !drift);

    // The jump from 16 to the preset is not settled in 12 frames at beta 0.1,
    // so the first step may go the wrong way before the tracker turns.
    $display("preset code 9, zero at 9.5, short counts, beta 0.1");
    begin_run(1'b1, 1'b1, 9, 9.5, 0.1);
    frames(1 + 12 + 16);
    $display("  first step to code %0d", trim);
    track(2, 1'b1, low_code, high_code, steps);
    track(6, 1'b1, low_code, high_code, steps);
    check("tracker then alternates between 9 and 10 with two reversals, no drift",
          low_code == 9 && high_code == 10 && steps >= 4 && reversals >= 2'd2 && !drift);

    $display("preset code 9, zero at 9.5, normal counts, beta 0.1");
    begin_run(1'b0, 1'b1, 9, 9.5, 0.1);
    frames(36);
    check($sformatf("tracker starts 36 frames after start on code %0d", trim),
          search_done && trim == 5'd9);
    track(4, 1'b0, low_code, high_code, steps);
    check("tracker alternates between 9 and 10 with two reversals",
          low_code == 9 && high_code == 10 && reversals >= 2'd2 && !drift);

    // Early frames
    $display("preset code 9, zero at 20.5, early in 3 frames of 4 with bb set");
    early_frames = 3;
    early_cycle = 4;
    early_bb = 1'b1;
    begin_run(1'b1, 1'b1, 9, 20.5, 0.35);
    frames(1 + 12);
    track(3, 1'b1, low_code, high_code, steps);
    check("early frames cast no vote, so the code steps up", trim == 5'd12 && steps == 3);

    $display("every frame early with bb set");
    early_frames = 1;
    early_cycle = 1;
    track(4, 1'b1, low_code, high_code, steps);
    check("a block of early frames leaves the code", steps == 0 && trim == 5'd12);

    $display("search, zero at 20.5, early in 3 frames of 4 with bb set");
    early_frames = 3;
    early_cycle = 4;
    search(1'b0, 20.5, 0.35, 0, result);
    early_frames = 0;

    // late_first
    $display("preset code 9, zero at 20.5, late_first in every frame");
    late_always = 1'b1;
    begin_run(1'b1, 1'b1, 9, 20.5, 0.35);
    frames(1 + 12);
    track(2, 1'b1, low_code, high_code, steps);
    check("late_first votes for a higher code", trim == 5'd11 && steps == 2);
    late_always = 1'b0;

    // End codes
    $display("zero beyond either end");
    search(1'b1, 40.0, 1.0, 9, result);
    check("end_code at 31", trim == 5'd31 && end_code);
    search(1'b1, -5.0, 1.0, 5, result);
    check("end_code at 0", trim == 5'd0 && end_code);

    // Drift
    $display("zero moves from 10.5 to 17.5 after the search");
    search(1'b1, 10.5, 0.35, 0, result);
    zero_code = 17.5;
    track(6, 1'b1, low_code, high_code, steps);
    check($sformatf("drift set on code %0d", trim), drift && !end_code && trim >= 5'd15);

    $display("preset code 9, zero at 20.5");
    begin_run(1'b1, 1'b1, 9, 20.5, 0.35);
    frames(1 + 12);
    track(4, 1'b1, low_code, high_code, steps);
    check("no drift 4 codes from the preset", !drift && trim == 5'd13);
    track(1, 1'b1, low_code, high_code, steps);
    check("drift 5 codes from the preset", drift && trim == 5'd14);

    // Start released
    $display("start released");
    start = 1'b0;
    frames(2);
    check("code 16, no flags", trim == 5'd16 && !search_done && reversals == 2'd0 && !drift);

    // Noisy sampler
    $display("noisy sampler around zero at 13.5");
    noise_percent = 20;
    for (int run = 0; run < 4; run++) begin
      seed = 11 + run;
      search(1'b0, 13.5, 1.0, 1, result);
    end
    noise_percent = 0;

    // Sweep the zero across a code
    // At low beta a 16-frame block still votes on the last step's settling,
    // which widens the dither to three codes for some residuals.
    $display("short counts: search and tracker over zeros and beta");
    foreach (betas[index]) begin
      int    worst;
      int    miss;
      real   zero;
      string ranges;
      worst = 0;
      ranges = "";
      for (int tenth = 1; tenth < 10; tenth += 2) begin
        zero = 9.0 + tenth / 10.0;
        begin_run(1'b1, 1'b1, 9, zero, betas[index]);
        frames(1 + 12 + 6 * 16);
        track(16, 1'b1, low_code, high_code, steps);
        ranges = {ranges, $sformatf(" %0d..%0d", low_code, high_code)};
        if (low_code < 8 || high_code > 11 || high_code - low_code > 2 || drift ||
            reversals < 2'd2)
          worst = 99;
      end
      for (int step = 0; step < 38; step++) begin
        zero = 0.7 + 0.8 * step;
        start = 1'b0;
        short_mode = 1'b1;
        manual = 1'b0;
        zero_code = zero;
        beta = betas[index];
        frames(2);
        error = zero_code - 16.0;
        start = 1'b1;
        while (!search_done) frames(1);
        miss = int'(trim) - int'($floor(zero));
        if (miss < 0) miss = -miss;
        if (miss > worst) worst = miss;
      end
      check($sformatf("beta %0.2f: tracker on zeros 9.1..9.9 over codes%s, search within %0d",
                      betas[index], ranges, worst),
            worst <= 1);
    end

    $display("tb_trim_search: %0d checks, %0d failed", checks, failures);
    if (failures != 0)
      $fatal(1, "tb_trim_search FAILED");
    $display("tb_trim_search PASSED");
    $finish;
  end

endmodule
