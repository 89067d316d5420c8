Transistor loop run started in lock
===================================

The loop bench's transistor runs start from the operating point of the bias, the ring's control
stage and the pump, with vctrl as an initial value and nothing connected to it afterwards. The
co-simulated logic is carried to lock by its prelude on a fast bench clock and then takes the
macro's pins. The first starts of this form failed in five ways.

Ring bench tuning is not the loop's
-----------------------------------

The first start carried the settling run's vctrl onto the ring bench's tuning of the kept band
at the same time error a frame. At typical the ring bench puts the lock point of band 4 at
0.6303 V (plateaus 0.1 V apart), while the transistor loop at code 17 settles at 0.6150 V, so
that start would have run the ring about 150 ps a frame fast (10.1 ns/V over 8 periods). The
ring bench reads band 4 at 1489.8 ps a cycle at 0.6172 V, where the ring in the loop deck
settles at 1474.0 ps between windows, and two tuning runs of the same corner read band 4 at
0.5 V as 612.8 MHz (all bands at one level) and 597.7 MHz (one band at eight levels). The
bench's free-running lock point therefore lies about 10 mV above that of the ring in the loop
deck, and the injected period, 45 ps short at clk_out, puts the loop's own lock about 5 mV lower
still. The runs now start from the settling run's vctrl as it stands.

The settling run on the model still leaves vctrl off the transistor loop's: 0.6172 V against
0.6151 V at typical (about 22 ps a frame fast), 0.7597 V against 0.7491 V at slow and 0.5240 V
against 0.5155 V at fast. At slow and fast the loop took 15 to 25 frames to come back, and
its settled frames still hold the tail of that start.

Tracker steps inside the run
----------------------------

With the short trim counts the tracker steps every 16 frames, so a run of 30 frames held one or
two code changes in its settled frames and in its step, and the prelude left part of a block of
votes behind. In a run of the logic alone at typical, lock came at 64.35 ns with the tracker at
code 18, and the step onto code 17 at 66.85 ns left two of the prelude's votes in the next block.
The transistor runs now use the full counts, 64 votes a move, so the code holds for every frame
of a run. The prelude presets the tracker one code above the settled code, so that its third
step, after which it counts as in lock, lands on that code, and it stops one fast cycle after
lock. A run of the logic alone (a few milliseconds) finds that cycle at each code.

Prelude too long with the full counts
-------------------------------------

With the full counts and the 250 ps fast clock, the logic reached lock at 110.85 ns, 9.4 frames
at 85 MHz, in which the whole macro runs on transistors. The loop bench's prelude clock is now
125 ps, which brings lock to 67.98 ns. It must stay above the logic's 100 ps output delay,
because the prelude's sampler answers the trim code that the logic puts out.

First reference placed on the ring's own edge
---------------------------------------------

A reference that reaches rs at the fb rise of the first window gave a detector error (fb_g less
ref_g) of +28.4 ps in the first frame, against +6 ps once settled at code 17 (typical). The pump
pushed vctrl up by 0.7 mV, the error swung to -6.8 ps and took ten frames to come back, and a
check that held the first frame's error at clk_out against the whole run's change of vctrl called
the correction wrong although every frame moved vctrl against its own error. The first reference
is now placed for the model's settled detector error at the code plus 12 ps, from the detector
error that the ring edge run of the same band reads against the reference's arrival at rs, and
never further from that arrival than the step inside the window's capture. The correction is
judged frame by frame on the detector error: every frame 3 ps or more from the settled error must
move vctrl against it.

Reference ramps that started on time
------------------------------------

The reference source of the earlier held run began each ramp at the planned time, so each rise
crossed half the supply 50 ps later, and the reference reached rs 50 ps after the planned place.
The ramps are now centred on the planned time.

The pump's drivers at the start
-------------------------------

The operating point is taken with the pump on and the trim at code 16, its idle code, and the
logic holds the pump off until acquisition. In the run without reference at typical, vctrl read
0.61714 V before pump_on rose and 0.61707 V at the first window, which also holds the trim current
of code 16 over those 9 ns. The bias is not quite settled when injection starts: the ring's
period still falls by about 0.3 ps a cycle at 27 ns (1481.5 ps at 15 ns, 1477.2 ps at 27 ns and
1474 ps between windows later) as the bias moves away from its operating point, which adds a
few ps a frame to the start's error in the first frames. The whole sequence on transistors (loop.sp) starts the same way from
reset: the bias's enable, low until the sequencer's first step at 37.5 ns, moved vctrl up by
2.8 mV, and it was back within 0.1 mV of the preset by 100 ns, long before injection at 284.5 ns.

Tracker steps that reached the pump
-----------------------------------

The prelude hands the macro a tracker that has just counted itself in lock, so it steps across
the run's code and the next code up three times, at 51.85, 59.85 and 67.85 ns, inside the
transistor run's first frames, and the logic drove those steps onto the pump's trim inputs.
At fast with the unstarved select gate the run's code was 15, so every step crossed the carry
to 16, and each moved vctrl by 0.3 to 0.65 mV while the trim switches turned over (0.12 mV for
a step of the lowest bit alone at typical). In the CI run at commit bd88a72 one such step moved
vctrl up by 0.66 mV in frame 1 of loop_held, against an error of -22.7 ps, and the correction
was judged wrong. The output cells of the five trim bits now take the run's code from the
start and follow the logic from the handover on, which the prelude's cut leaves on the same
code, so the pump sees no step; the other outputs follow the logic from the start as before.
With that, loop_held at fast moved vctrl against the error in 10 of 10 frames.

The step at a carry is the pump's own: the trim switches and their tail nodes move charge onto
C_int when the code turns over, and a tracker that dithers across a carry in lock would move
vctrl the same way. The pending list carries it.

The figures are from loop bench runs on the schematic netlists (runs loop_free, loop_held and
loop_held_16, the logic alone, and the ring bench's tuning runs of the same bench), outside CI.
