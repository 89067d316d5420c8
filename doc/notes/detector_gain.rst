Detector gain above Icp near zero delay
=======================================

The charge a cycle changes by about 1.3 Icp per second of delay for |D| under 20 ps and by
about Icp beyond 80 ps. The detector's output that comes second rises sooner after its input
when the other output is already high, so the pulse-width difference moves 1.25 ps per ps of
D near zero and 1.06 ps per ps far from it.

The trim's LSB in time is I_LSB T_ref divided by this slope, so steps near code 16 are about
20 % shorter than steps near codes 0 and 31. The LSB current (Icp/2176) is sized against both
ends: the largest step at 75 MHz is 5.5 to 5.8 ps, and the shortest reach from code 16 at
95 MHz is 53.8 to 54.5 ps, over corners and bands 0 and 7. Note that the loop's gain beta is
about 30 % higher near lock than Icp alone gives.

The figures are from a sweep of D from -120 to +120 ps at code 16 (typical, 75 MHz, band 0)
and from the zero-charge runs of the detector and pump (pfd_pump.sp) at each corner, on the
schematic netlists, outside CI.
