// Acquisition pump hold

module pull_in #(
  parameter int unsigned RUN_BITS    = 9,
  parameter int unsigned FIRST_RUN   = 8,
  parameter int unsigned RUN_CHARGE  = 256,
  parameter int unsigned RETRY_LOG2  = 3,
  parameter int unsigned TURN_FRAMES = 128
) (
  input  logic div8,
  input  logic rst_n,
  input  logic active,
  input  logic early,
  input  logic late_first,
  output logic hold,
  output logic boost,
  output logic boost_up
);

  localparam int unsigned TURN_BITS = $clog2(TURN_FRAMES);
  localparam logic [RUN_BITS-1:0] RUN_FULL = '1;

  logic                 active_meta;
  logic                 running;
  logic                 slow;
  logic                 was_early;
  logic                 was_late;
  logic                 was_clean;
  logic                 clean;
  logic                 right_way;
  logic                 wrong_way;
  logic [RUN_BITS-1:0]  run;
  logic [RUN_BITS-1:0]  run_next;
  logic [RUN_BITS-1:0]  last_run;
  logic [RUN_BITS-1:0]  run_cap;
  logic                 seen_other;
  logic                 run_whole;
  logic                 run_over;
  logic                 retry;
  logic [TURN_BITS-1:0] wrong_run;
  logic                 turn;

  // Frames with the flag that matches the sign of the error pump the right way
  assign clean     = !early && !late_first;
  assign right_way = slow ? early : late_first;
  assign wrong_way = slow ? late_first : early;

  // Cap the pumped frames of a run at RUN_CHARGE over the last run's length
  // A run of N frames means that the reference crossed half a reference period
  // in N frames, so the ring is about Tref / 2N beyond the lead. A longer burst
  // carries it past the timeout on the other side. The power of two at or
  // under N stands in for N.
  always_comb begin
    run_cap = RUN_FULL;
    for (int bit_index = 0; bit_index < RUN_BITS; bit_index++)
      if (last_run[bit_index] && (RUN_CHARGE >> bit_index) < 2 ** RUN_BITS)
        run_cap = RUN_BITS'(RUN_CHARGE >> bit_index);
  end

  // Pump a run from its second frame to one short of the last run's length
  // A run as long as the last one ends in a wrong-way frame, which would pump
  // before its flag is read. Past that, or past the cap, every eighth frame
  // still pumps, so that a ring that sits one lead slow keeps moving.
  assign run_next = !right_way ? '0 : (run == RUN_FULL ? run : run + 1'b1);
  assign run_over = {1'b0, run_next} + (RUN_BITS+1)'(2) > {1'b0, last_run} || run_next > run_cap;
  assign retry    = run_next[RETRY_LOG2-1:0] == '0;

  // Turn the sign after a wrong-way run two frames longer than the last whole
  // right-way run, or after 128 wrong-way frames in a row
  // A slow ring's late run is never longer than the early run before it, and
  // a fast ring's early run never longer than its late run, give or take one
  // frame. The first run of a step starts anywhere, so it does not count.
  assign turn = wrong_way
                && (wrong_run == TURN_BITS'(TURN_FRAMES - 1)
                    || (RUN_BITS+1)'(wrong_run) + 1'b1 >= (RUN_BITS+1)'(last_run) + (RUN_BITS+1)'(2));

  // Drive the trim to its end code in the pumped frames of a burst
  // The trim current then adds about one more burst's charge a frame. The
  // eighth-frame retries are left without it, to keep a ring that is walking
  // back to the window from gathering speed past the timeout.
  assign boost_up = slow;

  // Carry the step across
  always_ff @(negedge div8 or negedge rst_n) begin
    if (!rst_n) begin
      active_meta <= 1'b0;
      running     <= 1'b0;
    end else begin
      active_meta <= active;
      running     <= active_meta;
    end
  end

  // Read the flags once a frame on the falling edge of div8
  // That edge comes mid-frame, well after the window has set the flags and
  // well before the next window, so the hold never cuts a detector pulse.
  always_ff @(negedge div8 or negedge rst_n) begin
    if (!rst_n) begin
      slow       <= 1'b1;
      was_early  <= 1'b0;
      was_late   <= 1'b0;
      was_clean  <= 1'b0;
      run        <= '0;
      last_run   <= RUN_BITS'(FIRST_RUN);
      seen_other <= 1'b0;
      run_whole  <= 1'b0;
      wrong_run  <= '0;
      hold       <= 1'b0;
      boost      <= 1'b0;
    end else if (!running) begin
      slow       <= 1'b1;
      was_early  <= 1'b0;
      was_late   <= 1'b0;
      was_clean  <= 1'b0;
      run        <= '0;
      last_run   <= RUN_BITS'(FIRST_RUN);
      seen_other <= 1'b0;
      run_whole  <= 1'b0;
      wrong_run  <= '0;
      hold       <= 1'b0;
      boost      <= 1'b0;
    end else if (turn) begin
      slow       <= !slow;
      was_early  <= early;
      was_late   <= late_first;
      was_clean  <= clean;
      run        <= '0;
      last_run   <= RUN_BITS'(FIRST_RUN);
      seen_other <= 1'b0;
      run_whole  <= 1'b0;
      wrong_run  <= '0;
      hold       <= 1'b0;
      boost      <= 1'b0;
    end else begin
      hold      <= wrong_way || (right_way && run_over && !retry);
      boost     <= right_way && !run_over;
      was_early <= early;
      was_late  <= late_first;
      was_clean <= clean;
      run       <= run_next;
      wrong_run <= wrong_way ? wrong_run + 1'b1 : '0;
      if (!right_way)
        seen_other <= 1'b1;
      if (right_way && run == '0)
        run_whole <= seen_other;
      if (!right_way && run != '0 && run_whole)
        last_run <= run;

      // Take the sign from the flags next to a frame with neither
      // The search leaves the ring slow, so acquisition starts slow.
      if ((was_clean && early) || (was_late && clean))
        slow <= 1'b1;
      else if ((was_clean && late_first) || (was_early && clean))
        slow <= 1'b0;
    end
  end

endmodule
