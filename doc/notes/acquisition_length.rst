Acquisition longer than its fixed hold
======================================

The loop bench presets vctrl so that the ring starts 200 ps a frame slow. With the repaired
ring the window opens only 0.3 to 0.5 stage delays (45 to 75 ps) before fb at typical, so the
first reference lands before the opening, and every frame injects at the opening and pumps up
by that lead. The phase goes on drifting while vctrl climbs. In the typical run, injection came
on at 296 ns with the ring at 1488 ps a period against the 1470.6 ps target, early frames
lasted until 602 ns while the period fell to 1425 ps, and late_first frames then pulled it back
until about 1.0 us. The reference slipped a whole ring period against the frames three times on
the way, and the loop settled near 1.1 us, about 65 frames after injection.

The sequencer held acquisition for a fixed 40 frames in its short mode, so the trim step began
and the untrimmed error was measured while the loop was still slipping. The bench then failed
on a frame of nine periods.

Acquisition now ends as the plan's sequence has it: after 16 frames in a row with neither
early nor late_first, once the fixed hold is over, with a limit of 400 frames that sets
cal_fail and holds the pump. The loop bench measures injected edges only from the untrimmed
frames on, and its run is 215 frames long to leave room for the longer acquisition.

The figures are from a loop bench run at typical on the schematic netlists, outside CI, with
the trim held at mid-scale through acquisition.
