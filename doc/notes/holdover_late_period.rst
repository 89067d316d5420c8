Late periods break the holdover row at slow
===========================================

When the reference stops, every window lets late through until the loss-of-reference flag
turns injection off, and each of those periods is the ring's own period plus the delay that
late adds. The holdover bench measured that period at each corner against the mean period
of the last locked frame:

=========  ====  ==========  ==================  ======================================
Corner     Band  Own period  Late period         Added delay
=========  ====  ==========  ==================  ======================================
typical    5     1461 ps     1605 ps (+9.1 %)    144 ps, 0.99 stage delays
slow       7     1307 ps     1670 ps (+27.0 %)   363 ps, 2.8 stage delays
fast       0     1657 ps     1701 ps (+2.5 %)    44 ps, 0.27 stage delays
=========  ====  ==========  ==================  ======================================

At slow the added delay is twice the timeout that the blocks bench prints for band 7 (1.44
stage delays, from the n1 fall against the replica's own fall in the window cycle). The ring
edge run without reference in the same bench shows the same growth on fb alone: the window
period at band 7 is 1628 ps against 1255 ps for the others (+372 ps). So the bench measures
the ring as it is, and the printed timeout figure understates what a late frame costs the
output at slow. The row holdover_period (10%) needs the late frame's added delay under about
0.8 stage delays at every corner, which is the plan's budget for the timeout, taken on the
period and not on the n1 edge.

The cause inside the late path at slow has not been traced. Three late frames pass before
injection is turned off (3.35 to 3.51 reference periods after the last edge), so the flag's
latency does not change the figure, only the added delay does.

The other case that comes near the row is a reference that rises halfway through a frame and
stays high. The arm latch, set while the reference was low after the last window, injects at
the next window opening, and that period is short by the window lead: 4.3 % at typical and
9.3 % at fast (band 0, 0.93 stage delays), against the plan's budget of 0.9 stage delays.

The figures are from the holdover bench through ``signoff sim`` at each corner on the schematic
netlists (holdover_low, holdover_mid and ring_free_b7 runs), before the ring's timeout was
taken from a slower copy of fb.

With the timeout taken from fbd, a slower copy of fb, the same bench gives late periods of
+5.6 % at typical (band 4) and +5.0 % at slow (band 6), and the row is met at both with 8.98 %
and 6.27 %. The largest error then comes from the reference that rises halfway through a
frame: -9.0 % at typical and -6.3 % at slow, so the window lead now sets the margin. The fast
corner did not run with that ring, because the band 0 tuning run outran the time step sized
from the corner's nominal rates (972 MHz at 1.0 V against 918 MHz) and the bench stopped.
