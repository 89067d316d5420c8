Dip on n1 when the window opened
================================

In the repaired multiplexer the enable devices sit next to n1, so a disabled branch keeps its
inner node off n1. The first window opened on n1 rising, taken through the low-threshold
isolation inverter, which switches early in the rise. The reference branch's pull-down node,
left low since the previous window, then joined n1 while n1 was still at about 80%, and n1
dipped below that level before it finished rising. The blocks bench counted 5 runts on stage 1
at typical, band 0, in the run without reference and 6 in the run with reference.

The window now also waits for n2 to fall, one stage after n1 has risen, so the charge sharing
only lowers a settled n1 by a few percent. The same runs count no runt.

The figures are from blocks bench runs at typical on the schematic netlists, outside CI.
