Outputs lost by d_cosim
=======================

The settling run first co-simulated the ring model and the logic as two d_cosim instances (the
logic from build/cosim/mdll_logic.so). Both asked for the same place in ngspice's order of
irreversible models, and ngspice stopped with a segmentation fault. With distinct places the run
went on, but it printed ``XSPICE time is behind vtime`` 190 times, 3 of 204 windows had no inj
pulse at typical, and in another run a window lost its fb_g rise: the detector's up output then
stayed high for the whole frame and vctrl rose from 0.619 V to 0.823 V, after which the loop
never locked in 232 frames.

With one library for both, windows still lost an edge now and then. A debug trace of the shim
showed how: d_cosim steps a model to each queued input in turn, and the shim pauses it at every
output change. When an output came before one input in a time step and another output before a
second input of the same step, d_cosim sent both through one call of its code model, and the
second overwrote the first one's change flag, so the first edge never reached the deck. When the
model paused at an output more than d_cosim's delay before the step's end, d_cosim tried to cut
the step back to the output, but ngspice refused the breakpoint, and the output went out up to
90 ps late with ``output scheduled with impossible delay``. The vctrl word changes many times a
frame, so its inputs made both cases common.

The settling deck now avoids both:

- The vctrl word and bb pass through d_dff registers on a sampling clock whose edges come two
  picoseconds ahead of sixteen points a frame, two of them the reference's edges, so the
  model's inputs change at one time a step at most. The start's events lie on a 200 ps raster.
- d_cosim's delay spans five of the deck's longest time steps (250 ps against 50 ps at every
  corner), so every output leaves on time, even the fourth of the window's four edges within
  40 ps, each of which the model reaches in its own step. The ring decides on a reference one
  delay ahead of the edges it places, so the delay also stays 20 ps under the shortest time in
  the fitted rows from a decision to its ref_g and inj edges.
- The shim keeps each input for the time that d_cosim asked the step for, not the time where
  the model paused at an output on the way.
- The bench counts the edges of every window and fails on a window that lacks one, or on a
  d_cosim warning of a late output.

The figures are from settling-run decks at typical on the schematic netlists, and the delay
and steps from the settling runs at all three corners, outside CI.

The registered word still reached d_cosim in a batch of its own. Its register's clock edge
comes 2 ps ahead of the reference's and its two 1 ps delays add up to the reference's time in
picoseconds but not in floating point, so d_cosim queued the word and the reference as two
inputs at two times a fraction of a femtosecond apart and asked the shim for a step to each. In
the spur_pair bench's settling run at slow (ring with the unstarved select gate, 91 MHz), the
model paused at the replica's own rise before the reference and at fb_g's rise before the word,
and d_cosim marked the own rise unchanged when it sent fb_g's, so one window of 323 had no own
edge (a trace of the shim's steps, with the deck of that run, outside CI). The shim now lets the
model report at most one output for each time point: after a report, the further steps that
d_cosim asks for up to the same time only queue their inputs, and the next time point's first
step reports the next output at that output's own time. The same deck then gave all 323 windows
whole and the same lock time.
