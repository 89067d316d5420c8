Injected edge faster than the own edge
======================================

With the two branches of stage 1 made mirror images, the reference still reached the
multiplexer as a sharp edge from the reference buffer, while fb arrives as a starved ramp of
about 140 ps (20 to 80%). A starved branch starts to pull n1 down once its input passes the
threshold of the lvt device, so a slow input gives a shorter delay from its half-supply
crossing than a sharp one. The detector gates, taken from the reference and from fb, did not
share that behaviour, and the path term moved with the slope of fb over band, control voltage
and corner.

The reference now reaches stage 1 through a shaper, a starved stage with its own band bank,
so rs rises with the slope of fb. The detector edges are taken after stage 1, from n1 and from
the replica of stage 1, through equal gates, so the path term reduces to the replica's match.

The effect was seen in ring edge runs at typical, band 7 and 0.75 V, on a SPICE netlist of the
repaired multiplexer written before its sheet was drawn, outside CI.
