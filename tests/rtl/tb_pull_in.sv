`timescale 1ps/1ps
// Acquisition pump hold testbench

module tb_pull_in;

  localparam int FRAME = 11760;

  logic rst_n = 1'b1;
  logic div8 = 1'b0;
  logic active = 1'b0;
  logic early = 1'b0;
  logic late_first = 1'b0;
  logic hold;
  logic boost;
  logic boost_up;

  int failures = 0;
  int checks = 0;

  // Pumped frames of each kind, counted at the window
  int pumped_early;
  int pumped_late;
  int pumped_clean;
  int boosted;
  int boosted_up;
  int boosted_held;

  pull_in dut (
    .div8       (div8),
    .rst_n      (rst_n),
    .active     (active),
    .early      (early),
    .late_first (late_first),
    .hold       (hold),
    .boost      (boost),
    .boost_up   (boost_up)
  );

  `include "check.svh"

  // One frame: the window sets the flags an eighth of a frame after div8
  // rises, and div8 falls mid-frame, where the logic reads them.
  task automatic frame(byte kind);
    #(FRAME / 8);
    early = kind == "E";
    late_first = kind == "L";
    if (!hold) begin
      pumped_early += kind == "E";
      pumped_late  += kind == "L";
      pumped_clean += kind == "I";
      boosted      += boost;
      boosted_up   += boost && boost_up;
    end else begin
      boosted_held += boost;
    end
    #(FRAME / 2 - FRAME / 8) div8 = 1'b0;
    #(FRAME / 2) div8 = 1'b1;
  endtask

  // Frames as a string of E, L and I, repeated
  task automatic frames(string pattern, int repeats);
    for (int cycle = 0; cycle < repeats; cycle++)
      for (int index = 0; index < pattern.len(); index++)
        frame(pattern[index]);
  endtask

  task automatic clear_counts();
    pumped_early = 0;
    pumped_late  = 0;
    pumped_clean = 0;
    boosted      = 0;
    boosted_up   = 0;
    boosted_held = 0;
  endtask

  // Leave acquisition and come back, so that each case starts afresh
  task automatic restart();
    active = 1'b0;
    frames("I", 4);
    check("hold low out of acquisition", !hold);
    active = 1'b1;
    frames("I", 3);
  endtask

  function automatic string repeat_flag(byte kind, int count);
    string text = "";
    for (int index = 0; index < count; index++)
      text = {text, string'(kind)};
    return text;
  endfunction

  initial begin
    div8 = 1'b1;
    #1 rst_n = 1'b0;
    #(FRAME / 4) rst_n = 1'b1;

    // Out of acquisition nothing is held
    $display("out of acquisition");
    clear_counts();
    frames("IEEELLL", 4);
    check($sformatf("every frame pumped (%0d of 28)", pumped_early + pumped_late + pumped_clean),
          pumped_early + pumped_late + pumped_clean == 28);

    // A slow ring: inside, early run, late run
    $display("slow ring, runs of 6 early and 5 late frames");
    restart();
    frames({"I", repeat_flag("E", 6), repeat_flag("L", 5)}, 2);
    clear_counts();
    frames({"I", repeat_flag("E", 6), repeat_flag("L", 5)}, 8);
    check($sformatf("no late frame pumped (%0d)", pumped_late), pumped_late == 0);
    check($sformatf("five early frames of six pumped a run (%0d in 8 runs)", pumped_early), pumped_early == 40);
    check($sformatf("the inside frame after a late one held (%0d)", pumped_clean), pumped_clean == 0);
    check($sformatf("four of them boosted upward (%0d up of %0d)", boosted_up, boosted),
          boosted == 32 && boosted_up == 32);
    check($sformatf("no boost in a held frame (%0d)", boosted_held), boosted_held == 0);

    // A fast ring runs the other way round
    $display("fast ring, runs of 6 late and 5 early frames");
    restart();
    frames({"I", repeat_flag("L", 6), repeat_flag("E", 5)}, 2);
    clear_counts();
    frames({"I", repeat_flag("L", 6), repeat_flag("E", 5)}, 8);
    check($sformatf("no early frame pumped (%0d)", pumped_early), pumped_early == 0);
    check($sformatf("five late frames of six pumped a run (%0d in 8 runs)", pumped_late), pumped_late == 40);
    check($sformatf("four of them boosted downward (%0d, %0d up)", boosted, boosted_up),
          boosted == 32 && boosted_up == 0);

    // Far from the target no frame is inside, and the start is taken as slow
    $display("slow ring with no inside frame");
    restart();
    frames({repeat_flag("E", 4), repeat_flag("L", 3)}, 2);
    clear_counts();
    frames({repeat_flag("E", 4), repeat_flag("L", 3)}, 8);
    check($sformatf("no late frame pumped (%0d)", pumped_late), pumped_late == 0);
    check($sformatf("two early frames of four pumped and boosted a run (%0d, %0d in 8 runs)", pumped_early, boosted),
          pumped_early == 16 && boosted == 16);

    // After runs of 20 a burst stops at 256 / 16 frames, then every eighth frame pumps
    $display("early run of 39 frames after runs of 20");
    restart();
    frames({"I", repeat_flag("E", 20), repeat_flag("L", 15)}, 2);
    clear_counts();
    frames({"I", repeat_flag("E", 39), repeat_flag("L", 15)}, 1);
    check($sformatf("17 early frames and 2 retries pumped (%0d)", pumped_early), pumped_early == 19);
    check($sformatf("16 of them boosted, no retry (%0d)", boosted), boosted == 16);
    check($sformatf("no late frame pumped (%0d)", pumped_late), pumped_late == 0);

    // A late run two frames longer than the last early run turns the sign
    $display("late run of 12 frames after early runs of 6");
    restart();
    frames({"I", repeat_flag("E", 6), repeat_flag("L", 5)}, 2);
    frames({"I", repeat_flag("E", 6)}, 1);
    clear_counts();
    frames(repeat_flag("L", 12), 1);
    check($sformatf("eight late frames held, then four pumped (%0d)", pumped_late), pumped_late == 4);
    check($sformatf("three of them boosted downward (%0d, %0d up)", boosted, boosted_up),
          boosted == 3 && boosted_up == 0);

    // The first run of the step is cut short, so it sets no length
    $display("early run of 2 frames at the start, then 7 late frames");
    active = 1'b0;
    frames("I", 4);
    active = 1'b1;
    frames("EE", 1);
    clear_counts();
    frames({repeat_flag("E", 2), repeat_flag("L", 7), repeat_flag("E", 4)}, 1);
    check($sformatf("only the first late frame pumped (%0d)", pumped_late), pumped_late == 1);
    check($sformatf("the sign stays slow, both early frames before and three after pumped (%0d)", pumped_early),
          pumped_early == 5);

    // A late run after a very long early run turns at 128 frames
    $display("late run of 140 frames after an early run of 130");
    restart();
    frames({"I", repeat_flag("E", 130)}, 1);
    clear_counts();
    frames(repeat_flag("L", 140), 1);
    check($sformatf("seven late frames and one retry pumped after the turn (%0d)", pumped_late), pumped_late == 8);
    clear_counts();
    frames("IEEEE", 1);
    check($sformatf("late then inside turns it slow again, every early frame pumped (%0d)", pumped_early),
          pumped_early == 4);

    // Leaving acquisition drops the hold after the two-flop crossing
    $display("hold dropped on leaving acquisition");
    frames("LL", 1);
    check("held after late frames", hold);
    active = 1'b0;
    frames("LL", 1);
    check("still held two frames after acquisition ends", hold);
    frames("L", 1);
    check("hold low three frames after acquisition ends", !hold);

    $display("tb_pull_in: %0d checks, %0d failed", checks, failures);
    if (failures != 0)
      $fatal(1, "tb_pull_in FAILED");
    $display("tb_pull_in PASSED");
    $finish;
  end

  // Watchdog
  initial begin
    #(longint'(FRAME) * 5000);
    $fatal(1, "tb_pull_in timed out");
  end

endmodule
