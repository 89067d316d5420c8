Phase step at the fast corner
=============================

The loop bench applies a reference phase step of 100 ps (the reference later) after the tracker
cycle that follows lock, and compares the detector's error (fb_g less ref_g) frame by frame
with the model's, each taken from its own mean over the four frames before the step. The
largest difference, as a share of the step, is model_error_pct.

At typical the transistors show -85.7 ps in the frame of the step, then an overshoot of
+23.5 ps two frames later, settled within 2 ps after six frames. The model shows -100.8 ps and
+22.3 ps one frame later, and the two agree within 14.4 %.

At fast the transistors show -69.3 ps in the frame of the step (the timeout of the ring at fast
is about 97 ps) and +23.1 ps three frames later, but the model moves by only -7.1 ps and then
+3.4 ps, so the two differ by 64.7 %. No late_first frame follows the step on transistors. Why
the model's fast corner barely sees the step is not found yet; its cold starts at 80 and 85 MHz
also failed to lock in the typical run of the same bench.

The figures are from loop bench runs at typical and fast (262 frames) on the schematic
netlists, outside CI, with the model fitted in the same bench run.
