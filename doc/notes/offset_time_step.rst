Pump charge near zero delay at a coarse time step
=================================================

The first runs of the offset bench stepped at a 50th of a ring cycle (33 ps at 75 MHz), as the
frequency benches do. The pump charge a frame then jumped by about +0.55 fC between delays of
-0.8 and +2.7 ps at code 16, about 12 ps of equivalent delay, and the curve crossed zero three
times, at about -6, +1.5 and +6.5 ps, which would give a loop two stable points.
At a 200th of a ring cycle the same frames give a smooth curve, -0.045 to -0.049 fC per ps, and
one zero near -2.5 ps. A source that forced a time point every 2 or 4 ps around the window
cycle gave the same charges within 0.01 fC and the same delays within 0.1 ps, so the jump was
the integration, not the circuit. A 100th of a ring cycle, or a 50th with a tighter reltol
or trtol, still left about 0.05 fC (1 ps) of scatter from frame to frame.

The bench therefore steps at a 200th of a ring cycle. This costs about 11 s of ngspice a frame
at 75 MHz, which is why the bench measures the bit codes and takes the other codes from their
sum.

The figures are from offset bench runs at typical, band 3, 0.63 V and 75 MHz on the schematic
netlists without mismatch, outside CI.
