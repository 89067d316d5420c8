Acquisition sign from the reference's place in the frame
========================================================

The acquisition hold in rtl/pull_in.sv pumps the frames whose flag matches the sign of the rate
error and holds the others. It now takes that sign only from evidence of how the reference moves
through the frame, and it reads the reference itself to get it. div8 rises about 1.2 ring cycles
ahead of the own edge (6.68 to 6.88 ring cycles after the injected edge, dividers bench at 600
and 760 MHz over the three corners). A flop on that edge samples ref_clk, and a second flop on
the falling edge, half a frame later, gives it time to settle. Each flagged frame is then placed
in one of four parts of the frame.

.. list-table::
   :header-rows: 1

   * - Place
     - Flag
     - Reference at div8's rise
     - Reference's rise against the own edge
   * - near early
     - early
     - low
     - ahead by more than the lead and less than 1.2 ring cycles
   * - far early
     - early
     - high
     - ahead by more than 1.2 ring cycles
   * - near late
     - late_first
     - low
     - behind by more than the timeout and less than half a period less 1.2 ring cycles
   * - far late
     - late_first
     - high
     - behind by more than half a period less 1.2 ring cycles, just past a slip

A slow ring moves the reference earlier in every frame, by the rate error less the lead in early
frames and by the rate error plus the timeout in late ones, and a fast ring moves it later. So it
walks through the places in a fixed order, and a step from one place to the next shows the sign.

.. list-table::
   :header-rows: 1

   * - Two frames in a row
     - Sign shown
   * - clean, then late; near early, then near late (a jump over the window); near late, then far
       late; far late, then far early (a slip)
     - fast
   * - clean, then early; near late, then near early; near early, then far early; far early, then
       far late (a slip)
     - slow

A change from early straight to late is no evidence alone, because a slow ring slips that way
once the reference leads the opening by more than half a period. The earlier rule turned after a
late run two frames longer than the last early run, which a slipping slow ring also shows, and
otherwise held late frames for 128 frames, even after a long early run that had left the ring
fast. The place is read a frame after its flags, so a turn comes one frame after the
evidence. A sample on a moving reference edge can only move a frame between two neighbouring
places, and none of those steps is in the table, so either reading is harmless. A start more than
1.2 ring cycles a frame slow (about 15%) can slip into near late, which shows nothing.

Hold and burst
--------------

Acquisition starts slow, because the search keeps a slow band. Every wrong-way frame holds the
next one, so after a slip only the slip's own late frame pumps down, with the boost on. The frame
that the last wrong-way run predicts to be the first right-way one pumps with the boost. If it is
late after all, the boost takes back most of its charge (0.07 stage delays net at typical, 0.11 at
slow), and the rest of the run holds. A right-way run pumps up to 256 frames over the last run's
length, as before, and stops at once when it moves from far to near, because the ring is then
within the lead of the target. Past that, retries pump every eighth frame, every fourth from the
32nd, every other from the 64th and every frame from the 128th, and they carry the boost until
the run has walked back in. A wrong-way run that no evidence ends turns after 128 frames, longer
than any slow ring's late run (half a period at the timeout a frame is under 100 frames).

Results
-------

The model cold starts now come from 48 starting phases at each of five references at every
corner, band search included (lock_time in python/mdll/model.py, the model testbench's
cold_sweep case). The references are 75 and 95 MHz and three band switches between them, where
the fastest band that the search can keep reads 30 or 31 counts by phase, so that the starts
reach the slowest bands that the search can give. The parameters are the blocks bench's fit at
each corner (runs blocks-typical, blocks-slow and blocks-fast on the schematic netlists).

.. list-table::
   :header-rows: 1

   * - Model cold starts
     - Typical
     - Slow
     - Fast
   * - Locked, rule before
     - 238 of 240
     - 223 of 240
     - 233 of 240
   * - Locked, this rule
     - 240 of 240
     - 240 of 240
     - 240 of 240
   * - lock_time_us
     - 16.360
     - 16.205
     - 16.920
   * - Slowest start
     - 75 MHz, ring 48.28 ns later
     - 78.92 MHz, ring 29.79 ns later
     - 75 MHz, ring 48.97 ns later
   * - Starts, slow at v_low
     - 4.0 to 11.3%
     - 4.7 to 13.8%
     - 2.7 to 10.1%
   * - Longest acquisition (reference cycles)
     - 223
     - 285
     - 157

Before the change, at slow, 85.87 MHz, the late run of each slip outlasted the early run before
it, so the rule turned the sign in every slip. Each slip then pumped 5 late frames down and held
10 early ones, and the step ended at its 400-cycle limit with cal_fail. At slow, 94.05 MHz, early
runs of 104 to 130 frames walked back to the window on eighth-frame retries and reached it only
after the limit. The fast failures were all at 75 MHz, in the band search (design note "Band 0
confirmed on a count of the target"). The before figures come from the same starts and parameters
with the rule of the parent commit and the select counter's div8 at its earlier place in the model.

A sweep takes 10 to 14 s of wall time and about 20 s of CPU a corner on two workers.

Pull-in budget
--------------

The plan budgets about 330 of the 400 acquisition frames for a pull-in from 15% slow at beta 0.1.
In tb_pull_in_loop, which closes the logic around a frame model with the typical corner's figures
at band 4 (lead 0.37, timeout 0.50, early charge 0.48, late charge 0.57 and boost 0.50 stage
delays), that pull-in takes 308 to 343 frames over eight reference phases, 327 on average, and the
step ends within 352 to 387 reference cycles. On the model from preset starts (scripts/pull_in_sweep.py,
run acq-pull-in, worst of four ring shifts) you get the following reference cycles in acquisition.

.. list-table::
   :header-rows: 1

   * - Start 15% slow
     - Typical
     - Slow
     - Fast
   * - Fitted beta (0.155 to 0.281)
     - 206 to 246
     - 284 to 304
     - 150 to 187
   * - Beta 0.1
     - 348 to 387
     - 7 of 12 starts over 400
     - 254 to 274
   * - Beta 0.1, 12% slow
     - 269 to 282
     - 329 to 334
     - 205 to 212

At beta 0.1 the slow corner misses. Its fit has a lead of 0.19 to 0.23 stage delays and an early
charge of 0.33 to 0.36, so an early frame with the boost moves the ring by 0.85 stage delays times
beta against 0.95 to 1.02 at typical. From 15% slow the slips alone took about 300 frames in these
runs, before the walk back to the window and the 16 clean frames. The hold cannot give this back,
because the late frames must hold, so only a longer lead or more charge a frame at slow would
close it. At its fitted beta, the slow corner's worst pull-in from 15% slow is 304 cycles, and
the band search never starts it more than 13.8% slow.

Tests
-----

tb_pull_in checks each rule on flag sequences, among them a slow ring slipping with and without a
clean frame, late places read either way at their border, a 172-frame early run straight into
near late frames (the sign turns a frame later and the late frames pump from the next one, where
the earlier rule held them for 128 frames), a fast ring, a wrong turn undone by the next slip and
the burst cap. tb_pull_in_loop runs the ring 10% slow at 75 MHz with beta 0.2, a lead of 92 ps and
a timeout of 128 ps, where a turn at each slip would pump any start over 4.9% slow slower. Every
start settles within 119 frames with no turn while the ring is slow, and no frame runs slower than
the fifth by more than one boosted late frame's charge.

The figures are from the model, with the logic's RTL, outside CI.
