Acquisition caught in a cycle at the slow corner
================================================

At slow the search keeps band 7 (95 MHz reference), whose window opens only 0.13 stage delays
(16 ps) before fb, while the timeout is 1.44 stage delays (182 ps). The loop bench starts the
ring 200 ps a frame slow. Early frames pump up by the lead, so vctrl rose by only 16 mV over the
first 16 frames and the ring stayed slow by about 110 ps a frame. The reference then drifted
back through the frame until it rose before the previous window had closed, where the arm latch
does not see it low, so no edge was armed, late passed, and the frame pumped down for the
timeout although the ring was slow. From there early and late_first frames alternated, every
late frame took about 180 ps of charge off against 16 ps for an early one, and vctrl fell from
0.694 to 0.572 V over 215 frames while the period rose from 1324 to 1424 ps against the
1316 ps target. Acquisition never saw 16 clean frames, so the trim never started.

A late frame pumps down on the premise that the ring is fast. That premise fails when a slow
ring lets the reference slip past the arm latch, and the ratio of timeout to lead at slow,
band 7 (11 to 1) makes the wrong pulses win. This is open. A longer lead or a shorter timeout
at slow, or a late frame that pumps only when the previous frame was not early, would break
the cycle, and the model's cold start has to sweep this case.

The ring now takes its timeout from a slower copy of fb (design note "Timeout longer than its
budget"). At slow, band 7 the blocks bench measures a lead of 23 ps (0.18 stage delays) and a
timeout of 63 ps (0.49), so a late frame now takes about 2.7 times an early frame's charge
instead of 11. The loop run at slow has not been repeated with this ring.

The figures are from a loop bench run at slow on the schematic netlists (215 frames), outside CI.
