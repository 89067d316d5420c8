Loss-of-reference flag late on the rising edge of div8
======================================================

The loss-of-reference detector samples a toggle of the reference once a frame on div8 and
flags after two frames without a change. The sampling edge was meant to sit four ring cycles
after the injected edge, half a frame from any move of the toggle, which puts the flag 3.5
frames after the last reference edge. In the dividers bench at typical (680 MHz, schematic)
the select counter's div8 rises 6.77 ring cycles after the injected edge and falls 2.74 ring
cycles after it, with a duty cycle of 49.6%. On the rising edge the flag would come 3.85 frames
after the last edge, and the late frames that follow a lost reference lengthen each frame by the
timeout (about 1.3% at typical), which leaves under a tenth of a period against the
specification's four.

The detector now runs on the falling edge of div8, with its own reset release on that edge.
The flag comes 3.34 frames after the last edge, and the sampling edge is still 2.7 ring cycles
away from the reference edge. In the logic testbenches, which place the falling edge a third of
a frame after the reference, the flag comes 3.37 to 3.38 periods after the last edge, and 3.19
and 3.56 with the reference moved 0.2 frame either way.

The edge times are from the dividers bench at typical on the schematic netlists; the flag times
are from RTL simulations in Icarus and Verilator. The slow and fast corners were not run.
