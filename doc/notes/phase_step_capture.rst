Phase step inside the window's capture
======================================

The loop bench steps the reference later in loop_held and earlier in loop_held_16, by the
smaller of half the lead's margin over its floor and half the timeout at the kept band, so that
the step stays inside the window's capture. It holds the detector error (fb_g less ref_g) of
each frame against the model's answer to the same step from the same band, code and vctrl, each
taken from its own mean over the four frames before the step. Wherever the runs gave the
figure, the model missed the specification's 20 %, in two ways.

The model's answer is one frame long
------------------------------------

At typical (band 4, step 33.8 ps later) the transistors moved by -22.6 ps in the frame of the
step and -5.6 ps in the next, and overshot by up to +8.6 ps two to five frames later. The model
moved by -41.3 ps in the frame of the step and was within 2 ps of its base in the next, so the
two differ by 55.4 % of the step later and 41.3 % of the step earlier. The model also had not
settled in the 64 frames that its step case runs before the step: its detector error fell from
+24.8 to +13.1 ps over the four frames before the step, while the transistors rose by 3.0 ps.
The table of the ring's shift and charge against the reference's time, which the model is to
take, is meant to carry the part of the step that the multiplexer passes to the next cycle.

The step at slow is too small to judge
--------------------------------------

At slow (band 6, 95 MHz) the ring edge runs put the lead at 22.1 ps over a floor of 17.5 ps, so
the step is 2.3 ps. The transistors moved by -2.6 ps in the frame of the step later and by
+0.8 ps for the step earlier, and held within 0.2 ps of their base before either. The model sat
at a detector error of +44.7 ps before and after both steps, beyond the window's lead, and gave
no answer (113 % and 47 % of the step). The bench leaves the figure out there, because loop_held
had not settled. At this size a model that misses the step by 1 ps in one frame already reads
43 %. The lead's small margin over its floor at slow is the review's finding S-5.

The figures are from the loop bench on the schematic netlists through signoff sim at typical
and slow (runs loop_held and loop_held_16, the model fitted in the same bench), outside CI.
