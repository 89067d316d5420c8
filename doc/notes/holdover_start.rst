Holdover runs started in lock
=============================

The holdover bench needs a loop that is locked with its logic before the reference stops, and a
frame of the whole macro with the co-simulated logic costs 3.5 to 4.5 s of CPU here. Nothing ideal
may stay connected to the loop, so the start is made of initial conditions and of runs of the
same deck that continue each other.

How the start is made
---------------------

1. Block runs of the kept band only: the bands at v_low for the search's three trials, the kept
   band over the control window for its lock point, and the pump's zero-charge delay at codes 8,
   16 and 24 for the trim code.
2. Initial conditions: the bias, the ring's control stage and the pump from their own operating
   point at that lock point (holdover_bias deck), the ring held off balance and the multiplexer
   armed. ngspice finds the rest of the operating point, and the conditions are released at the
   first time step.
3. The logic's output cells hold the locked levels (bias on, band, trim code, injection and pump
   on) while a 125 ps prelude clock carries the logic through its own sequence to lock. The logic
   drives the cells from the switch on, where its outputs equal the held levels (the held trim
   code is the one that the logic's tracker has there, found on the logic alone), so the pump's
   drivers sit at their operating point from the start and nothing switches at the hand-over.
4. A run without reference and a run with one probe pulse give the ring's own edge in the first
   window and the reference's delay to rs, and the reference is placed on that edge.
5. Settling runs of six frames with the levels held, each started from the node voltages at the
   end of the one before, until the last three frames have neither flag, vctrl has moved less
   than 1.5 mV over them and the injected period less the other seven spreads less than 20 ps.
6. Each stop case starts from the settled state, a quarter period after a reference rise. The
   returns start from the state at the end of the low case.

Failures on the way
-------------------

First window skipped. The latches of the multiplexer have no unique operating point. ngspice
found one with the injection already used and the arm latch clear, so a probe reference in the
first window, 0.65 ns into the run, never reached rs and that window passed late and pumped vctrl
down 3 mV. The initial conditions now arm the latch, as the locked state has it before a window.

Lock lost at the switch. The first runs started from the ring bench's lock point and handed the
loop to the logic two frames later. At typical the ring ran 1435 ps periods against 1470.6 ps,
2.4% fast, because the ring in the macro runs faster than the ring bench at the same vctrl and
the control stage's outputs drift from their static operating point to their switching average
over about 50 ns (vn 0.8573 V at the start, 0.8637 V 70 ns later). The reference reached rs 330 to
480 ps after the ring's own edge, the frames passed late, the logic dropped lock and held the
pump for four late frames. The settling runs fix this. The settled control voltage lies below the
ring bench's lock point at every corner:

=========  ====  =====================  ===============  ====================
Corner     Band  Ring bench lock point  Settled vctrl    Settling runs
=========  ====  =====================  ===============  ====================
typical    4     0.6303 V               0.6141 V         3 (17.3 frames)
slow       6     0.7695 V               0.7476 V         3 (17.3 frames)
fast       0     0.5230 V               0.5150 V         2 (11.3 frames)
=========  ====  =====================  ===============  ====================

Operating point. The first run of a start spends 20 to 55 s in gmin steps on the operating point.
Later runs take its solution as a guess and find it in about a second. Source stepping alone was
faster at typical and slow but failed at fast, so the deck keeps ngspice's default order.

An edge at the switch. A sel that came while the macro's reference was high gave the logic a
reference edge that the reference never made. The prelude now passes the macro's reference to the
logic only once it has been low after sel.

The problems of the earlier start, a supply step under uic and bias_en low during the logic's
reset, do not arise with the levels held. d_source still loses every event when its first one
comes before about 120 ps, so the reset release stays at 150 ps.

The failing figures are from the holdover bench on the schematic netlists run outside signoff at
typical, and the table from the same bench through signoff sim at each corner.
