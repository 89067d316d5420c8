Acquisition that cannot pull in from a band 10% slow
===================================================

The band search keeps the fastest band that runs at no more than 30/32 of the target at v_low.
At 85 MHz (typical) that is band 5, 10.4% slow at v_low, and at 80 MHz band 4, 11.1% slow, so
every frame starts 1.2 to 1.4 ns long. An early frame injects at the window opening and takes
back only the lead, 0.4 stage delays (about 70 ps), so the reference slips through the whole
frame within about ten frames. While it slips, frames where it rises after the timeout pass
late and pump down, and early frames pump up by about the same charge. At 85 MHz vctrl crept
from 0.50 to 0.57 V in the 4.2 us after injection came on, against the 0.62 V that the target
needs, and at 80 MHz it stayed between 0.50 and 0.51 V. In both cases the 400-frame limit set
cal_fail, at every start phase tried. At 75, 90 and 95 MHz the kept band is 5.2, 8.9 and 6.6%
slow, and acquisition ends within the limit.

Pull-in from the slow side works only while early frames outnumber late ones by far, and the
plan's figure of beta times the lead a frame holds only while the frame error stays under the
lead. This is open. A longer lead, an early frame that pumps by more than the lead, a late frame
that pumps nothing after an early one, or a search that keeps a band nearer the target would each
help. The logic bench's cold starts sweep 75 to 95 MHz in 5 MHz steps and four start phases so
that a fix is seen.

The other corners fail the other way round as well. At slow the detector sees a late frame for
0.89 to 1.04 stage delays and an early one for only 0.17 to 0.29, so vctrl runs down from v_low
at every reference and ring phase, as in the transistor loop run at slow. At fast a late frame
counts only 0.05 to 0.09 stage delays against 0.74 to 0.78 for an early one, so early frames
drive the ring past the target (1.15 ns against 1.33 ns at 75 MHz) and it never comes back;
6 of the 20 cold starts lock.

The figures are from the model with each corner's parameters fitted by a blocks bench run on
the schematic netlists (at typical, the logic bench's case file), outside CI.
