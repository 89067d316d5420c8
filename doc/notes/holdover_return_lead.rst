Returning reference short by the lead at fast
=============================================

When the reference returns after a holdover and rises before an opening, the multiplexer
injects at the opening and that period is short by the window lead. The logic holds the pump
through these early frames, so the held rate stays where it was and the phase walks into the
window by the lead less the held ring's slip each frame. The holdover bench returns the
reference a few walks before the ring's own edge (near) and just under half a period before the
opening (far), and follows each return on transistors from the switch to the logic through the
capture.

What failed
-----------

At fast the early frames of a return are short by more than 10% of the locked period:

=========  ====  ===========================  ==============================  =========================
Corner     Band  Early frames, near return    Far return, first frame         Mid-frame rise, one frame
=========  ====  ===========================  ==============================  =========================
typical    4     -9.42 % (138.5 ps)           -6.89 %                         -8.49 %
slow       6     -6.26 % (82.3 ps)            -5.98 %                         -5.90 %
fast       0     -13.83 % (230.5 ps)          -10.58 %                        -12.28 %
=========  ====  ===========================  ==============================  =========================

vctrl moved 0.02 mV or less while the pump was held, and no early frame pumped, so the hold
works and the shortening is the lead itself. The near return's early frames are shorter than the
single early frame of the mid-frame case, because the lead grows as the reference rises closer
to the opening.

Cause
-----

The window lead at fast is 1.2 to 1.4 stage delays (166.6 ps a stage at 75 MHz, band 0) where
the plan allows at most 0.9 stage delays, so that an injection at the opening shortens a period
by at most 9%. The same lead gives the mid-frame case its -12.2%.

Fix
---

Not in the design yet. Disarming a reference that is already high at the opening after lock
mends the mid-frame case, but acquisition keeps early injection, so the return needs the lead
itself under 0.9 stage delays at fast, or a capture after a holdover that disarms early
injection and walks the phase with late frames instead.

With stage 1's unstarved select gate (design review S-1) the holdover_period row is met at every
corner: the worst period error is 5.55, 4.98 and 8.17 % at typical, slow and fast, with no
runts (holdover bench, schematic, CI run at commit df988fa). The early injection at the opening
that this note describes is still there, so the row's margin at fast is the lead's.

The figures are from the holdover bench through signoff sim at each corner on the schematic
netlists (runs holdover_return_near, holdover_return_far and holdover_mid).
