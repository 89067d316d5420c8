Late branch that sped up the injected edge
==========================================

Two shorter timeouts were tried before the present one, and both changed the injected edge.

A late branch on n1 gated by fb itself, with its own starve device 1.65 times a stage's,
gave a timeout of 0.22 to 0.30 stage delays at slow. At lock the reference and fb rise
together, so both branches pulled n1 down at once. The injected edge came 30 to 35 ps early
against the replica, the path term went from about 0 to +31 and +35 ps at bands 0 and 7, and
an early window measured a lead of 0.63 stage delays instead of 0.14.

A late pull-down gated by a detector on the replica node, with a starve device five and then
3.5 times a stage's, was slow to fire (its high-threshold detector on a slow ramp took 64 to
77 ps) and still overlapped the injected edge. The replica node and n1 fall over about two
stage delays, and the isolation inverters that feed the sampler and the detector switch low
on that ramp, well after the midpoint. A pull-down that fires 60 to 80 ps after the own edge
therefore steepens the tail of an injected edge at lock before those inverters have switched.
At slow, band 7 the sampler's n1x came 35 ps earlier after n1 than own1x after the replica,
and the path term went to +41 ps.

The late branch now shares the starve pair with the other two branches and is driven by a
delayed copy of fb, so a branch that joins an edge already under way adds no current. The path
term is +8 to +17 ps at every corner, from about the time fbd cuts the reference branch's
pull-up while rs is still rising.

The figures are from ring edge runs of the blocks bench on the schematic netlists, outside CI.
