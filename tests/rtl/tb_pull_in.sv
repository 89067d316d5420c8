`timescale 1ps/1ps
// Acquisition pump hold testbench

module tb_pull_in;

  localparam int FRAME = 11760;

  logic rst_n = 1'b1;
  logic div8 = 1'b0;
  logic active = 1'b0;
  logic ref_clk = 1'b0;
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
    .ref_clk    (ref_clk),
    .early      (early),
    .late_first (late_first),
    .hold       (hold),
    .boost      (boost),
    .boost_up   (boost_up)
  );

  `include "check.svh"

  // One frame, as the select counter times it
  // div8 rises 1.2 ring cycles before the window, with the reference high if
  // the frame is a far one. The window sets the flags, and div8 falls 2.7 ring
  // cycles after it, where the logic reads them. Kinds: E early near the
  // window, F early far from it, L late near, M late far, I inside.
  task automatic frame(byte kind);
    ref_clk = kind == "F" || kind == "M";
    #(FRAME / 16) div8 = 1'b1;
    #(FRAME / 16) ref_clk = 1'b0;
    #(FRAME / 32);
    early = kind == "E" || kind == "F";
    late_first = kind == "L" || kind == "M";
    if (!hold) begin
      pumped_early += early;
      pumped_late  += late_first;
      pumped_clean += kind == "I";
      boosted      += boost;
      boosted_up   += boost && boost_up;
    end else begin
      boosted_held += boost;
    end
    #(FRAME * 11 / 32) div8 = 1'b0;
    #(FRAME / 2);
  endtask

  // Frames as a string of kinds, repeated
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

  // A slow ring's slip cycle: early runs drifting away from the window, a slip
  // to far late, late frames drifting back, and a jump over the window
  function automatic string slow_cycle(int near_early, int far_early, int far_late, int near_late);
    return {repeat_flag("E", near_early), repeat_flag("F", far_early), repeat_flag("M", far_late),
            repeat_flag("L", near_late)};
  endfunction

  initial begin
    div8 = 1'b0;
    #1 rst_n = 1'b0;
    #(FRAME / 4) rst_n = 1'b1;

    // Out of acquisition nothing is held
    $display("out of acquisition");
    clear_counts();
    frames("IEEELLL", 4);
    check($sformatf("every frame pumped (%0d of 28)", pumped_early + pumped_late + pumped_clean),
          pumped_early + pumped_late + pumped_clean == 28);

    // A slow ring slips from early straight to late: no turn, no late frame pumps
    // down after the slip, and the late frame of the slip itself is the only one pumped
    $display("slow ring slipping, no inside frame: runs of 6 early and 5 late frames");
    restart();
    frames(slow_cycle(3, 3, 2, 3), 2);
    clear_counts();
    frames(slow_cycle(3, 3, 2, 3), 8);
    check("the sign stays slow", dut.slow);
    check($sformatf("one late frame a slip pumped (%0d in 8 slips)", pumped_late), pumped_late == 8);
    check($sformatf("every early frame pumped, the first released by the last late run (%0d of 48)", pumped_early),
          pumped_early == 48);
    check($sformatf("those and the slip's late frame boosted upward (%0d up of %0d)", boosted_up, boosted),
          boosted == 56 && boosted_up == 56);
    check($sformatf("no boost in a held frame (%0d)", boosted_held), boosted_held == 0);

    // A late run longer than the last pumps its released frame and holds the rest
    $display("slow ring slipping, then a late run three frames longer than the last");
    clear_counts();
    frames(slow_cycle(3, 3, 2, 6), 1);
    check($sformatf("the slip's and the released late frame pumped (%0d)", pumped_late), pumped_late == 2);
    check($sformatf("six early, the slip and the released frame boosted upward (%0d up of %0d)", boosted_up, boosted),
          boosted == 8 && boosted_up == 8);
    check("the sign stays slow", dut.slow);

    // The same ring with an inside frame where the late run reaches the window
    $display("slow ring slipping, with an inside frame");
    restart();
    frames({"I", slow_cycle(3, 3, 2, 3)}, 2);
    clear_counts();
    frames({"I", slow_cycle(3, 3, 2, 3)}, 8);
    check("the sign stays slow", dut.slow);
    check($sformatf("one late frame a slip pumped (%0d in 8 slips)", pumped_late), pumped_late == 8);
    check($sformatf("the inside frame after the late run released (%0d)", pumped_clean), pumped_clean == 8);
    check($sformatf("every early frame pumped (%0d of 48)", pumped_early), pumped_early == 48);

    // A sample on a moving reference edge reads the slip as near or the drift
    // back as far a frame early or late, and no reading turns the sign
    $display("slow ring slipping, with the far and near late frames read either way");
    restart();
    frames({slow_cycle(3, 3, 0, 5), slow_cycle(3, 3, 1, 4), slow_cycle(3, 3, 3, 2), slow_cycle(2, 4, 2, 3)}, 3);
    check("the sign stays slow", dut.slow);

    // Stall at slow: a long early run straight into late frames
    // An early run that walks in while its retries speed the ring up jumps
    // the window when the ring ends fast by more than the timeout. The jump
    // lands near the window, which only a fast ring can do, so the sign turns
    // at once, where the earlier rule held the pump for 128 late frames.
    $display("early run of 172 frames straight into late frames near the window");
    restart();
    frames({"I", repeat_flag("E", 172)}, 1);
    clear_counts();
    frames("LL", 1);
    check($sformatf("the sign turns fast a frame after the jump (slow %0d)", dut.slow), !dut.slow);
    check($sformatf("the jump's own frame pumped, the next one held (%0d)", pumped_late), pumped_late == 1);
    clear_counts();
    frames(repeat_flag("L", 20), 1);
    check($sformatf("the next late frames pump down: the first, 7 boosted and 2 boosted retries (%0d, %0d boosted, %0d up)",
                    pumped_late, boosted, boosted_up),
          pumped_late == 10 && boosted == 9 && boosted_up == 0);

    // A fast ring runs the other way round
    $display("fast ring: inside, late runs drifting away, a slip to far early, early runs walking in");
    restart();
    frames({"I", repeat_flag("L", 3), repeat_flag("M", 3), repeat_flag("F", 2), repeat_flag("E", 3)}, 2);
    check("the sign turns fast", !dut.slow);
    clear_counts();
    frames({"I", repeat_flag("L", 3), repeat_flag("M", 3), repeat_flag("F", 2), repeat_flag("E", 3)}, 8);
    check("the sign stays fast", !dut.slow);
    check($sformatf("one early frame a slip pumped (%0d in 8 slips)", pumped_early), pumped_early == 8);
    check($sformatf("every late frame pumped (%0d of 48)", pumped_late), pumped_late == 48);
    check($sformatf("boosted downward (%0d, %0d up)", boosted, boosted_up), boosted >= 40 && boosted_up == 0);

    // A fast ring that overshoots jumps the window from near late to near early
    $display("fast ring jumping the window to the early side");
    frames({repeat_flag("L", 4), repeat_flag("E", 3)}, 1);
    check("the sign turns slow", dut.slow);

    // A slip from far early to far late shows a slow ring, whatever the sign
    $display("a wrong turn is undone by the next slip");
    restart();
    frames({"I", "LL"}, 1);
    check("a late frame after an inside one turns the sign fast", !dut.slow);
    frames({repeat_flag("E", 2), repeat_flag("F", 3), repeat_flag("M", 2)}, 1);
    check("near early to far early, or far early to far late, turns it slow", dut.slow);

    // After runs of 20 a burst stops at 256 / 16 frames, then every eighth frame pumps
    $display("early run of 39 frames after runs of 20");
    restart();
    frames(slow_cycle(10, 10, 5, 10), 2);
    clear_counts();
    frames(slow_cycle(19, 20, 5, 10), 1);
    check($sformatf("the released first frame, 16 early frames and 3 retries pumped (%0d)", pumped_early),
          pumped_early == 20);
    check($sformatf("all of them boosted, as the run never walks in (%0d)", boosted), boosted == 20);
    check($sformatf("the slip's late frame held after a held early frame (%0d)", pumped_late), pumped_late == 0);

    // An early run that turns back to the window stops its burst
    $display("early run walking back from far to near");
    restart();
    frames(slow_cycle(3, 3, 2, 3), 2);
    frames({repeat_flag("E", 3), repeat_flag("F", 6)}, 1);
    clear_counts();
    frames(repeat_flag("E", 16), 1);
    check($sformatf("the frame after the walk-in shows pumped, then retries only (%0d)", pumped_early),
          pumped_early == 4);
    check("the sign stays slow", dut.slow);

    // The first run of the step is cut short at FIRST_RUN - 1 frames
    // The step's first three frames pass the crossing of active unheld.
    $display("first run of the step, started early");
    active = 1'b0;
    frames("F", 4);
    active = 1'b1;
    frames("F", 2);
    clear_counts();
    frames(repeat_flag("F", 12), 1);
    check($sformatf("the first frame read, 7 more and a retry pumped (%0d)", pumped_early), pumped_early == 9);

    // A late run that no evidence ends turns after 128 frames
    // Far late frames after a slip from far early show a slow ring, so the
    // frames hold, but a slow ring crosses the late side within 100 frames.
    $display("late run of 140 far frames after a slip");
    restart();
    frames(repeat_flag("F", 6), 1);
    clear_counts();
    frames(repeat_flag("M", 140), 1);
    check($sformatf("the slip and the frames after the turn at 128 pumped (%0d)", pumped_late),
          pumped_late >= 8 && pumped_late <= 14);
    check("the sign is fast after the turn", !dut.slow);

    // Leaving acquisition drops the hold after the two-flop crossing
    $display("hold dropped on leaving acquisition");
    restart();
    frames({"F", "MM"}, 1);
    check("held after late frames", hold);
    active = 1'b0;
    frames("MM", 1);
    check("still held two frames after acquisition ends", hold);
    frames("M", 1);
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
