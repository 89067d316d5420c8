Spur over the row at the tracker's pair at slow
===============================================

The loop bench measured the reference spur at the trim code that its behavioural settling run
picked. On transistors the tracker dithers between the two codes where the sampler's majority
turns, and at slow those lie one and two codes above that pick. A run outside the project at
ss, 1.71 V and 125 C with an 85 MHz reference, with the search keeping band 7, gave -29.4 and
-28.6 dBc at codes 18 and 19 against the specification's -30 dBc.

The spur_pair bench now holds the codes one at a time on transistors, from the loop bench's
start, until the sampler's majority turns, and the row reference_spur_tracker_pair takes the
worse spur of the two codes. It runs at slow with an 87 MHz reference and searches the band at
the bias cell's v_low, where the pump's clamp holds vctrl, so that the search keeps band 7 and
the ring locks near the bottom of it. At 85 MHz band 7 runs within one count of the search's
threshold at v_low (649.2 MHz at 0.475 V against 637.5 MHz), so the search keeps band 6 or
band 7 by the phase of its count window. The loop and holdover benches still search at 0.5 V.

Cause
-----

The spur follows the first clk_out period after each injection, which is short (design note
"Output error above the sampler's zero"). The reference branch's pull-up in the multiplexer
holds n1 high in the window through three pfets of 8 um. After the injected fall its two inner
nodes charge to the starve node while rs is high, and when rs falls during the next n1 rise
they dump that charge onto n1, so the rise comes early. At band 7 the nodes are a large share
of n1's load, because no band capacitor is switched in, and the starve current for a given
frequency is least, so the error is largest at slow, where band 7 is kept for the upper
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

No change is in the design yet, and the row stays on the pending list. A 6 um pull-up met the
row at slow (-32.14 dBc at 88.5 MHz, band 7, pair 18 and 19, with the bench's reference raised
from 87 MHz to the least that keeps band 7 on the faster ring), but the loop bench then lost
lock at fast and gave -29.89 dBc at typical at its settled code 20 (error 45.62 ps), both met
on the current ring. An earlier clean-clone CI run had changed the band search of every bench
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
gate of design review S-1, tried below, met this row and broke others.

A first sketch of that gate was patched into the ring's netlist to see what it costs in range:
an unstarved and-or-invert gate of fb with winn and of rs and fbd with win (lvt nfets of 1.5 um
on fb, rs and fbd, pfets of 6 um) and an unstarved inverter, ahead of a starved inverter like
stages 2 to 5, with the replica the same with its select tied. Band 0 at 0.5 V ran at 489.5 MHz
at fast (low_edge bench, against 521.8 MHz now), and band 7 at 1.2 V at 725.8 MHz at ss,
1.71 V and -40 C (range bench at that crossing, against 898.5 MHz now), under the 760 MHz top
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

Attempt with the unstarved select gate
--------------------------------------

Commits 8728d62 to fb040ae built the gate of design review S-1, and commit c20bc0a and the three
before it took it out again. Stage 1 chose in an unstarved gate and drove a starved inverter
identical to stages 2 to 5: y1 = NAND(fb, fben), y2 = NOT(win (rs + fbd)) and sel = NAND(y1,
y2), with lvt nfets on fb, rs and fbd and in the second NAND, and the replica the same gate with
its select tied. fben was the window gate's output ahead of its buffer, so at the close the fb
term turned on before the window term turned off. rs's nfet was 6 um and fbd's 2 um, so the
reference branch ran ahead of the fb branch and the timeout lay at 0.40 to 0.45 stage delays.
The plain starved inverter is faster than the stacked starved multiplexer, which paid for the
two unstarved gates: band 0 at 0.5 V at most 587.91 MHz at fast, 1.89 V, 125 C (low_edge rows,
`signoff sim` outside CI), and band 7 at 1.2 V 905.2 MHz at ss, 1.71 V, -40 C with a first
sizing of the window branch (range bench at that crossing), against 898.5 MHz now.

The offset search without mismatch (the offset bench's search with the control voltage held at
the lock point, schematic, outside CI at commit 8728d62) gave the error at clk_out at its final
code, and where the sampler's inputs met:

=====================================  ================  ==================
Corner, band, control, reference       Final code (ps)   Inputs meet (ps)
=====================================  ================  ==================
typical, band 5, 0.625 V, 85 MHz       -0.22             -4.04
slow, band 7, 0.683 V, 95 MHz          -3.18             -5.17
slow, band 6, 0.784 V, 87 MHz          +1.12             -0.08
fast, band 0, 0.6335 V, 75 MHz         +0.36             -5.14
=====================================  ================  ==================

On the current multiplexer the same search at slow, band 7, 0.529 V, 85 MHz gives -45.01 ps at
its final code and -49.95 ps where the inputs meet. The clean-clone CI run at commit bd88a72 gave,
at typical, slow and fast: spe_ps 10.55, 1.40 and 3.85 ps, spur_dbc -43.22, -50.10 and -45.91
dBc (loop bench), holdover period errors of 5.54, 4.97 and 8.17 % with no runts, and the offset
bench 0.149 to 6.645 ps over seeds 1 to 10. Outside CI at commit c682218 the spur_pair bench at
slow, 91 MHz (the least reference at which the search keeps band 7 on that ring) gave -49.71 and
-46.03 dBc at the tracker's pair 18 and 19.

Four faults of the gate were found by the benches and mended in those commits:

- With win's pull-up on y2 at 1 um, y2 rose after fb fell at slow, band 7, so sel stayed high
  and the first n1 rise after each injection came about 70 ps late: the spur_pair bench at
  87 MHz gave +77.74 ps and -25.24 dBc at code 16. 4 um mended it.
- With the late latch on n1x, a reference placed 1.5 stage delays after the timeout reached rs
  35 to 47 ps after the timeout's n1 fall at slow, band 0, before the latch set, so the blocks
  bench's late window gave no late flag. n1 falls a starved stage after sel, so the latch took
  sel, and the replica's sel loaded the same dummy gate.
- With the latch's gate straight on sel, its load changed with what the latch held; sel then
  drove it through two small inverters, the replica's sel the same.
- The tuning deck's step, a fiftieth of a cycle, was outrun by the gate's fast edges, so the
  periods scattered by up to 3 ps and the low_edge bench's plateau check failed at fast, 1.89 V,
  25 C (+0.131 %) in the CI run and in the band_switch_off fault's copy at typical. With half
  the step the plateaus settled within 0.002 to 0.006 % (low_edge bench, outside CI).

Three failures were left, and they took the gate out:

- lock_corners at slow and fast: in the CI run at commit bd88a72 one early frame of loop_held at
  each moved vctrl with the error instead of against it (slow: frame 1 at +1.3 ps against the
  stretch taken as settled at -2.5 ps, while the run still drifted 0.06 mV a frame at its end;
  fast: frame 1 at -22.7 ps, where vctrl rose 0.66 mV at 52.0 ns, mid-frame, while the logic's
  supply drew up to 0.87 mA). With the finer tuning step the loop bench at fast still gave 9 of
  10 frames the right way.
- The settling run at slow lost the replica's edge in one window of 323 (spur_pair in the CI
  run at 91 MHz, and the loop bench at 95 MHz with the finer step), so those benches stopped.
- model_agreement at fast: 20.54 % in the CI run (22.94 % at commit 8728d62), against 10.69 % on
  the current ring, because the settling run's model locked 2.7 mV above the transistor runs.

Before the gate can come back, the settling run's model of the injected cycle has to be fitted
again for it and the lost replica edge found.
