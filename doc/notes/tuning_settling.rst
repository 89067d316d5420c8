Tuning plateaus read while the control stage recovered
======================================================

The ring tuning runs (``mdll.ring``) give every figure that the model, the band search and the
lock points take from the ring: the band rows, the gain bench's lock point and gain, the low
edge, the kept band's tuning in the holdover bench and the settling run's fit. Each run holds
the ring at one control level and steps the band code through plateaus, and the rate of each
plateau is read from fb.

What failed
-----------

The runs read rates that were still moving. A plateau was 12 ns after each step of vctrl plus
five cycles, and the rate came from its last four. At the end of a run's first plateau the rate
was still rising 0.4 % a cycle, and about 0.1 % a cycle after a step of vctrl.

- Band 4 at typical read 596.8 MHz at v_low alone and 612.0 MHz settled. Band 7 at slow read
  698.7 MHz alone and 718.1 MHz settled, either side of the search's 712.5 MHz, which turned
  the settling run's search from band 7 to band 6.
- Two runs of the same corner read band 4 at 0.5 V as 612.8 MHz (every band at one level) and
  597.7 MHz (one band at eight levels).
- The ring bench read band 4 at 1489.8 ps a cycle at 0.6172 V, where the whole loop deck's
  ring settles at 1474.0 ps, and the holdover bench's loop settled 16.2 mV (typical), 21.9 mV
  (slow) and 8.0 mV (fast) below the ring bench's lock point of the kept band.

The settling run worked round it by repeating the first plateau of each run two more times and
every later level once.

Cause
-----

The control stage (ring_vtoi) drives vp, the gate of 249 units of starve pfet and a MIM, from
a diode-connected pfet. Any disturbance of vp recovers with a time constant of about 8 ns, 5 to
10 ring cycles, and takes 40 to 60 ns to come within 0.05 % of the rate. A plateau of 12 ns and
five cycles saw less than half of that.

Two disturbances start it. A step of vctrl moves the control current at once and vp follows
with that time constant (0.1 V moves the rate about 8 %). The run's start is the other: uic
leaves every node without an initial condition at 0 V, and the drains of the starve pfets rise
to vdd in the first picoseconds. Their gate charge lifts vp by 33 mV (typical, band 4,
0.6172 V), and the first cycles run 7 to 8 % slow.

The control stage's operating point from the ring_bias deck is its switching average: vp
averages 1.1958 V over settled cycles against 1.1957 V at the operating point. What took about
50 ns was the recovery from the start's kick, not a move of the average. The bench's bias and
loads are the macro's. With the pump on ibias, v_low and vctrl and the sampler on inj, own and
samp, the settled period stayed at 1471.2 ps, and with injection enabled and no reference the
ordinary cycles stayed at 1470.3 to 1471.1 ps.

Fix
---

- Every tuning run holds one control level and steps the bands inside it. A new run settles
  about as fast as a step of vctrl (35 to 45 ns against 38 to 42 ns for steps of 0.08 and
  0.1 V), and runs of different levels can share the cores.
- The first plateau settles for 20 cycles of band 0's guessed rate at the run's level (24 to
  46 ns), and a band step for half a cycle, because it does not move vp.
- The drains of the ring's pfets on vp start at vdd, found in the netlist by ``drain_conditions``.
  The start then kicks the rate 4 to 6 % fast instead of 7 to 8 % slow and settles 6 to 10 ns
  sooner.
- A plateau is read over its last two 3-cycle windows. The rate is the last window's, and it
  counts only when the two windows agree within 0.05 %. A run with any plateau past that is made
  once more with twice the settling, and fails if it misses again. A plateau with fewer than
  seven edges after its settling fails as before.
- ngspice solves the tuning runs with KLU, which gives the same edges within 0.001 ps and saves
  a quarter of the CPU time.
- The ring bench loads inj, own and samp with the sampler instead of three inverters. The pump
  stays out, because it doubled the cost of a time step and moved nothing.
- The gain bench guesses the kept band's top from its rate at v_low rather than running it, and
  the lock pair is run again about the point that it finds when the target lies more than a
  quarter of the pair's span outside.

The numerical noise of a 3-cycle window is 0.01 to 0.03 %. Over every run below, the largest
difference of the last two windows was 0.035 %.

Results
-------

The figures are from the blocks, gain and low_edge benches through ``signoff sim`` on the
schematic netlists, outside CI, before (main at 33641e9) and after the fix. Model figures are
marked so.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical before
     - Typical after
     - Slow before
     - Slow after
     - Fast before
     - Fast after
   * - band_low_mhz
     - 476.86
     - 487.57
     - 417.44
     - 428.62
     - 583.64
     - 591.76
   * - band_high_mhz
     - 1190.67
     - 1191.41
     - 966.69
     - 967.43
     - 1525.34
     - 1526.19
   * - band_overlap_pct
     - 46.17
     - 46.17
     - 24.27
     - 24.42
     - 67.34
     - 67.49
   * - loop_bw_mhz (model)
     - 3.918
     - 3.925
     - 2.556
     - 2.573
     - 5.023
     - 5.016
   * - lock_time_us (model)
     - 16.360
     - 16.320
     - 16.205
     - 16.184
     - 16.920
     - 16.920
   * - gain bench: kept band, lock point
     - 4, 0.639 V
     - 4, 0.618 V
     - 6, 0.788 V
     - 6, 0.754 V
     - 0, 0.526 V
     - 0, 0.515 V
   * - gain bench: 8-period gain (ns/V)
     - 12.253
     - 10.249
     - 5.767
     - 5.536
     - 14.774
     - 13.817
   * - gain bench: bandwidth_mhz
     - 5.001
     - 4.051
     - 2.636
     - 2.519
     - 4.311
     - 3.977
   * - low_edge bench: band0_mhz
     - 476.37
     - 487.13
     - 417.08
     - 428.22
     - 582.99
     - 590.86

band_high_mhz hardly moved, because band 7 at 1.2 V was the last plateau of its run. band 0 at
v_low, the first plateau of its run, rose 1.4 to 2.7 %, so the low edge at fast keeps 1.5 % to
the specification's 600 MHz, not 2.9 %. The gain at the lock point fell 4 to 16 %, because the
lower level of the old pair, the first plateau of its run, read further below its settled rate
than the upper one.

The kept band's lock point now lies within a few millivolts of where the holdover bench's loop
settles. A locked loop sits below the free-running lock point because the injected period is
shorter than the others, by about 5 mV at typical (design note "Transistor loop run started in
lock"). At fast the loop settles 2.0 mV above the lock point, which this does not explain.

.. list-table::
   :header-rows: 1

   * - Corner, band
     - Lock point before
     - Lock point after
     - Loop's settled vctrl
     - Loop below the lock point, after
   * - typical, 4
     - 0.6303 V
     - 0.6175 V
     - 0.6141 V
     - 3.4 mV
   * - slow, 6
     - 0.7695 V
     - 0.7540 V
     - 0.7476 V
     - 6.4 mV
   * - fast, 0
     - 0.5230 V
     - 0.5130 V
     - 0.5150 V
     - -2.0 mV

The lock points after come from the holdover bench's own start runs (the bands at v_low and the
kept band at eight levels), run alone. The settled vctrl is the holdover bench's loop from its
design note ("Holdover runs started in lock"), at this ring.

Cost
----

The tuning runs now take 1.6 to 1.7 times the time steps that they took (2.3 to 2.5 times for
the low edge's single plateau), and each step costs about a fifth less. Other jobs shared the
machine, more of them during the runs after the fix, so the step counts are the firmer
comparison.

.. list-table::
   :header-rows: 1

   * - Bench
     - Typical before
     - Typical after
     - Slow before
     - Slow after
     - Fast before
     - Fast after
   * - blocks, CPU (s)
     - 325
     - 408
     - 231
     - 266
     - 288
     - 343
   * - blocks, tuning time steps
     - 17924
     - 31234
     - 15531
     - 26416
     - 17994
     - 29995
   * - gain, CPU (s)
     - 43
     - 66
     - 44
     - 61
     - 48
     - 78
   * - gain, tuning time steps
     - 6666
     - 10851
     - 6648
     - 10982
     - 7183
     - 11597
   * - low_edge, CPU (s)
     - 6
     - 14
     - 6
     - 14
     - 8
     - 15

Left as they are
----------------

The rate depends on the time step. Band 0 at 0.5 V (typical) settles at 2057.3, 2053.6, 2051.0
and 2048.8 ps with steps of 48, 36, 24 and 12 ps, about 0.25 ps a picosecond of step. A run's
step is a fiftieth of a cycle at 1.1 times the guessed rate of its fastest plateau, so the
slower bands of a run get finer steps than its fastest, and two runs compared at the 0.1 %
level must use the same steps a cycle. The whole loop deck takes 50 steps a ring cycle.

The bottom plates of switched-off band capacitors float, and start at 0 V. They creep up over
microseconds, and band 7 at 1.2 V (typical) still sped up by 0.03 % between 40 and 90 ns. Every
deck starts them the same way.
