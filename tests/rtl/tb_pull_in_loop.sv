`timescale 1ps/1ps
// Acquisition pull-in on a frame model of the loop

module tb_pull_in_loop;

  // div8 edges after the injected edge, in ring cycles (dividers bench at typical)
  localparam real DIV8_FALL = 2.74;
  localparam real DIV8_RISE = 6.77;
  localparam int  CLEAN_FRAMES = 16;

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

  // Reference, with a whole number of ps a half period
  real    ref_period = 13334.0;
  longint ref_half = 6667;
  real    last_rise = 0.0;
  initial begin
    #1000;
    forever begin
      ref_clk = 1'b1;
      last_rise = $realtime;
      #(ref_half) ref_clk = 1'b0;
      #(ref_half);
    end
  end

  task automatic set_reference(input real period);
    ref_half = longint'(period / 2.0);
    ref_period = 2.0 * real'(ref_half);
  endtask

  // Loop figures in ps: window lead, timeout, the detector's charge time in
  // early and late frames, the boost's charge over a frame, and beta
  real lead;
  real timeout;
  real early_charge;
  real late_charge;
  real boost_charge;
  real beta;

  // Results of one run; the slowest frame is taken from the fifth frame, once the hold acts
  int  frames_run;
  int  first_settled;
  real settled_cycles;
  int  late_pumped;
  int  slips;
  int  wrong_turns;
  real slowest_frame;
  real reached;

  // One acquisition from a frame length and a reference phase
  // Each frame opens the window lead before the own edge. A reference high
  // at the opening injects there (early), one that rises before the timeout
  // injects where it rises, and otherwise the own edge passes the timeout
  // late (late_first). The detector's charge, and the boost's when it is on,
  // move the next frame by beta times their charge time. div8 falls and rises
  // a fixed number of ring cycles after the injected edge.
  task automatic acquire(input real start_frame, input real start_phase, input int limit);
    real own;
    real frame;
    real opening;
    real decided;
    real charge;
    real cycle;
    real time_now;
    byte kind;
    byte last_kind;
    int  clean_run;
    bit  was_slow;
    real last_frame;
    real started;

    #1 rst_n = 1'b0;
    active = 1'b0;
    #(ref_period);
    rst_n = 1'b1;
    frame = start_frame;
    own = $realtime + start_phase * ref_period + frame;
    frames_run = 0;
    first_settled = -1;
    settled_cycles = -1.0;
    late_pumped = 0;
    slips = 0;
    wrong_turns = 0;
    slowest_frame = frame;
    clean_run = 0;
    was_slow = 1'b1;
    last_frame = frame;
    started = $realtime;
    last_kind = "I";
    active = 1'b1;

    while (frames_run < limit && first_settled < 0) begin
      // decide the frame at the window
      opening = own - lead;
      time_now = $realtime;
      #(opening - time_now);
      if (ref_clk) begin
        kind = "E";
        decided = opening;
        charge = early_charge;
      end else if (last_rise + ref_period < own + timeout) begin
        kind = "I";
        decided = last_rise + ref_period;
        charge = own - decided;
      end else begin
        kind = "L";
        decided = own + timeout;
        charge = -late_charge;
      end
      time_now = $realtime;
      #(decided - time_now);
      early = kind == "E";
      late_first = kind == "L";

      // pump unless held
      if (!hold) begin
        if (boost) charge += boost_up ? boost_charge : -boost_charge;
        frame -= beta * charge;
        late_pumped += kind == "L";
      end

      // a turn to fast needs a fast ring in one of the frames its evidence came from
      if (was_slow && !dut.slow && frame > ref_period && last_frame > ref_period) wrong_turns++;
      was_slow = dut.slow;
      last_frame = frame;
      if (frames_run == 4) begin
        slowest_frame = frame;
        reached = frame;
      end
      if (frames_run >= 4 && frame > slowest_frame) slowest_frame = frame;
      if (last_kind == "E" && kind == "L") slips++;
      clean_run = kind == "I" ? clean_run + 1 : 0;
      if (clean_run == CLEAN_FRAMES) begin
        first_settled = frames_run - CLEAN_FRAMES + 1;
        settled_cycles = ($realtime - started) / ref_period;
      end
      last_kind = kind;
      frames_run++;

      // div8 edges, then the next own edge
      cycle = frame / 8.0;
      time_now = $realtime;
      #(decided + DIV8_FALL * cycle - time_now) div8 = 1'b0;
      time_now = $realtime;
      #(decided + DIV8_RISE * cycle - time_now) div8 = 1'b1;
      own = decided + frame;
    end
    active = 1'b0;
  endtask

  // Loop figures in stage delays of the locked ring
  task automatic set_figures(real lead_stages, real timeout_stages, real early_stages, real late_stages,
                             real boost_stages, real gain);
    lead = lead_stages * ref_period / 80.0;
    timeout = timeout_stages * ref_period / 80.0;
    early_charge = early_stages * ref_period / 80.0;
    late_charge = late_stages * ref_period / 80.0;
    boost_charge = boost_stages * ref_period / 80.0;
    beta = gain;
  endtask

  initial begin
    int  worst;
    int  total;
    real longest;
    bit  all_settled;
    int  turns;
    bit  never_slower;

    // A slow ring slips, with the figures of the case worked by hand
    // 75 MHz, 10% slow, beta 0.2, lead 92 ps, timeout 128 ps. A sign turn at
    // each slip would pump the ring slower for any start over 4.9% slow. The
    // first frames, before the hold acts, may pump late frames down.
    $display("ring 10%% slow at 75 MHz, beta 0.2, lead 92 ps, timeout 128 ps, over 8 reference phases");
    set_reference(13333.0);
    lead = 92.0;
    timeout = 128.0;
    early_charge = 92.0;
    late_charge = 128.0;
    boost_charge = 92.0;
    beta = 0.2;
    all_settled = 1'b1;
    turns = 0;
    never_slower = 1'b1;
    worst = 0;
    for (int phase = 0; phase < 8; phase++) begin
      acquire(ref_period / 0.9, real'(phase) / 8.0, 400);
      all_settled &= first_settled >= 0;
      turns += wrong_turns;
      never_slower &= slowest_frame <= reached + beta * (late_charge - boost_charge) + 0.01;
      if (first_settled > worst) worst = first_settled;
      $display("  phase %0d/8: settled from frame %0d, %0d slips, %0d late frames pumped, slowest %.1f ps over the fifth frame",
               phase, first_settled, slips, late_pumped, slowest_frame - reached);
    end
    check($sformatf("every start settles, the slowest from frame %0d", worst), all_settled);
    check($sformatf("no turn to fast while the ring is slow (%0d)", turns), turns == 0);
    check("no frame runs slower than the fifth by more than a boosted late frame's charge", never_slower);

    // Pull-in budget from 15% slow at beta 0.1
    // Figures of the typical corner's fit at band 4 (lead 0.37, timeout 0.5,
    // early charge 0.48, late charge 0.57 and boost 0.5 stage delays). The
    // step ends 16 clean frames after the pull-in, within 400 reference cycles.
    $display("ring 15%% slow at 85 MHz, beta 0.1, typical figures, over 8 reference phases");
    set_reference(11765.0);
    set_figures(0.37, 0.50, 0.48, 0.57, 0.50, 0.1);
    all_settled = 1'b1;
    turns = 0;
    worst = 0;
    total = 0;
    longest = 0.0;
    for (int phase = 0; phase < 8; phase++) begin
      acquire(ref_period / 0.85, real'(phase) / 8.0, 400);
      all_settled &= first_settled >= 0 && settled_cycles <= 400.0;
      turns += wrong_turns;
      total += first_settled;
      if (first_settled < 0 || first_settled > worst) worst = first_settled < 0 ? 400 : first_settled;
      if (settled_cycles > longest) longest = settled_cycles;
      $display("  phase %0d/8: settled from frame %0d, step over after %.0f reference cycles, %0d slips", phase,
               first_settled, settled_cycles, slips);
    end
    check($sformatf("every start ends the step within 400 reference cycles (longest %.0f)", longest), all_settled);
    check($sformatf("pull-in in %.0f frames on average, within 330, the slowest %0d", real'(total) / 8.0, worst),
          real'(total) / 8.0 <= 330.0);
    check($sformatf("no turn to fast while the ring is slow (%0d)", turns), turns == 0);

    // A ring that starts fast turns the sign and pulls in
    $display("ring 5%% fast at 85 MHz, beta 0.2, typical figures, over 8 reference phases");
    set_figures(0.37, 0.50, 0.48, 0.57, 0.50, 0.2);
    all_settled = 1'b1;
    worst = 0;
    for (int phase = 0; phase < 8; phase++) begin
      acquire(ref_period / 1.05, real'(phase) / 8.0, 400);
      all_settled &= first_settled >= 0;
      if (first_settled < 0 || first_settled > worst) worst = first_settled < 0 ? 400 : first_settled;
    end
    check($sformatf("every start settles, the slowest from frame %0d", worst), all_settled);

    $display("tb_pull_in_loop: %0d checks, %0d failed", checks, failures);
    if (failures != 0)
      $fatal(1, "tb_pull_in_loop FAILED");
    $display("tb_pull_in_loop PASSED");
    $finish;
  end

  // Watchdog
  initial begin
    #(64'd400_000_000_000);
    $fatal(1, "tb_pull_in_loop timed out");
  end

endmodule
