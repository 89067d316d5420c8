Trim steps vary from code to code
=================================

In DC the trim's steps are equal to within 0.1 %. Measured as zero-charge delays over all 32
codes (typical, band 0, 75 MHz, vctrl 0.83 V), D falls at every code, but the steps range from
3.8 to 6.5 ps. Two effects add up.

* The detector's gain near zero delay (see its note) makes steps near code 16 shorter than
  steps near codes 0 and 31.
* Steps onto an odd code are about 1.2 ps longer than the steps next to them, as if bit 0 were
  12 % heavier than its weight in pulsed operation. Holding the trim's dump node or its cascode
  bias on ideal sources does not change this, and the cause is not found yet.

The largest step, 6.48 ps from code 0 to 1, is over the 6 ps LSB of the plan, while the average
over every group of eight codes stays at 5.5 to 5.8 ps at all corners. Straight lines through
codes 0, 8, 16, 24 and 31 give D within 1.3 ps at every code, so a search can interpolate
between the five measured codes.

Under mismatch the major carries are not monotonic. In ten Monte Carlo seeds of the kit's
mismatch model at typical (DC), the step from code 15 to 16 or 23 to 24 fell below zero in
seven, down to -2.05 LSB, and the offset at code 16 had a spread of 1.1 LSB (about 5 ps). The
bit devices run at one LSB (13 nA) each, and larger devices would slow the trim line, whose
start-up already takes 109 ns of the 150 ns at slow. Thermometer-coded upper bits would bound
the carries, and they are not built.

The figures are from a zero-charge run of the detector and pump over all codes (pfd_pump.sp)
and from DC operating points with the kit's mismatch switch set, on the schematic netlists,
outside CI.
