Time step of the transistor loop runs
=====================================

The loop bench's transistor runs first stepped at most a fiftieth of a ring cycle, as the ring
benches do. At fast (band 0, 75 MHz) the detector error (fb_g less ref_g) of loop_held then
moved by 3 to 5 ps from frame to frame through its settled frames (spread 6.0 ps), and vctrl
by 0.19 mV rms a frame, which is some 10 ps of the pump's charge. The correction check of
loop_held_16 failed on a frame 4.5 ps above its settled error in which vctrl fell by 0.34 mV,
and the largest difference between the model and the transistors after a step (18.23 %) came
six frames after the step, where the transistors stood 6.1 ps off their base.

The same loop_held_16 deck run again with half the step moved by 0.6 ps rms a frame in its
settled frames, and vctrl by 0.017 mV. With the whole bench at half the step, loop_held's
settled detector error at code 14 moved from -4.1 ps to -8.0 ps and its static phase error at
clk_out from -36.16 ps to -32.15 ps. The noise and the offset come from the time step alone:
the deck's XSPICE option xtrtol=7 leaves the step limit as the only bound on the error, and a
fiftieth of a cycle does not resolve the pump's charge at fast, whose edges are the sharpest.
The ring's free-running period before injection at fast gives the convergence.

.. list-table::
   :header-rows: 1

   * - Largest step
     - Free-running period, 15 to 27 ns
     - fb rise in the first window
   * - a fiftieth of a cycle (33.3 ps)
     - 1394.86 ps
     - 36.1046 ns
   * - a hundredth (16.7 ps)
     - 1384.54 ps
     - 35.9456 ns
   * - a two-hundredth (8.3 ps)
     - 1382.44 ps
     - 35.9037 ns

The transistor runs (loop_free, loop_held and loop_held_16) now step at most a hundredth of a
ring cycle. At fast this took the transistor runs from 381 s to 437 s of CPU, 15 % more, and
loop_held's settled frames now lie within 1.3 ps of each other. The period moves by 0.15 %
more from a hundredth to a two-hundredth, against 0.74 % from a fiftieth to a hundredth. The
ring benches, the settling run's fit runs and the holdover bench still step a fiftieth of a
cycle, so their ring rates at fast read about 0.7 % low.

The figures are from loop bench runs at fast on the schematic netlists through ``signoff
sim`` (runs loop-fast-1 at a fiftieth and loop-fast-2 at a hundredth), and from their
loop_held_16 and loop_free decks run again by hand with a smaller step, outside CI.
