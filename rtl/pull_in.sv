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
  input  logic ref_clk,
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
  logic                 ref_rise_sample;
  logic                 far;
  logic                 slow;
  logic                 was_early;
  logic                 was_late;
  logic                 was_clean;
  logic                 prior_early;
  logic                 prior_late;
  logic                 prior_far;
  logic [1:0]           known;
  logic                 clean;
  logic                 right_way;
  logic                 wrong_way;
  logic                 near_early;
  logic                 far_early;
  logic                 near_late;
  logic                 far_late;
  logic                 prior_near_early;
  logic                 prior_far_early;
  logic                 prior_near_late;
  logic                 prior_far_late;
  logic                 fast_seen;
  logic                 slow_seen;
  logic                 walking_in;
  logic                 walked;
  logic [RUN_BITS-1:0]  run;
  logic [RUN_BITS-1:0]  run_next;
  logic [RUN_BITS-1:0]  last_run;
  logic [RUN_BITS-1:0]  run_cap;
  logic                 seen_other;
  logic                 run_whole;
  logic                 run_over;
  logic                 retry;
  logic [TURN_BITS-1:0] wrong_run;
  logic [TURN_BITS-1:0] last_wrong;
  logic                 released;
  logic                 release_now;
  logic                 turn;

  // Sample the reference where div8 rises
  // div8 rises about 1.2 ring cycles ahead of the own edge (6.77 cycles after
  // the injected edge, dividers bench at typical). The second flop, on the
  // falling edge that reads the flags, gives the sample half a frame to
  // settle, so each frame's place is read one frame after its flags.
  always_ff @(posedge div8 or negedge rst_n) begin
    if (!rst_n)
      ref_rise_sample <= 1'b0;
    else
      ref_rise_sample <= ref_clk;
  end

  // Place the last two flagged frames
  // A reference high 1.2 ring cycles ahead of the own edge has risen more
  // than that ahead of it (far early), or, in a late frame, lags the own edge
  // by more than half a period less that (far late, just past a slip). A
  // sample on a moving reference edge moves a frame only between neighbouring
  // places, which no rule below reads as a sign.
  assign near_early       = was_early && !far;
  assign far_early        = was_early && far;
  assign near_late        = was_late && !far;
  assign far_late         = was_late && far;
  assign prior_near_early = prior_early && !prior_far;
  assign prior_far_early  = prior_early && prior_far;
  assign prior_near_late  = prior_late && !prior_far;
  assign prior_far_late   = prior_late && prior_far;

  // Read the sign from where the reference moves in the frame
  // A slow ring moves the reference earlier in every frame and a fast one
  // later, by the rate error less the lead in early frames and plus the
  // timeout in late ones. A late frame after a clean one, a jump over the
  // window from near early to near late, a late frame moving from near to far
  // and a slip from far late to far early only come from a fast ring, and
  // their mirror images only from a slow one. A change from early straight to
  // late shows nothing alone, because a slow ring slips that way once the
  // reference leads the opening by more than half a period.
  assign fast_seen = (known[0] && was_clean && late_first)
                     || (known[1] && ((prior_near_early && near_late)
                                      || (prior_near_late && far_late)
                                      || (prior_far_late && far_early)));
  assign slow_seen = (known[0] && was_clean && early)
                     || (known[1] && ((prior_near_late && near_early)
                                      || (prior_near_early && far_early)
                                      || (prior_far_early && far_late)));

  // A right-way run moving back towards the window has a ring within the
  // lead (or the timeout) of the target, which needs no more than retries.
  assign walking_in = known[1] && (slow ? (prior_far_early && near_early)
                                        : (prior_far_late && near_late));

  // Frames with the flag that matches the sign of the error pump the right way
  assign clean     = !early && !late_first;
  assign right_way = slow ? early : late_first;
  assign wrong_way = slow ? late_first : early;

  // Cap the pumped frames of a run at RUN_CHARGE over the last run's length
  // A run of N frames means that the reference crossed half a reference period
  // in N frames, so the ring is about Tref / 2N beyond the lead. A longer burst
  // carries it past the timeout on the other side. The power of two at or
  // under N stands in for N. A first run, whose start is anywhere, pumps at
  // most FIRST_RUN - 1 frames.
  always_comb begin
    run_cap = RUN_FULL;
    for (int bit_index = 0; bit_index < RUN_BITS; bit_index++)
      if (last_run[bit_index] && (RUN_CHARGE >> bit_index) < 2 ** RUN_BITS)
        run_cap = RUN_BITS'(RUN_CHARGE >> bit_index);
    if (!run_whole && run_cap > RUN_BITS'(FIRST_RUN - 1))
      run_cap = RUN_BITS'(FIRST_RUN - 1);
  end

  // Pump a run up to the cap, then retry
  // Past the cap, or once the run walks in, only retries pump: every eighth
  // frame, every fourth from the 32nd, every other from the 64th and every
  // frame from the 128th, so that a ring that sits one lead slow keeps moving
  // however low beta is.
  assign run_next = !right_way ? '0 : (run == RUN_FULL ? run : run + 1'b1);
  assign run_over = run_next > run_cap || walked || walking_in;
  assign retry    = run_next[RETRY_LOG2-1:0] == '0
                    || (run_next >= RUN_BITS'(32) && run_next[1:0] == '0)
                    || (run_next >= RUN_BITS'(64) && run_next[0] == '0)
                    || run_next >= RUN_BITS'(128);

  // Release the frame that the last wrong-way run says comes first after it
  // A wrong-way frame holds the next one, which would hold the first frame of
  // every right-way run. Late runs grow slowly as a slow ring comes in, so
  // once a run has lasted as long as the last one, the next frame pumps, with
  // the boost. If it is wrong-way after all, the boost takes back most of its
  // charge, and the rest of the run holds.
  assign release_now = wrong_way && !released && last_wrong > 1 && wrong_run + 1'b1 >= last_wrong;

  // Turn on evidence of the other sign, or after TURN_FRAMES wrong-way frames
  // A slow ring's late run crosses half a period by at least the timeout a
  // frame, so it ends well within TURN_FRAMES, and no hold outlasts a run
  // that the step's limit leaves room for.
  assign turn = slow ? fast_seen : slow_seen;

  // Drive the trim to its end code in the pumped frames of a burst
  // The trim current then adds about one more burst's charge a frame. Retries
  // carry it only while the run has not walked in, to keep a ring that is
  // walking back to the window from gathering speed past the timeout.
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
      far         <= 1'b0;
      slow        <= 1'b1;
      was_early   <= 1'b0;
      was_late    <= 1'b0;
      was_clean   <= 1'b0;
      prior_early <= 1'b0;
      prior_late  <= 1'b0;
      prior_far   <= 1'b0;
      known       <= '0;
      run         <= '0;
      last_run    <= RUN_BITS'(FIRST_RUN);
      seen_other  <= 1'b0;
      run_whole   <= 1'b0;
      walked      <= 1'b0;
      wrong_run   <= '0;
      last_wrong  <= '0;
      released    <= 1'b0;
      hold        <= 1'b0;
      boost       <= 1'b0;
    end else begin
      far         <= ref_rise_sample;
      was_early   <= early;
      was_late    <= late_first;
      was_clean   <= clean;
      prior_early <= was_early;
      prior_late  <= was_late;
      prior_far   <= far;
      known       <= {known[0], 1'b1};

      if (!running) begin
        slow       <= 1'b1;
        known      <= '0;
        run        <= '0;
        last_run   <= RUN_BITS'(FIRST_RUN);
        seen_other <= 1'b0;
        run_whole  <= 1'b0;
        walked     <= 1'b0;
        wrong_run  <= '0;
        last_wrong <= '0;
        released   <= 1'b0;
        hold       <= 1'b0;
        boost      <= 1'b0;
      end else if (turn || wrong_run == TURN_BITS'(TURN_FRAMES - 1) && wrong_way) begin
        slow       <= !slow;
        run        <= '0;
        last_run   <= RUN_BITS'(FIRST_RUN);
        seen_other <= 1'b0;
        run_whole  <= 1'b0;
        walked     <= 1'b0;
        wrong_run  <= '0;
        last_wrong <= '0;
        released   <= 1'b0;
        hold       <= 1'b0;
        boost      <= 1'b0;
      end else begin
        hold      <= (wrong_way && !release_now) || (right_way && run_over && !retry);
        boost     <= (right_way && (!run_over || (retry && !walked && !walking_in))) || release_now;
        if (wrong_way && release_now)
          released <= 1'b1;
        else if (!wrong_way)
          released <= 1'b0;
        if (!wrong_way && wrong_run != '0 && seen_other)
          last_wrong <= wrong_run;
        run       <= run_next;
        wrong_run <= wrong_way ? wrong_run + 1'b1 : '0;
        if (!right_way)
          seen_other <= 1'b1;
        if (right_way && run == '0)
          run_whole <= seen_other;
        if (!right_way && run != '0 && run_whole)
          last_run <= run;
        if (!right_way)
          walked <= 1'b0;
        else if (walking_in)
          walked <= 1'b1;
      end
    end
  end

endmodule
