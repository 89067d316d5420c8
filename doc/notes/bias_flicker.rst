Bias cell flicker through the ring's starve current
===================================================

The random-jitter budget at typical estimates 8.20 ps rms from 10 kHz to 37.5 MHz, over the
specification's 8 ps, and 8.16 ps of it comes from the bias cell and the V-to-I converter. The
ring itself (0.63 ps white, 0.30 ps flicker), the pump (0.30 ps) and the reference path
(0.18 ps) are small beside it.

At the typical lock point (band 5, vctrl 0.632 V) the V-to-I's fixed leg M1, a mirror of the
bias cell's ibias diode, carries 19.9 uA of the 27.1 uA that sets the starve current, and the
vctrl leg M2 only 7.2 uA. The bias cell's noise therefore moves every stage's current at once.
Referred to vctrl it is 1.18 uV/rtHz at 100 kHz. The largest parts at vp are the flicker of
the beta multiplier's MN1 and MN2 (W = L = 1 um) and MP3, then XMNO and M1 itself, and at
10 MHz the same devices with the thermal noise of the beta multiplier's resistor. The loop
removes a period error only below its bandwidth (3.6 MHz at beta 0.235), and above it the ring
adds the error up over the eight cycles of each frame, so the noise from about 1 to 37.5 MHz
reaches the output.

A trial of the budget with M1's gate fed through a low-pass of a res_xhigh_po_0p35 resistor
(L = 100 um, about 0.6 MOhm) and a 1 pF cap_mim_m3_1 brought the bias part to 2.62 ps and the
total to 2.74 ps. The filter was placed in a copy of the noise deck only. It is not in the
design, because its time constant of about 0.6 us would also slow the ring's bias start-up,
which the loop bench starts 16 frames before acquisition, and the start-up sequence would
need a longer bias step. Larger bias devices (MN1, MN2, MP3), or a V-to-I whose vctrl leg
carries most of the current at the lock point, would lower the same noise at its source.

The referred noise depends little on how the ring's period splits between its pull-up and
pull-down currents, because the bias cell moves vp and vn together: weighting vp alone or vn
alone instead of half each changes it by at most 23% at 100 kHz and 8% at 10 MHz.

The figures are estimates from kit device noise (.noise at the bias points) and the schematic
ring's impulse sensitivity. They come from the jitter budget of the blocks bench, run at typical
outside CI with `signoff sim`, and the device shares from a .noise summary of the same noise
deck. The filtered case is the budget's own `jitter` mode with the changed noise deck.
