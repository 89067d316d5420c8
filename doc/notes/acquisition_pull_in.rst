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

The other corners failed the other way round as well. At slow the detector sees a late frame
for 0.89 to 1.04 stage delays and an early one for only 0.17 to 0.29, so vctrl ran down from
v_low at every reference and ring phase, as in the transistor loop run at slow. At fast a late
frame counts only 0.05 to 0.09 stage delays against 0.74 to 0.78 for an early one, so early
frames drove the ring past the target (1.15 ns against 1.33 ns at 75 MHz) and it never came
back. Of the 20 cold starts, 12 locked at typical, none at slow and 6 at fast.

Cause
-----

While the reference slips, the flags follow a fixed order. A slow ring runs inside, early,
late, inside, early, and so on, because the reference moves earlier in every frame. A fast ring
runs inside, late, early, inside. In each slip the frames of one flag pump the right way and
those of the other flag pump the wrong way, and their charges cancel. A second effect spoils
the end of the pull-in. An early run that starts while the ring is still slow goes on after the
ring has reached the target, because the reference then walks back toward the window by only
the lead a frame, and every early frame of that walk pumps up again. The ring overshoots, and
at fast, where late frames hardly pump, it does not come back.

Fix
---

The logic holds the pump (pump_on low) in acquisition by the rule below, in rtl/pull_in.sv.

* The sign of the error is taken from the flags next to a frame with neither flag. Inside
  followed by early, or late followed by inside, means slow. Inside followed by late, or early
  followed by inside, means fast. Acquisition starts slow, because the search keeps a slow band,
  and the sign stays as it was while no frame is inside.
* A frame after a wrong-way frame (late while slow, early while fast) is held.
* A right-way run pumps for one frame fewer than the previous right-way run lasted, so the
  wrong-way frame that ends it does not pump before its flag is read. The first run pumps for
  at most 7 frames.
* Past that point every eighth frame of the run still pumps. A ring that sits about one lead
  slow, where the reference hardly moves, still gets closer, and a reference walking back to
  the window after the target is reached gets few extra pulses.
* After 128 wrong-way frames in a row the sign turns. A slow ring crosses the late part of the
  frame within that for any timeout over 52 ps, so a longer late run can only come from a fast
  ring that no inside frame has shown. Without this, one fast cold start of 72 stayed held in a
  late run of about 190 frames.

The flags are read, and the hold is moved, on the falling edge of div8. That edge comes mid-frame,
so the hold never lands between ref_g and fb_g. A hold moved on the reference edge did, and the
detector then kept one output on for a whole frame (see "Pump hold moved inside a detector pulse").
The step also gates the hold, which takes two frames to clear after the step has changed.

The pump bench's resume run holds pump_on for 100 ns, with up or down on and at trim codes 0 and
31, and releases it. Up and down are back within 1% 5.4 to 6.4 ns after pump_on rises and 6.2 to
8.9 ns after it (fast to slow, band 0), so within a frame. The next window comes about 5.3 ring
cycles (7 to 9 ns) after the release, so a pulse in the first frame after a hold can be a few
percent short. That does not matter while the loop pulls in. The trim currents take 7.0 to 12.8 ns
to come within 0.5 ps equivalent, but the trim sits at its idle code through acquisition, and
no hold comes after it. So pump_on holds both the pump and the detector, and no separate
detector hold is needed.

Results
-------

.. list-table::
   :header-rows: 1

   * - Model cold starts (5 references, 4 ring phases)
     - Typical
     - Slow
     - Fast
   * - Before, locked of 20
     - 12, none at 80 and 85 MHz
     - none
     - 6
   * - After, locked of 20
     - 20
     - 7, none at 85 to 95 MHz
     - 20
   * - After, lock_time_us
     - 16.21
     - not given
     - 15.12

A wider sweep, 75 to 95 MHz in 2.5 MHz steps and eight ring phases, locks 72 of 72 at typical
(slowest 16.21 us) and 72 of 72 at fast (slowest 15.37 us).

At slow every cold start now pulls in the right way, but too slowly. At 85 MHz the period came
from 1.637 ns to 1.540 ns in the 400 frames, against a target of 1.471 ns. An early frame there
pumps only 0.17 to 0.29 stage delays, which at beta 0.19 moves the frame by about 5 ps, and the
reference is early in about half the frames, so 12% takes about 1000 frames. With the slow
corner's lead and early charge set to 0.5 stage delays at bands 0 and 7 and nothing else changed,
all 20 slow cold starts lock, the slowest after 16.1 us. At 0.4 stage delays 15 lock. With the
lead at 0.5 and the timeout shortened to 0.7 stage delays (late charge 0.5), 19 lock. So the slow
corner needs the longer lead, which is a ring change, and the logic alone does not reach it.

In the transistor loop at typical, started from the loop bench's preset (band 5, 200 ps a frame
slow), acquisition ended 66 frames after injection came on (1.061 us against 0.285 us), and lock
came at 1.979 us with a static phase error of 19.6 ps, a spur of -36.7 dBc and a count of 32. That
run had the hold without the 128-frame turn and the step's gate, neither of which can act in an
acquisition of 66 frames.

The logic bench's failures went from 29 to 5. Every cold start passes, and the 5 left are the gap
in the trim (3) and the periods around a lost and returning reference (2), as before.

The figures are from the model. Typical uses the logic bench's case file, and slow and fast use
the parameters fitted by blocks bench runs at those corners on the schematic netlists. They come
from runs outside CI: the cold-start sweeps acquire-model-typical, -slow, -fast and -wide, the logic
bench runs acquire-logic and, for the figure before the fix, one on the parent commit, the pump
bench's resume runs acquire-resume-typical, -slow and -fast (schematic), and the loop bench run
acquire-loop (schematic, logic co-simulated). The slow results
with a longer lead come from edited copies of the slow parameter file and are estimates.
