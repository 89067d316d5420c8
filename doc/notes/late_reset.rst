Slow rise of n1 after a late window
===================================

The late pull-down of stage 1 is gated by the timeout signal, which the detector on the
replica node drives. Its reset was a 0.5 um device, so the timeout signal took about 250 ps
to fall after the window closed and still held the late pull-down on when fb fell and n1 had
to rise again. The rise of n1 in the cycle after the window took 290 to 330 ps against 230 ps
in the other cycles, and every frame with a window came out about 60 ps long, which also moved
every placed reference of the edge runs.

The reset is now 2 um and the timeout signal passes a buffer, so it is low well before fb
falls. The cycle after the window takes the same time as the others within 3 ps.

The figures are from blocks bench runs at typical, band 0, on the schematic netlists, outside CI.
