Holdover run started away from lock
===================================

The holdover bench must reach a locked loop in a few reference frames, because a frame of the
whole macro with the co-simulated logic costs 5 to 14 s of ngspice. Its first runs failed to
start in lock for four reasons.

Supply step after uic
---------------------

With ``uic`` and the bias, ring control stage and pump nodes set by ``.ic`` to their operating
point, the ring did not oscillate for the first 28 ns. The kit devices' internal nodes start at
0 V under ``uic``, so the step of the supply on the first time point pushed the gate lines
coupled to vdd far off (vp read 2.93 V at 71 ps against 1.15 V set). The deck now lets ngspice
find the operating point of the whole circuit while ``.ic`` holds those nodes at the values of a
small deck of the same blocks, and holds the ring off balance. The ring then runs from the
first nanosecond.

bias_en low during reset
------------------------

The logic holds bias_en low until the sequencer's first step, and the bias cell's enable pulls
its core down meanwhile. With bias_en rising 1.1 ns into the run, ibias fell from 0.850 V to
0.793 V within 5 ns and took about 30 ns to come back. The bench now gives the logic three
quick reference edges after reset, so bias_en rises at 0.5 ns, and the logic's fast clock
waits until 25 ns before it carries the sequence on to injection.

d_source drops a file that starts early
---------------------------------------

When the first change in a d_source file came at 20 or 100 ps, no change of that source was
applied in the whole run, and the logic never left reset. A first change at 150 ps or later
works. The bench's reset release is at 150 ps.

Reference at an arbitrary phase
-------------------------------

With the reference started at a fixed 2 ns, the first window after injection opened about
4 ns after a reference rise. Every frame then injected at the window opening with the early
flag set, so the ring kept its own phase with a period short by the lead, and each frame
pumped vctrl up by about 2 mV. The window would have reached the reference only after about
20 frames. The bench now runs the deck once without a reference up to the first window after
injection and places the reference so that it reaches the multiplexer (rs) at the fb rise of
that window. The reference-to-rs delay comes from the ring edge runs of the same bench
(234.7 ps at typical).

The loop is not fully settled when the reference stops. Over the last three frames the injected
period is 42 to 79 ps longer than the other seven at typical, 61 to 65 ps at slow and 55 falling
to 14 ps at fast, where the ring's own period is still drifting from the bias's recovery until
about 60 ns. The mean period of those frames stays within 0.4 % of the reference's eighth
even so. The holdover figures are taken against the mean period of the last frame, and the
bench fails if any of the last three frames is more than 1 % off.

The figures are from the holdover bench on the schematic netlists, run outside CI at typical
(the start-up failures) and through ``signoff sim`` at each corner (the settling figures).
