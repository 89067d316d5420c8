Loop run in two parts
=====================

The whole sequence on transistors, from the preset band and control voltage through
acquisition, the trim, the tracker and lock to one held tracker cycle, took 275 frames and
2445 s at typical in CI, over the 30 minutes a corner that the specification allows a single
closed-loop run. The loop bench therefore runs the specification's two-run form at every corner.
You run it at one corner with ``signoff sim signoff/mdll.toml loop --corner typical``. The whole
sequence stays a make target (``make run``), and so does the trim search on transistors
(``make trim-search``). Both start from the operating point of the bias, the ring's control
stage and the pump, with the preset vctrl as an initial value only.

Settling run
------------

The settling run gives lock, the band, the trim code and vctrl, and the model's parameters for
the phase step. It is one function, ``settling_run(corner, fref)``. The run in ngspice, with the
detector, pump, sampler and bias on transistors, the logic co-simulated and only the oscillator
and dividers behavioural, is not merged yet. Until it is, python/mdll/loop.py stands in for it
with the model fitted to this corner's block runs and the real logic (the settling run on the
model). It starts from the band that the search rule keeps, vctrl 200 ps a frame slow and the
trim at code 16, runs the sequencer's trim search with the short counts and the tracker, and
ends once lock has held for a tracker cycle (32 frames).

Transistor runs
---------------

Every analog block is on transistors (loop/mdll.sp) and the logic is co-simulated with its
output cells. Nothing ideal is connected to the loop after the start. Each run starts from the
operating point of the bias, the ring's control stage and the pump at the settling run's band
and vctrl, and the logic's prelude carries the logic to lock on a 125 ps bench clock while the
macro runs (design note "Transistor loop run started in lock"). The logic runs the full trim
counts, so its tracker holds its code through every frame of a run, and it takes the macro's
pins three or four frames after the first injection.

=============  ==================================================================================
Run            Content
=============  ==================================================================================
loop_free      No reference, up to the first window after injection starts. It gives the ring's
               own fb rise, where the other runs place their first reference.
loop_held      The settling run's code. Settle frames, then 16 settled frames, then the reference
               one step later for 8 frames.
loop_held_16   Code 16, from the same start. Settle frames, then 9 settled frames, then the
               reference one step earlier for 8 frames.
=============  ==================================================================================

The first reference is placed for a detector error 12 ps above the model's settled error at the
code, which is the small phase error of the start. The settle frames are those in which an error
of 16 ps falls under 3 ps at the model's loop gain. The step is the smaller of half the lead's
margin over its floor and half the timeout, from ring edge runs of the kept band in the same
bench.

The figures come from these runs:

====================  ================================================================================
Figure                Source
====================  ================================================================================
locked                The settling run's lock bit held for a tracker cycle, and loop_held counted
                      right, corrected with the right sign and kept the logic in lock at its code
spe_ps                loop_held: the period that ends at each injected edge less the mean of the other
                      seven, at clk_out, averaged over the 16 settled frames (15 injected periods)
spe_untrimmed_ps      loop_held_16, the same over its 9 settled frames
count_error           loop_held: div32 rises over a whole number of div32 periods from the first
                      injection, against 8 ring cycles a reference cycle
spur_dbc, power_mw    loop_held's settled frames; power adds the logic core's OpenSTA estimate
model_error_pct       The worse of the two steps: detector error (fb_g less ref_g) by frame against the
                      model's answer from the same band, code and vctrl, each from its own mean over
                      the four frames before the step
====================  ================================================================================

A correction has the right sign when every frame whose detector error lies 3 ps or more from the
settled error moves vctrl against it, and the error then stays under its largest early value.
The run is steady when its settled frames lie within 15 ps of each other and within half the
largest early error of their mean. A run that is not steady gives no error, spur or step figure,
so that those rows fail. A tracker cycle takes 128 frames with the full counts, so no transistor
run holds one, and the static phase error is averaged over the settled frames alone.

Results
-------

The runs and their cost at each corner, with the settling run on the model standing in:

=======  =========  ==========  =======  ======  ===================  ==========================
Corner   Reference  Band, code  Step     Settle  Transistor runs      Bench, settling run's share
=======  =========  ==========  =======  ======  ===================  ==========================
typical  85 MHz     4, 17       33.8 ps  7       64.3 frames, 218 s   483 s, 190 s
slow     95 MHz     6, 17       2.3 ps   14      79.2 frames, 311 s   562 s, 181 s
fast     75 MHz     0, 14       47.6 ps  6       61.2 frames, 304 s   642 s, 235 s
=======  =========  ==========  =======  ======  ===================  ==========================

CPU seconds are those of the bench alone on a shared machine, where a transistor frame cost 2.8
to 5.1 s (7.5 to 14.2 s in the short run without reference, whose start is costly).

================  ===============  ========  ========  =====================================
Figure            Typical          Slow      Fast      Run
================  ===============  ========  ========  =====================================
locked            1                1         1         settling run on the model, loop_held
spe_ps            43.00 (code 17)  left out  left out  loop_held
spe_untrimmed_ps  37.93            17.77     left out  loop_held_16
spur_dbc          -30.61           left out  left out  loop_held
count_error       0                0         0         loop_held
power_mw          4.256            4.165     4.334     loop_held, logic core from OpenSTA
model_error_pct   55.37            left out  left out  model against loop_held, loop_held_16
================  ===============  ========  ========  =====================================

A figure is left out where its run was not steady, and its row then fails. At slow, loop_held's
error at clk_out still moved by -7.0 ps across its settled frames (-24.61 ps over them, about
-27.2 ps at their end), so its figure would have met the specification's 25 ps on the start's
tail alone. At fast neither run had settled: the detector error went to -85.6 ps (the ring fast)
three frames after the first injection and came within 10 ps of -5 ps only from frame 14.

The transistor loop's static phase error at clk_out is over the specification's 25 ps at
typical, as before (design note "Output error above the sampler's zero"). In the settled frames
the sampler reads bb high (a vote for a lower code) in 13 of 16 frames at code 17 and 3 of 9 at
code 16 at typical, so a transistor tracker would dither across codes 16 and 17 there. At slow
it reads bb low in every settled frame at codes 17 and 16, a vote for a higher code.

The whole sequence on transistors (bench sequence, outside CI) ran at typical with the preset
vctrl as an initial value only, from band 4 and preset code 19: the logic locked at 2.049 us
with its tracker on codes 15 and 16, and gave -37.37 ps at clk_out over three tracker cycles,
-39.72 ps at code 16 before the trim, -31.77 dBc and 4.257 mW (275 frames, 742 s of CPU). The
transistor sampler takes the tracker one or two codes below the model's code 17 at typical.

The settling run on the model leaves vctrl away from where the transistor loop settles, by
2.1 mV at typical (0.6172 V against 0.6151 V), 10.6 mV at slow and 8.5 mV at fast, so the
transistor runs start further from lock than the start's own 12 ps, and at slow and fast they
had not settled by their settled frames. The settling run in ngspice must bring vctrl within
about 15 ps a frame of the transistor loop's for the planned frames to hold.

The model's answer does not follow the transistors at any corner (design note "Phase step
inside the window's capture").

The figures are from the loop bench on the schematic netlists through ``signoff sim``, one
corner at a time, outside CI.
