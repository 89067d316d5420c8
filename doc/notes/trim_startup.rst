Offset trim too slow to start
=============================

The first trim built each bit from 8 um long mirrors running at tens of nA. In the first
loop's detector and pump deck, started from 0 V like the loop run, codes 7 and 24 gave the
same charge after 40 cycles and code 7 had not reached its charge after 2.4 us, so the trim
never acted in the loop.

A mirror line can only come up as fast as its feed current charges its gate capacitance,
and a line whose devices run at one LSB each (about 13 nA) has a time constant of tens of
ns even with minimum devices. Two faster structures failed on the way. Series stacks of unit
devices on the up source's fast gate line gave ratios up to 15 % off their nominal value,
and the error changed with the band, so a zero built from them moved by more than an LSB.
A PMOS trim line also starts slowly, because with no current its diode floats to vdd while
bias_en is low.

The trim is now a line of 136 unit NMOS devices fed by one unit of the up source (Icp/16),
with bits of 1, 2, 4, 8 and 16 units. Every bit and the 13.5 LSB offset source steer between
vctrl and dump, so a code change moves no bias node and settles in 6 to 8 ns. The start-up
kick (see the note on the pump's mirror lines) brings the trim line up with the rest.

From bias_en with every node at 0 V, the trim current at codes 0, 16 and 31 is within the
equivalent of 0.5 ps of its final value after 85 ns at typical, 109 ns at slow and 87 ns at
fast, and a step from code 16 to 15 settles in 7, 6 and 8 ns.

The figures are from the pump start-up deck (pump_start.sp, band 0) on the schematic netlists
with estimated wire loads, run at each corner outside CI.
