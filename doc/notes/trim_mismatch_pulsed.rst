Trim bits under mismatch in pulsed operation
============================================

The offset bench measures the trim's bits in the loop's own conditions. It holds each bit code
(0, 1, 2, 4, 8 and 16) for a settling frame and a measured frame with the reference placed
near zero delay, takes each bit's charge against code 16 on the detector's charge curve, and
adds the bits for the other codes. In runs without mismatch the sum matches codes 15 and 31
within 0.09 and 0.15 LSB, and every step at 75 MHz lies between 4.2 and 5.9 ps (band 3).

Under the kit's mismatch the bits stop being binary. The unit devices of the trim line run at
one LSB (about 13 nA) each in weak inversion, so a few millivolts of threshold mismatch move a
small bit by tens of percent. In ten seeds the bits range from 0.74 to 1.12 LSB (bit 0), 1.66
to 2.83 (bit 1), 3.42 to 4.62 (bit 2), 7.02 to 9.24 (bit 3) and 15.02 to 16.72 (bit 4). At
75 MHz the largest single step is 7.2 to 14.6 ps, over the plan's 6 ps in every seed, and the
codes go backwards at a carry in five of the ten, by up to 4.9 ps.

These errors do not decide the static phase error in the ten seeds. The search still ends one
code from the sampler's flip, because its trials bracket the flip however the codes are spaced,
and the largest errors left come from the stage-1 replica (the note on that replica). A step of
14.6 ps can still leave up to half of it at the final code.

At 95 MHz the window opening also limits the reach. In seed 4 the detector's zero at code 16
is -16 ps, and codes 22 to 31 would need the reference earlier than the earliest frame that
still injects from it, so the lower half of the range is out of the loop's reach there.

The figures are from the offset bench at typical on the schematic netlists with estimated wire
loads, without mismatch and with the kit's mismatch switch set (seeds 1 to 10), outside CI.
