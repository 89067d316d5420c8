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
the phase step. It is one function, ``settling_run(corner, fref)`` in python/mdll/settle.py. It
runs in ngspice with the detector, the pump with its trim, the sampler and the bias on
transistors and the logic co-simulated, and only the ring and the dividers behavioural, fitted
to this corner's ring and pump runs in the same bench (design note "Settling run with a
behavioural ring"). It starts from the band that the search rule keeps, the trim code that the
model's own trim search settles on and a 200 ps phase error, and ends once the logic's lock bit
has held for a tracker cycle (32 frames with the short counts).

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
of 16 ps falls under 3 ps at the model's loop gain. The step is half the timeout at the kept band,
which is smaller at every corner than half the room that the settling run's table run measures
before a frame turns early (design note "Phase step inside the window's capture"). The
transistor runs step at most a hundredth of a ring cycle (design note "Time step of the
transistor loop runs").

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
largest early error of their mean, and its error at clk_out moves less than 5 ps from the first
four settled frames to the last four. A run that is not steady gives no error, spur or step figure,
so that those rows fail. A tracker cycle takes 128 frames with the full counts, so no transistor
run holds one, and the static phase error is averaged over the settled frames alone.

Results
-------

The runs and their cost at each corner:

=======  =========  ==========  =======  ======  ==================  ==================  ===========
Corner   Reference  Band, code  Step     Settle  Settling run        Transistor runs     Bench CPU
=======  =========  ==========  =======  ======  ==================  ==================  ===========
typical  85 MHz     4, 17       37.3 ps  7       190 frames, 252 s   64.3 frames, 376 s  630 s
slow     95 MHz     6, 19       31.4 ps  12      283 frames, 204 s   75.2 frames, 487 s  692 s
fast     75 MHz     0, 14       48.3 ps  8       190 frames, 298 s   65.2 frames, 437 s  737 s
=======  =========  ==========  =======  ======  ==================  ==================  ===========

The settling run's CPU includes its fit runs (band search, tuning, ring edges and the pump).
Every run locked and held lock for a tracker cycle in the settling run, and loop_held counted
right and corrected with the right sign.

================  ===============  ===============  ===============  ================================
Figure            Typical          Slow             Fast             Run
================  ===============  ===============  ===============  ================================
locked            1                1                1                settling run, loop_held
spe_ps            42.10 (code 17)  35.30 (code 19)  32.15 (code 14)  loop_held
spe_untrimmed_ps  37.34            22.39            46.93            loop_held_16
spur_dbc          -30.68           -31.53           -34.33           loop_held
count_error       0                0                0                loop_held
power_mw          4.333            4.231            4.409            loop_held, logic core from OpenSTA
model_error_pct   7.85             6.07             18.42            model against both steps
================  ===============  ===============  ===============  ================================

The static phase error at clk_out is over the specification's 25 ps at every corner. It lies
about 35 ps from the sampler's zero, from charge that the multiplexer's reference branch leaves
for the first n1 rise after each injection, and the sampler compares its edges through unequal
buffers (design note "Output error above the sampler's zero"). Both belong to the ring's next
cut. The spur meets -30 dBc at every corner, by 0.68 dB at typical.

The figures are from the loop bench on the schematic netlists through ``signoff sim``, one
corner at a time, outside CI: typical and slow on the tree with the settled tuning plateaus
(runs loop-typical-m and loop-slow-m), fast on the tree before them (run loop-fast-2).
