Cost of a time step in the loop deck
====================================

The closed-loop deck spends its time evaluating the 617 transistors and solving their matrix,
several times for every time step. The logic, the bridges and the output records cost next to
nothing. Of the solver options, only KLU saves much time without moving the ring's period.

How it was measured
-------------------

Every figure here comes from loop runs on the schematic netlists at typical, outside CI: an
85 MHz reference, band 4, vctrl preset to 0.8 V, the fast trim sequence and 24 reference frames
(284 ns, with injection from 237 ns). The step limit was 1/50 of a 680 MHz cycle (29.4 ps), and
ngspice ran with the sign-off settings (ngbehavior=hsa, one thread). ``rusage all`` after the
transient gave the counts and the split of the time. Each variant changed one thing against
the same baseline.

The CPU time of identical runs varied from 4.0 to 7.2 ms a Newton iteration, because other jobs
shared the machine. The counts of steps and iterations are exact and are given first. CPU times
are compared only between runs that ran side by side.

Where the time goes
-------------------

==========================================  ==============================================
Baseline run                                Figure
==========================================  ==============================================
Transistors (BSIM4)                         617, of which 72 in the twelve buf_2 cells
Circuit equations                           3501
Accepted steps a frame                      443.5
Rejected timepoints a frame                 38.7
Newton iterations a timepoint               4.22
Time a Newton iteration                     4.66 ms
Device load, factor, solve, other           71 %, 16 %, 5 %, 8 %
Time a step                                 21.4 ms
Model loading and setup                     4.3 s
==========================================  ==============================================

The figure of 8 us a transistor and step in bromdll architecture (Corners and CPU time) assumes
about one device evaluation a step. The loop deck needs 4.6, because the Newton loop takes 4.2
iterations a timepoint and 8 % of the timepoints are rejected. Each sky130 transistor also brings
five internal nodes (the body resistor network of rbodymod=1 and the series resistances of
source and drain). The 617 transistors make 3501 equations, and factoring and solving them takes
a fifth of the time. One evaluation costs about 5.4 us a transistor, and a step about 35 us a
transistor.

A perf profile of the baseline put 92 % of the samples in ngspice itself, 5.6 % in libm and
0.13 % in the logic's library and the digital code models.

Almost every rejected timepoint comes from clk_out. The last stage of outbuf (46.8 um and 18 um
wide) drives only 10 fF in the loop deck, and clk_out switches within one or two steps. A 12-frame run
without outbuf had 4 rejected timepoints instead of 414 and 421 steps a frame instead of 445.
bromdll architecture (Blocks and ports) loads outbuf with 200 fF, as the outbuf bench does. With
200 fF on clk_out, the rejections over 24 frames fell from 929 to 619 and the steps to 438 a
frame.

The 12-frame runs that left one part out kept 4.0 to 4.2 iterations a timepoint. No block costs
more than its share of transistors.

===============================================  =============  ==========  ===============
Left out (12 frames)                             Transistors    Steps a     Rejected
                                                 removed        frame       timepoints
===============================================  =============  ==========  ===============
Nothing                                          0              444.6       414
Logic and bridges (outputs replayed as PWL)      0              445.8       417
The twelve buf_2 cells                           72             444.8       415
outbuf                                           8              420.8       4
bbpd                                             23             445.2       419
div4                                             30             444.8       414
seldiv                                           94             444.8       417
pfd and pump                                     143            444.9       414
===============================================  =============  ==========  ===============

Options and settings
--------------------

The edge move is the largest change of a clk_out crossing over the run, the period change is
that of the mean ring period from 120 to 230 ns, and the vctrl change is the largest difference
at any time. Cost is CPU time against a baseline run side by side, or the ratio of iterations
where the solver is the same.

======================================  ========  ==========  =======  ======  ========  =======
Change                                  Steps a   Iterations  Cost     Edge    Period    vctrl
                                        frame                          move    change    change
                                                                       (ps)    (ps)      (mV)
======================================  ========  ==========  =======  ======  ========  =======
None                                    443.5     48867       1        0       0         0
Step limit shorter by 1 ppm             443.8     48958       1.00     9.3     +0.03     0.18
Step limit 1/100 of a cycle             828.2     75946       1.55     777     -2.97     5.0
KLU solver                              443.2     48830       0.72     6.4     -0.01     0.24
chgtol 1e-13                            416.8     43805       0.90     132     +0.87     2.7
KLU and chgtol 1e-13                    416.8     43805       0.71     132     +0.87     2.7
reltol 2e-3                             417.9     43726       0.89     115     +0.74     2.4
abstol 1e-11                            444.4     48910       1.00     14.7    +0.01     0.51
vntol 1e-5                              444.5     48343       0.99     10.1    -0.01     0.31
trtol 14                                443.5     48867       1        0       0         0
xtrtol 1, or xtrtol left out            711.6     86336       1.77     151     -0.30     2.6
bypass 1                                443.8     48889       n/a      1452    -11.1     6.5
bypass 0                                443.5     48867       1        0       0         0
adc_bridge delays 10 ps                 443.5     48878       1.00     12.6    +0.04     0.37
d_cosim delay 1 ps                      444.2     48939       1.00     1032    -3.61     5.2
clk_out loaded with 200 fF              437.9     47361       0.97     164     +1.03     2.8
All vectors saved                       443.5     48867       1        0       0         0
Only the five kit cells in use          443.5     48867       1        0       0         0
No .spiceinit (no compatibility mode)   444.1     49092       1.00     4.0     -0.03     0.22
======================================  ========  ==========  =======  ======  ========  =======

A few of these need a word:

- trtol has no effect, because XSPICE replaces it with xtrtol. The deck's xtrtol of 7 saves
  38 % of the steps against XSPICE's own default of 1.
- bypass is off by default in this build, and turning it on shortens the ring period by 11 ps.
- A 1 ps d_cosim delay makes every logic output 99 ps earlier, so bias_en starts the bias
  earlier and the ring meets the reference at another phase. The same change at 1/100 of a
  cycle moved the period by -3.87 ps. The move is in the circuit, not in the step grid.
- Saving every vector costs about 180 MB more memory and no measurable time. Loading only the five
  kit cells in use makes no measurable difference to the 3 s of setup.
- Without the compatibility mode, the loop deck took 15.5 s to set up instead of 4.3 s, and
  the outbuf bench gave a fall delay 2.4 ps shorter. The kit sets ngbehavior=hsa for the way
  its models treat nf against W, and outbuf has devices of 3 and 9 fingers.

Limits of the comparison
------------------------

A change that alters the arithmetic cannot keep every clk_out edge within 0.3 ps of the
baseline. Shortening the step limit by one part in a million moved the edges by up to 9.3 ps
and vctrl by 0.18 mV, for two reasons. The ring runs free for the first 237 ns and turns any
difference in its period into accumulated phase. clk_out also rises in about 30 ps, and its
crossing, interpolated between steps, moves with the step grid. The mean ring period is the
steadier measure: it moved by 0.03 ps or less in the runs that kept the same start, while
halving the step limit moved it by 3.0 ps, which is the error that the 1/50 step itself leaves
in the period.

By that measure the KLU solver leaves the physics alone and saves 28 % of the CPU time (215 s
against 299 s side by side, with factor and solve falling from 24 % to 11 % of the transient).
chgtol and reltol save about 10 % of the iterations but move the period by 0.7 to 0.9 ps.
The loop deck now uses KLU, judged by the mean period, and loads clk_out with the 200 fF of the
serializer's input, which is also the load that the outbuf bench and the plan give. chgtol and
reltol stay at their defaults.

What was changed
----------------

Runs outside signoff now use the sign-off settings. The bench runner writes a .spiceinit with
ngbehavior=hsa, ng_nomodcheck and one thread into every run folder, which saves 8 to 11 s of
model loading in each loop run and gives multi-finger devices the same models as in CI. ngspice
reads the copy in SPICE_USERINIT_DIR first, and signoff sets that, which leaves CI runs unchanged.

``.ci/run`` prints the CPU time of all its processes in core-minutes when it ends, whether it
passes or fails.

The loop deck uses the KLU solver and loads clk_out with 200 fF, which together take about
30 % off the CPU time of a step. Before them, at 443.5 steps a frame and 21 to 28 ms a step
with the machine shared, a 175-frame loop run took 27 to 36 CPU minutes a corner.

The repaired ring
-----------------

The ring with its mirrored multiplexer, replica and window-cycle buffers brings the deck to 3979
equations. The CI run at typical took about 28 ms of ngspice wall time a step and a run at fast
39 ms, against 13 ms in the first loop. Short runs of the same deck outside CI, from the preset
start (band 5 at typical, band 0 at fast), show that the deck is not the cause.

============================================  ============  ============  ============
30-frame run                                  Typical       Fast          Fast again
============================================  ============  ============  ============
Accepted steps a frame                        441.0         473.7         473.7
Rejected timepoints                           886 (6.3 %)   1803 (11 %)   1802 (11 %)
Newton iterations a timepoint                 4.40          5.50          5.50
Transient CPU time                            120 s         225 s         364 s
CPU time a step                               9.1 ms        15.8 ms       25.6 ms
CPU time a Newton iteration                   1.93 ms       2.55 ms       4.13 ms
Device load share of the transient            70 %          75 %          72 %
============================================  ============  ============  ============

The typical run takes as many iterations a point as the CI run (4.5), so the CI figure comes from
the time an iteration takes, three times what it takes here. The third column repeats the fast
run with ``itl4=25``, at a load average of 13 on the 8 cores against about 5 for the second.
The counts are the same to one timepoint and the CPU time is 62 % longer. The cost of a step
on this machine follows its load, and a wall time is only a figure for the load it ran under.

The fast corner takes 25 % more iterations a point and rejects twice as many timepoints as
typical. No rejection comes from the Newton limit, because a limit of 25 iterations instead of
10 changed no count. They come from the truncation error at the sharp edges of the fast, cold
corner, and only a looser trtol or a shorter step limit would move them, which would cost either
the edge times or more steps. The deck keeps its settings.

Over whole runs the fast corner's share grows, because its tracker and lock frames cost more
than its bias frames:

============================================  ============  ============
232-frame run (215, then the phase step)      Typical       Fast
============================================  ============  ============
Accepted steps a frame                        439.6         483.9
Rejected timepoints                           8953 (8 %)    16753 (13 %)
Newton iterations a timepoint                 4.60          6.41
ngspice CPU time                              1253 s        1879 s
ngspice wall time                             1538 s        2100 s
CPU time a step                               12.3 ms       16.7 ms
============================================  ============  ============

The runs take 440 to 484 steps a frame, against the 400 that the 1/50 step limit sets, so the
run time is set by the number of frames.
