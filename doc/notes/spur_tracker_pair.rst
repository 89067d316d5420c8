Spur over the row at the tracker's pair at slow
===============================================

The loop bench measured the reference spur at the trim code that its behavioural settling run
picked. On transistors the tracker dithers between the two codes where the sampler's majority
turns, and at slow those lie one and two codes above that pick. A run outside the project at
ss, 1.71 V and 125 C with an 85 MHz reference, with the search keeping band 7, gave -29.4 and
-28.6 dBc at codes 18 and 19 against the specification's -30 dBc.

The spur_pair bench holds the codes one at a time on transistors, from the loop bench's start,
until the sampler's majority turns, and the row reference_spur_tracker_pair takes the worse spur
of the two codes. It searches the band at the bias cell's v_low, where the pump's clamp holds
vctrl, and runs at slow with the least reference at which the search keeps band 7, so that the
ring locks near the bottom of its fastest band. On the multiplexer that was 87 MHz; at 85 MHz
band 7 ran within one count of the search's threshold at v_low (649.2 MHz at 0.475 V against
637.5 MHz), so the search kept band 6 or band 7 by the phase of its count window. On the ring
with the select gate below it is 91 MHz (band 7 at 674.8 MHz at v_low against the search's
682.5 MHz). The loop and holdover benches search at 0.5 V.

Cause
-----

The spur follows the first clk_out period after each injection, which is short (design note
"Output error above the sampler's zero"). The reference branch's pull-up in the multiplexer
held n1 high in the window through three pfets of 8 um. After the injected fall its two inner
nodes charged to the starve node while rs was high, and when rs fell during the next n1 rise
they dumped that charge onto n1, so the rise came early. At band 7 the nodes were a large share
of n1's load, because no band capacitor is switched in, and the starve current for a given
frequency is least, so the error was largest at slow, where band 7 is kept for the upper
references. In a ring run at slow, band 7, 0.529 V and 85 MHz with the nfets of the first
attempt below, fb fall to n1 rise took 185.9 ps after an injection and 220.8 ps in the other
cycles. The injected n1 fall itself fell from 80 to 20 % in 172.5 ps against 231.5 ps for an
ordinary fall and passed stage 2 13 ps sooner, because the inner nodes leave n1 when rs rises.

On the ring with the 8 um pull-up the bench found the fault at 87.0 MHz, with band 7 kept and
the loop settled at code 17: code 17 gave -31.03 dBc and code 18 -30.11 dBc with the sampler
voting higher, and code 19 -29.23 dBc with it voting lower, so the tracker's pair is 18 and 19
and spur_dbc is -29.23 dBc (spur_pair bench at slow, schematic, outside CI, at commit 6468836,
whose runs are those of the bench as it stands).

Attempts
--------

These mends of the multiplexer were tried before the select gate. A 6 um pull-up met the
row at slow (-32.14 dBc at 88.5 MHz, band 7, pair 18 and 19, with the bench's reference raised
from 87 MHz to the least that keeps band 7 on the faster ring), but the loop bench then lost
lock at fast and gave -29.89 dBc at typical at its settled code 20 (error 45.62 ps), both met
on the 8 um ring. An earlier clean-clone CI run had changed the band search of every bench
to v_low along with the pull-up; the runs at commit 4e8e267 with the pull-up alone changed, the
loop and holdover benches still searching at 0.5 V, gave the same figures, so the pull-up is
the cause: the injected fall comes sooner, the sampler's zero moves, and the tracker settles
two codes higher, where the error is as large as before (loop bench at every corner, spur_pair
bench at slow, blocks bench at every corner, schematic, outside CI). Narrower pull-ups cut the
error further but made the injected fall so much quicker than the own fall that the sampler
read n1 as first with n1 9.0 to 15.7 ps after own1 at slow, band 0 (1, 2 and 4 um), which the
blocks bench refuses, or, with a slower timeout stage, dropped the window lead at slow, band 7
to 9.5 ps, where the model's cold starts locked in 79 of 240.

Putting the window enable next to n1, with rs at the starve node and fbd between, leaves no
reference-branch node on n1 outside the window, but then both inner nodes fall with n1 at each
injection. At 8 um the injected fall came up to 62 ps after the own fall with the reference
inside the window, the window lead at band 0 fell to 3.7 ps at slow, and to 3.6 ps at slow and
-9.5 ps at typical with the timeout's window enable next to n1 as well, and band 0 ran 3.4 %
faster at the bottom of the control window at fast (539.5 MHz against 521.8 MHz, low_edge
bench), 4.4 % with both enables moved. At 2 and 3 um the lead came back (34.2 and 27.4 ps at
typical, band 0), but the timeout fell to 49.4 and 59.5 ps, so a reference placed after it no
longer gave a late frame, and at slow the offset search found a frame of seven periods (2 um)
or early flags (3 um). The blocks bench stopped on the window kinds in every run made with
these (8 um at slow, with both enables moved at all three corners, 2 and 3 um at typical), so
the window and timeout would have to be set again with the multiplexer. The unstarved select
gate of design review S-1, below, replaced the multiplexer.

A first sketch of that gate was patched into the ring's netlist to see what it costs in range:
an unstarved and-or-invert gate of fb with winn and of rs and fbd with win (lvt nfets of 1.5 um
on fb, rs and fbd, pfets of 6 um) and an unstarved inverter, ahead of a starved inverter like
stages 2 to 5, with the replica the same with its select tied. Band 0 at 0.5 V ran at 489.5 MHz
at fast (low_edge bench, against 521.8 MHz on the multiplexer), and band 7 at 1.2 V at 725.8 MHz at ss,
1.71 V and -40 C (range bench at that crossing, against 898.5 MHz on the multiplexer), under the 760 MHz top
of the tuning range: the gate's two unstarved delays take about a fifth off the top, so the
starved stages need more current at the top of the control window along with it. The window,
the timeout and the loop were not run with it (schematic netlist patched, outside CI).

Each change was patched into the ring's netlist and run in the offset bench's search at slow,
band 7, vctrl held at 0.529 V, 85 MHz, without mismatch, which gives the error at clk_out
where the sampler's inputs coincide; the lead and timeout come from ring edge runs at slow,
band 7, 0.666 V, and for the window enable next to n1 from the blocks bench's ring edge runs at
band 0 (schematic, outside CI). With the enable next to n1 the offset search stopped on early
flags or a short frame before it reached the error (at 0.488 V, 85 and 85.8 MHz, where the
faster ring runs at the reference's rate).

=============================================================  ============  =====================
Change                                                         Error (ps)    What failed
=============================================================  ============  =====================
none                                                           -50.0         the spur
nfets that empty both inner nodes after the window             -46.0         too slow to empty
and the precharge gated by rs                                  -43.9         the spur
a pfet from the rs node to n1 outside the window               -45.4         the spur
and the precharge gated by rs                                  -43.3         the spur
and a pfet across the fbd device outside the window            -70.8         worse
fbd next to n1, rs in the middle                               not judged    ring 6% faster, early
                                                                             frames in the search
pull-up 2 um                                                   -7.7          lead 18.0 ps, sampler
                                                                             misread at band 0
pull-up 1 um                                                   -1.8          lead 17.9 ps, timeout
                                                                             22.3 ps, sampler
                                                                             misread at band 0
and the timeout stage with 12 starve units, at 0.505 V         -1.5          lead 9.5 ps, model
                                                                             cold starts at slow
                                                                             (79 of 240)
pull-up 3 um                                                   -13.9         timeout 35.5 ps
pull-up 4 um                                                   -20.4         sampler misread at
                                                                             band 0 (blocks bench)
pull-up 6 um                                                   -34.7         lock at fast and the
                                                                             spur at typical in
                                                                             the loop bench
window enable next to n1                                       not reached   lead 3.7 ps at slow,
                                                                             band 0
and the timeout's window enable next to n1                     not reached   lead -9.5 ps at
                                                                             typical, band 0
window enable next to n1, pull-up 3 um                         not reached   timeout 59.5 ps,
                                                                             late frame missed
window enable next to n1, pull-up 2 um                         not reached   frame of 7 periods
=============================================================  ============  =====================

The unstarved select gate
-------------------------

Stage 1 chooses in an unstarved gate and drives a starved inverter identical to stages 2 to 5:
y1 = NAND(fb, fben), y2 = NOT(win (rs + fbd)) and sel = NAND(y1, y2), with lvt nfets on fb, rs
and fbd and in the second NAND, and the replica is the same gate with its select tied (design
review S-1). fben is the window gate's output ahead of its buffer, so at the close the fb term
turns on before the window term turns off. rs's nfet is 6 um and fbd's 2 um, so the reference
branch runs ahead of the fb branch. No node that depends on the window, the reference or the
timeout touches n1. The plain starved inverter is faster than the stacked starved multiplexer,
which pays for the two unstarved gates: over the 27 crossings of supply, temperature and process
band 0 at 0.5 V runs at most 588.39 MHz (fast, 1.89 V, 125 C), band 7 at 1.2 V at least
893.09 MHz (slow, 1.71 V, -40 C), and neighbouring bands overlap by at least 16.11 % (fast,
1.71 V, 125 C) (`make range`, schematic, outside CI at commit df988fa), against 560.95 MHz,
898.54 MHz and 19.81 % on the multiplexer.

The offset search without mismatch (the offset bench's search with the control voltage held at
the lock point, schematic, outside CI at commit 8728d62, before the late latch took sel through
two inverters) gave the error at clk_out at its final code, and where the sampler's inputs met:

=====================================  ================  ==================
Corner, band, control, reference       Final code (ps)   Inputs meet (ps)
=====================================  ================  ==================
typical, band 5, 0.625 V, 85 MHz       -0.22             -4.04
slow, band 7, 0.683 V, 95 MHz          -3.18             -5.17
slow, band 6, 0.784 V, 87 MHz          +1.12             -0.08
fast, band 0, 0.6335 V, 75 MHz         +0.36             -5.14
=====================================  ================  ==================

On the multiplexer the same search at slow, band 7, 0.529 V, 85 MHz gave -45.01 ps at its final
code and -49.95 ps where the inputs met.

Seven faults were found by the benches on the way and mended:

- With win's pull-up on y2 at 1 um, y2 rose after fb fell at slow, band 7, so sel stayed high
  and the first n1 rise after each injection came about 70 ps late: the spur_pair bench at
  87 MHz gave +77.74 ps and -25.24 dBc at code 16. 4 um mended it.
- With the late latch on n1x, a reference placed 1.5 stage delays after the timeout reached rs
  35 to 47 ps after the timeout's n1 fall at slow, band 0, before the latch set, so the blocks
  bench's late window gave no late flag. n1 falls a starved stage after sel, so the latch takes
  sel, and the replica's sel loads the same dummy gate.
- With the latch's gate straight on sel, its load changed with what the latch held; sel drives
  it through two small inverters, the replica's sel the same.
- The tuning deck's step, a fiftieth of a cycle, was outrun by the gate's fast edges, so the
  periods scattered by up to 3 ps and the low_edge bench's plateau check failed at fast, 1.89 V,
  25 C (+0.131 %) and in the band_switch_off fault's copy at typical (CI run at commit bd88a72).
  With half the step the plateaus settled within 0.002 to 0.006 % (low_edge bench, outside CI).
- In the same CI run lock_corners failed at slow and fast: a trim step of the logic's prelude
  reached the pump inside the held run's first frames and moved vctrl the wrong way (design
  note "Transistor loop run started in lock"). The held runs' trim bits take the run's code
  until the handover.
- The settling run at slow lost the replica's edge in one window of 323 in the same CI run,
  because d_cosim passed on only the second of two outputs at one time point (design note
  "Outputs lost by d_cosim"). The shim reports one output a time point.
- model_agreement at fast was 20.54 % in the same CI run, because the model had not reached its
  own lock point before its phase step (design note "Phase step at the fast corner"). The model
  settles 256 frames.

With these, runs of the benches outside CI at commit 5225ec7 (schematic) gave:

- spur_pair at slow, 91 MHz, band 7: the sampler votes higher at codes 17 and 18 (-48.95 and
  -51.39 dBc) and lower at code 19 (-46.10 dBc), so spur_dbc is -46.10 dBc against -30 dBc;
- spur_pair at fast, 75 MHz, band 0: lower at codes 17 and 16 (-39.66 and -40.66 dBc) and
  higher at code 15 (-45.72 dBc), so spur_dbc is -40.66 dBc;
- spur_pair at typical, 85 MHz, band 5: bb in 8 of 16 frames at code 16 (-46.16 dBc), which the
  bench refuses as no vote, so it gives no pair there; held runs at codes 15 and 17, made by the
  bench's own held-run step from the same start through a driver outside the project, voted
  higher (-49.83 dBc) and lower (-42.92 dBc), so the tracker dithers within codes 15 to 17, all
  under the row;
- loop bench spur_dbc -46.16, -52.14 and -45.79 dBc at typical, slow and fast, with vctrl moving
  against the error in every judged frame of both held runs and model_error_pct 9.68, 13.17
  and 16.04 %.

The clean-clone CI run at commit df988fa gave the same spur_pair figures at slow and the same
loop bench figures.
