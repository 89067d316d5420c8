Periods out of bounds around a lost and returning reference
===========================================================

The logic bench stops the reference after lock at 75 MHz and brings it back at 16 phases of a
period. Three kinds of period broke the bounds that the plan sets for this case, 10% of the
locked period either way and no period shorter than the locked one less the window lead, and a
reference lost during the trim was not flagged at all. With the logic as it was and the case
file of the time, the bench gave five failures:

==============  ===========================================================================
Case            Failure
==============  ===========================================================================
gap_in_trim     vctrl fell 395 mV during a 2 us gap, no lor in STATUS, no lock after the return
never_returns   3 periods 10.1 to 10.5% long before the flag
return_phases   142 periods over 10% off and 121 short by more than the lead, worst 11.3%
==============  ===========================================================================

Causes
------

The detector was armed only at lock. A reference lost during the trim froze the ref-domain
sequencer with the pump on, and each late frame pumped down until the gap ended.

The late periods before the flag are one timeout long. The case file was fitted before the
ring's timeout was taken from fbd and held 1.04 stage delays at band 0, so every late frame was
over 10% long. The CI run's blocks bench at typical fits 0.47 (band 0) and 0.52 (band 7), and the
holdover bench on the schematic ring gives late periods of +5.6% at typical. The model's ring was
right and its parameters were stale.

After the return the sequencer rejoined acquisition with the pump on, and the reference met the
free-running frame at an arbitrary phase. The acquisition hold takes an early frame for a slow
ring, so each early frame pumped up while injection walked the phase by one lead a frame. With
the CI run's fit, vctrl climbed from 0.606 to 0.73 V on one return, the ring ran 10% fast in
frames that alternated early and late, acquisition reached its limit, and 8 of 16 returns never
locked again.

Holding the pump until injection alone has caught the reference is not enough by itself. The
three late frames before the flag pump vctrl down by about 6 mV, which leaves the ring 61 ps a
frame slow at band 2 against a window lead of 56 ps. Early frames then never reach the window
with the pump held.

Fix
---

The detector is armed at the step from acquisition to the trim, and no second guard is added.
The detector already holds the pump, stops injection and keeps the codes, and it waited for lock
only because its single sampling flop needs the reference edge away from div8's falling edge.
That holds once acquisition has ended on 16 frames with neither flag, because the reference is
then injected in every window. It does not hold during the band search or acquisition, where the
reference can sit anywhere in the frame. In the search the ring can also run so slow (near 490
MHz at slow) that div8 sees two reference edges in some frames and would flag a healthy
reference. A reference lost there is still not flagged. In a model run with the 2 us gap moved
40 frames into acquisition, vctrl fell 20 to 31 mV at 75, 85 and 95 MHz, and at 75 MHz the loop
did not lock again within 20 us. A loss during the trim now takes the sequencer to holdover as a
loss during tracking does. On the way back the kept trim code serves as the acquisition's idle
code, and the search starts over once acquisition ends.

While the detector is armed it also holds the pump on the first four late frames in a row. The
first late frame has pumped before the falling edge of div8 reads its flag, so the droop falls
to one late frame's charge.

After a holdover, acquisition turns injection on with the pump held and waits for a frame with
neither flag, at least four frames in and at most 512. The injected edges move the ring by the
lead (early) or the timeout (late) a frame without changing its rate. The pump then comes on
with the reference in the window, and acquisition goes on as at start-up. A reference that
returns at another rate, still within the count of 32 +/- 1, can step over the window, so a
switch between early and late frames with no clean frame between also ends the wait.

The case file is now the fit of the CI run's blocks bench at typical, whose blocks are those of
the current schematics.

Results
-------

With the fix and the new case file, gap_in_trim keeps vctrl within 0.01 mV, sets lor and locks
again 11.9 us after the return. never_returns and return_phases stay within 5.0% at worst with
no period short by more than the lead, and every return locks again after 6.9 to 9.1 us. The
wait for a clean frame took up to 180 frames (85 MHz). At 85 and 95 MHz the worst periods are
5.2 and 5.4%. The same cases with the slow and fast fits of the CI run pass at 75 and 95 MHz,
except at fast, 75 MHz, where the model does not lock from a cold start at all. With the old
case file the fix leaves only the late periods before the flag and after the return over 10%
(10.3%), which a timeout of 1.04 stage delays forces.

In a variant of the return_slower case, which is not in the bench, a reference that returns 1
or 2% faster or slower than it left locks again in all 12 runs at 75, 85 and 95 MHz on the
typical fit, and in every run with the slow fit at 75 and 95 MHz and the fast fit at 95 MHz.
With the logic as it was, two of the 12 typical runs reached the acquisition limit.

On transistors the holdover bench at typical with the changed logic co-simulated gave a worst
period error of 9.03% and no runt, as before, because its worst period came from a reference
that rises halfway through a frame. The bench then forced vctrl through a preset switch while
injection was off and followed the return for two frames only. The bench that replaced it
follows the return through the capture, where a single clean frame turned out to be no evidence
of capture (design note "Capture after a holdover ended half a period away").

The new case file brings in a known acquisition miss. Three cold starts (75 MHz with the ring
3.3 ns later, 80 MHz with 10 ns, 85 MHz with 6.7 ns) reach the 400-frame acquisition limit, as
the blocks bench's own cold starts at typical do, so the logic bench now gives 9 failures (three
checks each).

The figures are from the model with the typical case files (the logic bench) and with the CI
run's slow and fast fits (the model testbench run case by case), and from the holdover bench on
the schematic netlists, all outside CI.
