Phase step inside the window's capture
======================================

The loop bench steps the reference later in loop_held and earlier in loop_held_16, and holds
the detector error (fb_g less ref_g) of each frame against the model's answer to the same
signed step from the same band, code and vctrl, each taken from its own mean over the four
frames before the step. The model is the one-band model that the settling run fits to its own
ring, detector and pump runs at the corner, with the table of the ring's shift against the
reference's time. The step must stay inside the window's capture, so that the loop answers as
a linear loop: it is at most half the room that the reference has before its frame turns early,
and at most half the timeout.

Step from the lead's margin
---------------------------

The first form of the bench took the room from ring edge runs of the kept band: the window
lead's margin over its floor, the reference branch's delay less the fb branch's plus the early
flag's set-up. At slow (band 6, 95 MHz) the lead read 22.1 ps over a floor of 17.5 ps, so the
step was 2.3 ps. The transistors moved by -2.6 ps in the frame of the step later, and a model
that misses such a step by 1 ps in one frame already reads 43 %. At typical (band 4, 33.8 ps)
the model of the blocks bench's kind, without the settling run's table, moved by -41.3 ps in
the frame of the step and was back within 2 ps in the next, where the transistors moved by
-22.6 ps and then -5.6 ps and overshot by 8.6 ps, so the two differed by 55.4 % and 41.3 %.
Those figures are from the loop bench before the settling run in ngspice was joined to it.

Room measured from where the loop settles
-----------------------------------------

The lead and its floor are both counted from the ring's own edge, whereas the loop settles
where the sampler turns. There the reference reaches rs 39 to 49 ps after the own fb rise, so
a step earlier has that much more room than the lead's margin shows. The floor's set-up term is
also known only to 7.4 ps (the design review's finding S-5), more than the 4.6 ps margin at
slow. The lead's margin over its floor is the window's own margin at its opening, and it stays
the measure of S-5. It is not the capture of a step from lock.

The settling run's table run places 17 references across the window at the kept band's lock
point and reads every window's flags as the logic does. It measures directly how far a
reference can come earlier than the sampler's zero before its frame turns early. The bench
therefore takes the room from the table run. Because the early bound is known only within the
gap between the latest early window and the earliest injected one, the room is counted from
the earliest injected reference, not from the bound's middle.

.. list-table::
   :header-rows: 1

   * - Figure (reference at ref_in after the own fb rise)
     - Typical
     - Slow
     - Fast
   * - sampler's zero
     - -245.6 ps
     - -264.9 ps
     - -236.6 ps
   * - early bound, within
     - -372.0 ps, 72.6 ps
     - -362.0 ps, 42.5 ps
     - -394.0 ps, 104.1 ps
   * - earliest injected reference
     - -335.7 ps
     - -340.7 ps
     - -341.9 ps
   * - room, half of it
     - 90.1 ps, 45.1 ps
     - 75.8 ps, 37.9 ps
     - 105.4 ps, 52.7 ps
   * - timeout, half of it
     - 74.4 ps, 37.2 ps
     - 62.6 ps, 31.3 ps
     - 96.6 ps, 48.3 ps
   * - step
     - 37.2 ps
     - 31.3 ps
     - 48.3 ps

Half the timeout sets the step at every corner. The transistor runs confirm that both steps
stay inside the capture: no window is flagged early or late_first in the 8 frames from either
step at any corner.

Results
-------

With the step inside the capture and the settling run's model, the model follows the
transistors at every corner. Both move by half to two thirds of the step in the frame of the
step, come back over the next two frames and overshoot by up to 11 ps two to four frames
later.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step later, loop_held
     - Step earlier, loop_held_16
     - model_error_pct
   * - typical (band 4, code 17 and 16)
     - 15.18 %
     - 11.74 %
     - 15.18
   * - slow (band 6, code 19 and 16)
     - 4.61 %
     - 12.51 %
     - 12.51
   * - fast (band 0, code 14 and 16)
     - 10.56 %
     - 18.23 %
     - 18.23

At fast the transistor run's detector error moves by 3 to 5 ps from frame to frame in the
settled frames, about a tenth of the step, and the worst difference (18.23 %) comes six frames
after the step earlier, where the transistors stand 6.1 ps above their base and the model
2.6 ps below its own.

The figures are from the loop bench on the schematic netlists through ``signoff sim``, one
corner at a time, outside CI (runs loop-typical-1, loop-slow-1 and loop-fast-1), with the model
and the table fitted by the settling run of the same bench.
