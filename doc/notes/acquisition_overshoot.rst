Acquisition overshoot into a false lock
=======================================

The loop bench presets vctrl so that the ring starts 200 ps a frame slow, with injection and
the pump off. When the logic turns them on, the reference sits anywhere in the frame. In the
typical run it was armed and already high at the first opening, about 1.5 ns early. Each of
the next 13 frames injected at the opening and pumped up by the window lead, vctrl rose by
43 mV instead of the 19 mV that the rate needed, and the ring ended about 270 ps a frame fast.
The reference then slid past the timeout and out of the window.

From there the loop stayed frequency locked in the wrong state. Every frame was a late_first
frame, the timeout stretched one period by about 150 ps, which made the eight periods as long
as a reference period, and the reference never reached a window again. The detector's down
output in those frames was a 70 ps runt that the pump's switch drivers did not pass, and the
pump's own offset of about 36 nA at trim code 16 kept raising vctrl. The loop bench's first
measurement took the edges after each reference edge for injected ones and reported a steady
error of -27 ps, so its edge search now also requires that no late_first frame occurs in the
measured frames.

This is the first case of the second reading of the plan, seen in the transistor loop. The
ring's ref_g output now rises on late as well as on the reference, and the detector's own
late input is held low. A late frame is then compared like any other and pumps down for the
timeout (about 75 ps a frame at typical), so a ring that overshoots is pulled back.

The figures are from loop bench runs at typical on the schematic netlists, before and after the fix, outside CI.
