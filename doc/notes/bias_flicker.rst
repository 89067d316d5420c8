Bias core noise through the ring's starve current
=================================================

The random-jitter budget at typical estimated 8.20 ps rms from 10 kHz to 37.5 MHz, over the
specification's 8 ps, and 8.16 ps of it came from the bias cell and the V-to-I converter. The
ring itself (0.63 ps white, 0.30 ps flicker), the pump (0.30 ps) and the reference path
(0.18 ps) were small beside it.

At the typical lock point (band 5, vctrl 0.632 V) the V-to-I's fixed leg M1, a mirror of the
bias cell's ibias diode, carries 19.9 uA of the 27.1 uA that sets the starve current, and the
vctrl leg M2 only 7.2 uA. The bias cell's noise therefore moves every stage's current at once.
The loop removes a period error only below its bandwidth (3.6 MHz at beta 0.235), and above it
the ring adds the error up over the eight cycles of each frame. Only 0.5 ps of the bias part
came from below 1 MHz and 5.1 ps from below 10 MHz, so what counts is the noise from a few MHz
to 37.5 MHz, where the referred density was 546 nV/rtHz at 1 MHz and 339 nV/rtHz at 10 MHz.

In that band the core's channel thermal noise, not its flicker, was the larger part. The beta
multiplier's loop gains up the noise of each of its devices, and it ran only 5 uA a branch.
Weighted by the loop's transfer, a .noise summary of the budget's noise deck gave these parts:

======================  =======  =======
Device                  Before   After
======================  =======  =======
MN1                     4.28     1.72
MP3                     3.97     1.63
MN2                     2.85     1.16
MP4                     2.36     0.98
MNO                     1.85     0.97
MP5                     1.40     0.75
V-to-I M5 (vn diode)    1.92     2.00
V-to-I M1               1.34     1.40
======================  =======  =======

The figures are ps rms, and the parts add in power. Of MN1's 4.28 ps, 3.36 ps was thermal and
2.64 ps flicker, and MP3's part was almost all thermal. Larger gates at the same current would
have cut only the flicker and slowed the bias start-up, which the note "Bias settles too late
after enable" already had to shorten.

A low-pass on M1's gate was tried in a copy of the noise deck, with a res_xhigh_po_0p35
resistor (L = 100 um, about 0.6 MOhm) and a 1 pF cap_mim_m3_1. It brought the total to
2.74 ps, but its 0.6 us time constant does not fit the bias step of 16 reference frames,
168 ns at 95 MHz. A first-order corner that settles to 1 % inside that step, about 5 MHz, would
have left about 4.5 ps of bias noise. That figure weights the core's simulated noise by the
filter's response and was not simulated with the filter in place.

Fix
---

The core now runs 40 uA a branch at the same overdrive, eight times the old W/L at L = 1 um
(MP3, MP4 and MP5 eight 4/1 units each, MN1 four and MN2 sixteen 2/1 units). MP5 feeds 40 uA
into four MNO units, so each consumer still mirrors the gate voltage of a 10 uA unit and no
ratio in the ring or the pump changes. A device's thermal noise current grows with the square
root of its current, so the core's relative noise falls by about that square root. RS shrinks
from 39.2 um to 3.74 um to set the new current. The larger gate area and the higher current
keep each node's time constant, and the start-up is slightly faster. The bias cell draws
0.18 mW more at typical.

The budget now gives 4.31 ps rms, of which 4.24 ps comes from the bias and the V-to-I. The
largest part left is the flicker of the V-to-I's vn diode M5 (W = 1 um, L = 0.3 um), which the
stages' pull-down devices mirror, so it can only be made larger together with them.

===========================================  =========  ===========  =========
Figure                                       Typical    Slow         Fast
===========================================  =========  ===========  =========
rj_ps, before and after                      8.20/4.31
ibias unit current, before and after (uA)    9.82/9.82  10.17/10.24  9.68/9.75
bias start-up to 2 %, before and after (ns)  30.4/26.6  37.3/31.3    26.7/22.4
pump up and down settling (ns)               61.1       66.5         54.4
trim settling from bias_en (ns)              88.9       110.4        89.5
band 0 at 0.5 V (MHz)                        443.2      392.1        535.7
band 7 at 1.2 V (MHz)                        1139.1     927.6        1459.4
smallest band overlap (%)                    49.9       29.1         75.3
v_low (V)                                    0.500      0.475        0.525
===========================================  =========  ===========  =========

Before the change the pump settled in 56.2, 57.0 and 48.8 ns and the trim in 85.4, 108.7 and
83.8 ns, so both now take up to 10 ns longer but stay well inside the 168 ns bias step.

The jitter figures are estimates from kit device noise (.noise at the bias points) and the
schematic ring's impulse sensitivity. Every figure comes from the schematic netlists with
estimated wire loads, run outside CI. The budget and the typical column come from the blocks
bench at typical (`python3 benches/mdll_bench.py blocks`), and the slow and fast band figures
from its tuning mode at each corner. The pump figures at slow and fast, and every pump figure
before the change, come from the bench's pump start-up run alone at each corner, and the budget
before the change from the bench's jitter mode at typical. The bias current and
start-up time come from the bias deck (bias.sp), and the device parts from a .noise summary of
the budget's noise deck at the lock point. The overlaps at slow and fast come from the tuning
mode's full curves, one run a band, while the blocks bench's band_overlap_pct takes one run a
control level, so the two differ slightly.
