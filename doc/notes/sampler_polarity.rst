Sampler decided before the compared edges
=========================================

The sampler is an arbiter whose two NMOS inputs race once samp opens, and its bench drives
them through inverters, so that inj and own rise at the compared edge. The ring gave it the
other polarity. inj was n1 through the isolation inverter and one more inverter, and own was
the replica's node the same way, so both sat high when samp opened and fell at the edge. Both
stacks conducted from the opening, the race resolved about 350 ps later and before either
edge, and bb held the same value in every window whatever the order of the edges. A ring edge
run at typical, band 3 and 0.856 V gave bb = 0 for n1 against the replica's edge at -45.1,
-18.6, -6.2 and +48.2 ps, and a run at fast gave 0 at five offsets from -78.1 to +1.5 ps. With
bb stuck, the search ends at an end code and the logic never sets lock. The blocks bench did
not see it, because the sampler's bench makes its own rising inputs and the ring bench checks
only that samp spans the two edges.

A third inverter now sits in each of the inj and own paths of the ring, equal on both sides,
so both inputs are low at the opening and rise at the edge. The same ring edge run with the
sampler on the ring's ports then gave bb = 1 for n1 earlier than the replica by 4.6 to 45.3 ps
and bb = 0 from -0.7 ps up to +47.5 ps and in the late windows, so the ring and sampler
together read zero static phase error with an offset of about -2 ps.

The figures are from ring edge runs on the schematic netlists with the sampler on the ring's
ports (typical, band 3, 85 MHz, reference placed window by window), outside CI.
