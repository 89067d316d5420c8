Model bandwidth under the kept band's block runs
================================================

At typical the loop keeps band 4 at 85 MHz. There the gain bench's block runs put the lock
point at 0.639 V with an 8-period gain of 12.25 ns/V, from two ring plateaus 80 mV apart, and
give Icp 50.89 uA at code 16 from the pump's charge against delay at that lock point and
C_int 2.018 pF from the held pump. Beta is then 0.309 and the loop bandwidth 5.00 MHz. The
model fitted in the blocks bench at the same corner puts the same lock point at 0.618 V with a
gain of 10.42 ns/V and Icp 45.14 uA, so beta is 0.233 and the bandwidth 3.59 MHz. Its widest
bandwidth over the bands and the reference range, which the loop_bandwidth row judges, is
3.918 MHz at band 6 and 89 MHz.

C_int is the same in both, and the gap comes from two parts of the fit, which lower the
model's gain by 15% and its Icp by 11%:

- The model's ring table holds four control levels 0.233 V apart and interpolates log-linearly
  between them, so near the bottom of the control window it follows a chord of the tuning
  curve and not its local slope.
- The model takes Icp at bands 1 to 6 on a straight line between its values at bands 0 and 7,
  which come from zero-charge runs at other lock voltages (0.741 V at band 0 and 75 MHz,
  0.500 V at band 7 and 95 MHz).

At slow and fast the gap is smaller or the other way: the gain bench gives 2.64 MHz at band 6
and 95 MHz against the model's widest 2.556 MHz at slow, and 4.31 MHz at band 0 and 75 MHz
against 5.023 MHz at fast. Every figure is under the specification's 7.5 MHz. The model's table
is not changed here. The gain bench now holds the kept band's bandwidth from block runs to
7.5 MHz at every corner (row kept_band_bandwidth), beside the model's widest.

The figures are from the gain and blocks benches run alone at each corner on the schematic
netlists, and from the model's parameter file of the blocks bench at typical.
