Static phase error under mismatch on the whole ring
===================================================

The offset bench runs the trim search of one mismatch sample inside one ngspice run. Its deck
instantiates the ring, the select counter, div4, the detector, the pump with its trim and C_int,
the sampler and the output buffer from their own netlists, and drives band, trim, injection,
pump and clamp through the logic's kit buffers. Stage 1, its replica, the timeout replica and
the sampler's input buffers are therefore the ring's own, and the bench follows every change
made inside the ring cell. It reads only the ports of the cells.

The ring's control input is held on its own capacitor at the lock point of the band that the
search keeps on the nominal ring (band 5 at 0.625 V for 85 MHz at typical), and the pump charges
C_int alone. Because the pump does not steer the ring, the control section can place each
frame's reference where it wants the detector's delay (ref_g less fb_g). After 25 ns of free
running it predicts every discarded edge from the last injection and places the reference ahead
of it. Each frame gives the delay, the pump's charge at the reference period (the window's
charge plus C_int's drift between windows over 11.765 ns), the sampler's vote and both flags.

The search follows the logic's rule. Code 16 is measured on both sides of zero delay for the
pump's slope, and each trial code then gets a frame near its predicted zero-charge delay, which
gives that code's own zero. A trial's vote is the sampler's vote at that zero, taken from the
frames that bracket the sampler's flip, from a frame within 1.5 ps of the zero, or from the third
frame at that code. No frame is placed later than the timeout less 25 ps or earlier than -40 ps,
and a frame that raises early or late_first after the curve stops the search, so that a sample
fails rather than votes on a flagged frame. The figure is the error at clk_out (the injected
period less the mean of the other seven, as in the loop bench) in the frame that sits within
1.5 ps of the final code's zero.

You run the ten samples with ``signoff sim signoff/mdll.toml offset --corner typical``, which
sets seeds 1 to 10. ``make offset`` runs the same seeds one bench call each, but its draws differ,
because the kit's mismatch is drawn in netlist order and signoff supplies its own netlist.

The time step is a 100th of a ring cycle. At a 50th the zero-charge delay at code 16 moved from
-1.1 to +4.7 ps without mismatch, and at a 180th it stayed within 1.3 ps of a 100th (runs p_d,
p_f and p_g under ``build/runs``, typical, outside CI).

Results on the ring before stage 1's select gate
-------------------------------------------------

The sampler's offset is inj less own where its vote turns. The ring's share is the error at
clk_out where inj and own coincide, which the search cannot see.

====  ===============  ====================  ==========  ===================  =================  =====================  ======  ===============
Seed  Free frame (ns)  Zero at code 16 (ps)  Final code  Sampler offset (ps)  Ring's share (ps)  Error at clk_out (ps)  Frames  ngspice CPU (s)
====  ===============  ====================  ==========  ===================  =================  =====================  ======  ===============
none  11.855           -0.6                  16          -0.45                -39.2              -40.2                  9       78
1     11.861           -7.8                  13          +2.41                -42.6              -35.0                  9       87
2     11.720           -16.8                 11          -0.81                -34.6              -34.5                  7       75
3     11.138           +11.2                 19          +0.94                -35.8              -33.7                  7       93
4     12.022           +13.1                 20          -0.78                -44.2              -43.0                  11      104
5     12.212           -8.9                  12          +1.42                -44.7              -39.5                  12      117
6     11.205           -2.8                  15          -2.32                -43.2              -40.0                  9       91
7     11.906           -18.3                 9           +0.05                -46.2              -43.9                  11      104
8     12.293           -10.7                 13          -2.31                -33.1              -32.1                  8       69
9     12.260           +0.3                  15          +0.35                -53.3              -51.3                  9       98
10    12.332           -11.0                 14          -1.31                -42.1              -38.7                  10      102
====  ===============  ====================  ==========  ===================  =================  =====================  ======  ===============

The ten samples took 945 s of ngspice, 15.7 core-minutes with the Python around them and 9.8
minutes on two cores, on a machine whose load stood near 15 on its 8 cores. The nominal sample
took 78 s.

What failed on that ring
------------------------

The static phase error under mismatch missed the specification's 25 ps in every sample. The
worst sample (seed 9) left 51.3 ps, 26.3 ps over. Without mismatch the same bench left
40.2 ps, as the loop bench's held run does at code 16 (40.3 ps).

The miss was the ring's, not the trim's or the sampler's. Where the sampler's inputs coincided,
the error at clk_out was -39.2 ps on the nominal ring. That is the injected edge's own path
through the ring, where the first n1 rise after each injection comes early (design note "Output
error above the sampler's zero"). The sampler cannot see it, because it compares the stage-1
and replica edges in the window cycle. Mismatch moves that share from -33.1 to -53.3 ps, and
all of the cells involved (stage 1, its replica, the buffers to inj and own, stages 2 to 5 and
the output buffer) lie in the ring cell or after it. The sampler's own offset stays within
+/-2.4 ps, and the trim removes the pump's mismatch to within a code, as intended: the zero at
code 16 spreads over -18.3 to +13.1 ps and the final codes over 9 to 20.

Fix
---

None in this bench. Stage 1's unstarved select gate makes every cycle leave n1 the same way
(design review S-1), and the bench took it by instantiation, with its lock point at typical moved
to 0.625 V, where band 5 of the faster ring runs at 680 MHz. The sampler still compares edges
through unequal buffers (S-2).

Attempts
--------

=======  ==========================================  ==================  =======================================
Attempt  Design                                      Worst of ten seeds  Run
=======  ==========================================  ==================  =======================================
1        ring before the timeout from fbd            25.0 ps (seed 3)    offset bench on a copy of the ring's front end, outside CI
2        ring with the timeout from fbd              51.3 ps (seed 9)    offset bench on the whole ring, ``signoff sim``
3        ring with stage 1's select gate             6.65 ps (seed 7)    offset bench on the whole ring, CI run at commit df988fa
=======  ==========================================  ==================  =======================================

Limits of the bench
-------------------

The ring's control input does not carry the pump's ripple, so the ripple's share of the static
error is left to the loop bench. The band is the one that the search keeps on the nominal ring.
Mismatch moves the free-running frame by -6 to +4 % at the held level, so each sample runs at
its own rate near 85 MHz, while the pump's drift is taken over the 85 MHz period, and a sample
whose frame lies more than 12 % away fails. The stage-1 replica's edge against stage 1 and the
trim's steps at 75 and 95 MHz are not measured here, because the bench reads only the ports and
runs one reference frequency.

The figures are from the offset bench at typical on the schematic netlists with estimated wire
loads, through ``signoff sim`` (run folder ``build/runs/offset-mc10b``) and, without mismatch,
one bench call (``build/runs/offset-nominal``), outside CI.
