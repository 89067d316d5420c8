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

  int failures = 0;
  int checks = 0;

  // Pumped frames of each kind, counted at the window
  int pumped_early;
  int pumped_late;
  int pumped_clean;

  pull_in dut (
    .div8       (div8),
    .rst_n      (rst_n),
    .active     (active),
    .early      (early),
    .late_first (late_first),
    .hold       (hold)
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

    // A fast ring runs the other way round
    $display("fast ring, runs of 6 late and 5 early frames");
    restart();
    frames({"I", repeat_flag("L", 6), repeat_flag("E", 5)}, 2);
    clear_counts();
    frames({"I", repeat_flag("L", 6), repeat_flag("E", 5)}, 8);
    check($sformatf("no early frame pumped (%0d)", pumped_early), pumped_early == 0);
    check($sformatf("five late frames of six pumped a run (%0d in 8 runs)", pumped_late), pumped_late == 40);

    // Far from the target no frame is inside, and the start is taken as slow
    $display("slow ring with no inside frame");
    restart();
    frames({repeat_flag("E", 4), repeat_flag("L", 3)}, 2);
    clear_counts();
    frames({repeat_flag("E", 4), repeat_flag("L", 3)}, 8);
    check($sformatf("no late frame pumped (%0d)", pumped_late), pumped_late == 0);
    check($sformatf("two early frames of four pumped a run (%0d in 8 runs)", pumped_early), pumped_early == 16);

    // A run far longer than the last one still pumps every eighth frame
    $display("early run of 38 frames after runs of 6");
    restart();
    frames({"I", repeat_flag("E", 6), repeat_flag("L", 5)}, 2);
    clear_counts();
    frames({"I", repeat_flag("E", 38), repeat_flag("L", 5)}, 1);
    check($sformatf("5 early frames and 4 retries pumped (%0d)", pumped_early), pumped_early == 9);
    check($sformatf("no late frame pumped (%0d)", pumped_late), pumped_late == 0);

    // A late run longer than a slow ring allows turns the sign
    $display("late run of 140 frames with no inside frame");
    restart();
    frames("EEE", 1);
    clear_counts();
    frames(repeat_flag("L", 140), 1);
    check($sformatf("first late frame, then 7 and one retry after the turn pumped (%0d)", pumped_late),
          pumped_late == 9);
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
