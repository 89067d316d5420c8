Capture after a holdover ended half a period away
=================================================

After a holdover the logic turns injection on with the kept codes and holds the pump until
injection alone has brought the reference into the window, so that early frames cannot pump
the held rate past its value. The capture ended on the first frame with neither flag from the
fourth frame on, or on a switch between early and late frames.

What failed
-----------

The holdover bench returns the reference so that it rises 0.47 of a period before the first
opening with injection on again, still high there. The multiplexer injects at the opening, and
the reference then falls inside the window, about 350 ps after the opening at typical. The ring
flags that frame as one with neither flag at typical and fast and as an early frame at slow, and
the next window passes late. The frames alternate between the two while the reference sits half
a period away:

=========  =========================================  ===========================================
Corner     Frames from injection on                   Capture
=========  =========================================  ===========================================
typical    clean, late, clean, late, late             ended at the fifth frame on a clean frame
slow       early, late, early, late, clean            ended at the fourth frame on a switch
=========  =========================================  ===========================================

The pump then came on with the reference half a period from the window, which is the case that
the pump hold exists to avoid. In a 40-frame run at typical that followed the return on, the
acquisition's late frames pumped vctrl down from 0.6129 V to 0.5979 V before its hold, and early
frames then pumped it up by about 2 mV a frame. The worst period within those 40 frames was
-7.97%, and the run ended before the loop had locked again.

Cause
-----

A single frame with neither flag, and a single switch between early and late, are no evidence
that injection has caught the reference when the reference falls inside the window. The model
cannot show this, because its flags are exact.

Fix
---

The capture now ends on two frames in a row with neither flag, or on a switch between early and
late frames that holds for two frames, from the fourth frame on, and still after 512 frames. In
the alternating pattern neither happens, and the late frames walk the ring away until the
reference enters the window from the late side. tb_holdover has the alternating case with the
injected frame read both ways; it fails on the old rule and passes on the new one. With the new
logic the model's returns at 16 phases lock again at 75, 85 and 95 MHz with the typical fit
(worst period 5.0, 5.2 and 5.4%) and with the typical fit changed to a lead of 0.9 stage
delays and beta 0.28 at 95 MHz (worst 8.8%, no period short by more than the lead), and the
logic bench gives no failure. On transistors the pump stays held through the far return's five
frames at every corner.

The failing figures are from the holdover bench on the schematic netlists outside signoff
(returns at typical and slow, and one 40-frame return at typical), the fixed ones from the same
bench through signoff sim and from the model testbench with the logic.
