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

Model that had not settled before the step
------------------------------------------

The model's step starts from the transistor run's band, code and vctrl and settles before the
step, because the model's lock point at a code lies a few mV from the transistor run's. With the
unstarved select gate it lay 2.7 mV higher at fast, and after 64 frames the model's detector
error still fell by about 1 ps a frame (+12.1 to +8.9 ps over the four frames before the -35 ps
step from code 16). Each response is taken from its own mean over those four frames, so the
drift went on into the frames after the step and counted as the model's error: 20.64 % of the
step, against 20 %. Run from the same parameters with 256 settling frames, the model's four
frames before the step lie within 0.1 ps of each other at +6.7 ps, and the same comparison gives
13.20 % (model runs on the parameters and transistor responses of the CI run at commit bd88a72,
outside CI). The loop bench now settles the model 256 frames; on the ring before the gate the
figures moved by 0.2 % or less (the CI run at commit 9865690, the same way).
