Phase step at the fast corner
=============================

The loop bench applies a reference phase step of 100 ps (the reference later) after the tracker
cycle that follows lock, and compares the detector's error (fb_g less ref_g) frame by frame
with the model's, each taken from its own mean over the four frames before the step. The
largest difference, as a share of the step, is model_error_pct.

At typical the transistors move by -90.6 ps in the frame of the step and +18.6 ps two frames
later, and the error stays within 1.5 ps of +0.5 ps from the sixth frame on. The model moves by
-102.9 ps and +20.2 ps one frame later, and the two agree within 14.4 %.

At fast the transistors move by -71.9 ps in the frame of the step (the ring's timeout at fast is
about 97 ps) and +21.5 ps three frames later, but the model moves by only -7.1 ps and then
+3.4 ps, so the two differ by 64.7 %. No late_first frame follows the step on transistors. Why
the model's fast corner barely sees the step is not found yet; its cold starts at 80 and 85 MHz
also failed to lock in the typical run of the same bench.

The figures are from loop bench runs at typical and fast (262 frames) on the schematic
netlists, outside CI, with the model fitted in the same bench run.
