Acquisition bursts that overshoot or starve with the faster ring
================================================================

With the ring's 26-unit starve pairs the model's cold starts (75 to 95 MHz, four ring phases)
locked in 17 of 20 at typical, 10 of 20 at slow and 16 of 20 at fast. The rest ended at the
400-frame acquisition limit with cal_fail, except at fast, where every start at 75 MHz failed in
the band search (see the last section).

At typical, 75 MHz, ring 3.3 ns later, the early runs grew from 5 to 28 frames as the ring came
in. The hold pumped each run up to one frame short of the last run's length, so the 28-frame run
pumped 22 frames and carried the period from 1.697 ns to 1.654 ns against 1.667 ns, a frame about
100 ps fast against a timeout of 78 ps. The reference then went from early straight to late_first
with no inside frame between, so the sign stayed slow, every late frame was held, and the sign
turned only after 128 late frames. The other two failures at typical ran the same way.

At slow the pull-in was too weak. At 85 MHz the runs were 4 to 6 frames long, and of each run the
first frame was held after the late run and the last by the run rule, so 2 or 3 frames of 8 to
10 pumped, each by about 1.3 mV. vctrl reached 0.663 V of the 0.70 V needed when the limit came.

Cause
-----

A run of N early frames means that the reference crossed half a reference period in N frames,
so the ring is about Tref / 2N beyond the lead. One pumped frame moves the frame by beta times
the early charge time, about 8 ps at slow, 15 ps at typical and 32 ps at fast at the band the
search keeps. Far from the target a burst of N - 1 frames hardly shortens the next run. After a
run of 22 frames at typical, 75 MHz, the ring is about 300 ps a frame beyond the lead, and a burst
of 20 frames takes all of it, so the retries that follow carry the ring past the timeout. At fast
the same burst is twice the error. A ring that ends fast by more than the timeout jumps the window
in one frame, so no inside frame shows the new sign.

Fix
---

rtl/pull_in.sv keeps its rules (hold the wrong way, pump a run to one short of the last whole run,
pump every eighth frame past that) and adds three.

* A burst stops at 256 / N frames, N being the last whole run rounded down to a power of two, so
  a run of 16 to 31 frames allows 16 and a run of 64 to 127 allows 4. The eighth-frame retries
  go on past the cap.
* The sign turns after a wrong-way run two frames longer than the last whole right-way run. A
  slow ring's late run is never longer than the early run before it, and a fast ring's early run
  never longer than its late run, give or take one frame. The first run of the step starts
  anywhere and sets no length. The turn after 128 wrong-way frames stays for a run that follows
  a run over 126 frames.
* In the pumped frames of a burst the logic drives the trim to its end code, 0 while the ring is
  slow and 31 while it is fast (pull_in's boost, muxed onto the trim's idle code in
  rtl/mdll_logic.sv). The trim then adds 170 to 400 nA over the frame (by band and corner), about
  as much charge again as the detector's early pulse. Retries run without it, so that a ring
  walking back to the window does not gather speed past the timeout. A manual trim code turns the
  boost off, and so does a return from holdover, which re-enters acquisition with the kept code as
  a manual code.

The boost moves from the div8 domain into the trim register on the reference edge. Codes 16 and 31
differ in four bits, so a metastable select can tear the code, but only for one reference cycle,
while the trim current is only assisting the pump. The model steps the trim current at once. On
the schematic the trim takes 7 to 13 ns to come back after a hold (pump bench's resume run), so a
boosted frame there carries less charge. With the boost at codes 8 and 24 instead, about half the
current, the 20 slow cold starts still lock (slowest 16.67 us), and 66 of the 72 of the wider sweep.

Without the boost the logic changes alone lock 71 of 72 wider-sweep starts at typical but only 35
of 72 at slow. Raising Icp by band instead does not help: a re-scale by 1.2, 1.4 and 2 on the
committed hold logic still left 18 to 19 of 20 at typical and 13 to 16 of 20 at slow, because the
overshoot grows with the pump.

Results
-------

.. list-table::
   :header-rows: 1

   * - Model cold starts
     - Typical
     - Slow
     - Fast
   * - Blocks bench set (5 references, 4 phases), before
     - 17 of 20
     - 10 of 20
     - 16 of 20
   * - Blocks bench set, after
     - 20 of 20
     - 20 of 20
     - 16 of 20
   * - lock_time_us after
     - 17.125
     - 16.240
     - not given
   * - Longest acquisition of the bench set, before and after (reference cycles)
     - 400, 352
     - 400, 326
     - 275, 139
   * - Wider sweep (75 to 95 MHz by 2.5 MHz, 8 phases), before and after
     - 68, 72 of 72
     - 34, 72 of 72
     - 61, 61 of 72

The hold was also run on the three corners' parameters with one group scaled at a time (Icp by
0.75 and 1.3, lead and early charge by 0.75 and 1.3, timeout and late charge by 0.75 and 1.3,
C_int by 1.25) and on the fits of the earlier ring. Over those 24 sets the bench's 20 starts lock
in every start at typical and fast, apart from fast at 75 MHz, and in 19 of 20 at slow with C_int
1.25 and 18 of 20 with the earlier ring's slow fit. Before the change, the scaled slow sets locked
10 to 17 of 20 and the earlier ring's slow fit 7.

The loop's gain is untouched: loop_bw_mhz stays 3.92, 2.56 and 5.02 MHz at typical, slow and fast.
At the band the search keeps, beta is 0.22 to 0.24 at typical, 0.11 to 0.18 at slow and 0.25 to
0.28 at fast. The model's lowest beta, 0.085 at typical (band 0, 95 MHz) and 0.069 at slow
(band 4, 95 MHz), lies at lock points near the top of a band's table, where the ring's gain falls,
and no search keeps those bands at those references. A band weight cannot lift them, because the
fall is within one band (band 0 at typical goes from 0.163 at 75 MHz to 0.085 at 95 MHz), and a
common scale that lifts slow to 0.1 (1.45) puts fast at 0.42, over 0.35.

The logic bench on the committed typical case file still counts 5 failures, all outside
acquisition (the gap in the trim and the periods around a returning reference), and its 20 cold
starts lock within 15.85 us.

Fast at 75 MHz
--------------

At fast, band 0 runs at 583.6 MHz at v_low, over the 562.5 MHz that 30 counts allow at 75 MHz, so
the fourth window of the search counts 31 and sets cal_fail before acquisition starts. This holds
at 77.5 MHz too for three of eight phases. It is not an acquisition failure. Either band 0 comes
down by at least 3.6% at fast, or the confirming window accepts a count under 32 (the ring at v_low
is then still under the target). With that confirm rule the model locks 72 of 72 wider-sweep
starts at fast (slowest 16.89 us), and typical and slow are unchanged.

The figures are from the model fitted to the schematic blocks. The before figures use the
parameter files of a blocks bench run at each corner on the parent commit, the after figures the
runs acq-blocks-typical, acq-blocks-slow and acq-blocks-fast on this one (the same parameters),
all outside CI. The transistor loop at typical (loop bench run acq-loop-typical, schematic, logic
co-simulated, 275 frames) still locks with the new hold, at 2.39 us, with a static phase error
of 37.5 ps and a spur of -31.7 dBc as before. That run presets the trim as a manual code, so the
boost has not yet acted on transistors.
