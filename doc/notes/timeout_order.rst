Timeout that beat the detector's own edge
=========================================

In the first closed-loop runs the ring's late edge reached the detector about 25 ps before
fb_g. The timeout replica started from fb itself, while fb_g came out of a four-input gate
driven by the slow, starved fb ramp, so fb_g rose 126 to 137 ps after fb and late only 100 ps
after it. Late reset the detector before fb_g arrived, fb_g then set a stray down pulse, and
every frame ended with late_first. The equilibrium of the detector sat on the timeout itself,
so the loop never locked and the trim had nothing to act on.

The late branch of the multiplexer had a second fault. It pulled n1 down through the shared
starve device with a 1 um transistor, so n1 crossed half the supply about 300 ps after late
and a late frame was 2.4 stage delays long instead of under 0.7.

The replica now starts from fb_g, so late reaches the detector after fb_g by construction,
and the ref and fb gates use wider stacks, which brings fb_g to about 95 ps after fb. The late
branch pulls n1 to ground without the starve device.

Late now falls only after the window has closed and fb_g has fallen, which is later than fb's
own fall. The first loop run with this change held n1 low through that gap, and each late
frame grew by about 600 ps (2071 ps against 1430 ps). A second transistor in the late branch,
driven by fb, now opens the branch as soon as fb falls, the same way the fb branch is cut.

The ring edge runs of the blocks bench print the order of late and fb_g in every window and
the timeout as the shift of n1 against its own delay from fb.

The figures are from loop bench runs and ring edge runs at typical on the schematic netlists, outside CI.
