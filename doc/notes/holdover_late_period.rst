Late periods break the holdover row at slow
===========================================

When the reference stops, every window lets late through until the loss-of-reference flag
turns injection off, and each of those periods is the ring's own period plus the delay that
late adds. The holdover bench measured that period at each corner against the mean period
of the last locked frame:

=========  ====  ==========  ==============  =========================================
Corner     Band  Own period  Late period     Added delay
=========  ====  ==========  ==============  =========================================
typical    5     1461 ps     1605 ps (+9.2%)   144 ps, 0.99 stage delays
slow       7     1307 ps     1668 ps (+27%)    361 ps, 2.8 stage delays
=========  ====  ==========  ==============  =========================================

At slow the added delay is twice the timeout that the blocks bench prints for band 7 (1.44
stage delays, from the n1 fall against the replica's own fall in the window cycle). The ring
edge run without reference in the same bench shows the same growth on fb alone: the window
period at band 7 is 1628 ps against 1255 ps for the others (+372 ps). So the bench measures
the ring as it is, and the printed timeout figure understates what a late frame costs the
output at slow. The row holdover_period (10%) needs the late frame's added delay under about
0.8 stage delays at every corner, which is the plan's budget for the timeout, taken on the
period and not on the n1 edge.

The cause inside the late path at slow has not been traced yet. Three late frames pass before
injection is turned off (3.5 reference periods after the last edge), so the flag's latency
does not change the figure, only the added delay does.

The figures are from the holdover bench (holdover_low and ring_free_b7 runs) at typical and
slow on the schematic netlists, outside CI.
