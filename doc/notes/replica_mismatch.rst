Static phase error from the stage-1 replica under mismatch
==========================================================

The trim search ends where the sampler reads both signs, so the static phase error left after
it is the sampler's zero, measured against the ring's own edge through stage 1, plus the part
of a code that the search cannot split. The sampler compares the injected n1 edge with the
replica of stage 1 that fb alone drives. Under the kit's mismatch the replica's falling edge no
longer lands where stage 1's fb branch puts n1 in the other seven cycles, and every picosecond
of that difference is left at clk_out.

In the offset bench the replica falls between 8 ps earlier and 21 ps later than stage 1's own
edge, depending on the seed, and about 5 ps of that moves with the time of the injected edge,
because both stages hang on the same vp and vn lines. With seed 3 the replica is 15 to 21 ps
late at 75 MHz, the search ends on code 18 with the sampler reading zero there, and the error
at n1 is +25.0 ps, just over the specification's 25 ps. The same seed gives +21.8 ps at 95 MHz.
With seed 8 the replica is 8 to 13 ps late and the error is +14.7 ps. The other eight seeds
leave 0.8 to 10.6 ps. The plan gave the whole sampler-to-multiplexer path 5 ps.

The trim is not the cause. In the seed-3 run its codes are monotonic and the final code sits one
code from the sampler's flip. A fix has to match the replica to stage 1 better (larger devices
in the fb branch and the starving devices of both, common-centroid placement in the drawn
ring) or take the sampler's reference from stage 1 itself. Neither is done.

The figures are from the offset bench at typical with the kit's mismatch switch set (seeds 1 to
10) on the schematic netlists with estimated wire loads, outside CI.
