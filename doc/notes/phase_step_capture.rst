Phase step inside the window's capture
======================================

The loop bench steps the reference later in loop_held and earlier in loop_held_16, by the
smaller of half the lead's margin over its floor and half the timeout at the kept band, so that
the step stays inside the window's capture. It holds the detector error (fb_g less ref_g) of
each frame against the model's answer to the same step from the same band, code and vctrl, each
taken from its own mean over the four frames before the step. The model missed the
specification's 20 % at every corner in two ways.

The model's answer is one frame long
------------------------------------

At typical (band 4, step 33.8 ps later) the transistors moved by -24.9 ps in the frame of the
step and -6.8 ps in the next, and overshot by +6.6 ps three and four frames later. The model
moved by -39.7 ps in the frame of the step and was back on its base in the next, so the two
differ by 44.0 % of the step later and 46.9 % of the step earlier. The model also had not settled in the 64 frames
that its step case runs before the step: its detector error fell from +20.3 to +11.1 ps over the
four frames before the step, while the transistors held within 1.6 ps. The table of the ring's
shift and charge against the reference's time, which the model is to take, is meant to carry
the part of the step that the multiplexer passes to the next cycle.

The step at slow is too small to judge
--------------------------------------

At slow (band 6, 95 MHz) the ring edge runs put the lead at 22.1 ps over a floor of 17.5 ps, so
the step is 2.3 ps. The transistors moved by -3.9 ps in the frame of the step later and by
+0.8 ps for the step earlier, and held within 0.1 ps of their base before either. The model sat
at a detector error of +44.8 ps before and after both steps, beyond the window's lead, and gave
no answer, so model_error_pct read 168 %. At this size a model that misses the step by 1 ps in
one frame already reads 43 %. The lead's small margin over its floor at slow is the review's
finding S-5.

The figures are from the loop bench on the schematic netlists through signoff sim at typical
and slow (runs loop_held and loop_held_16, the model fitted in the same bench), outside CI.
