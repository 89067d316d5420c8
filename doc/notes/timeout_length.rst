Timeout longer than its budget
==============================

The repaired ring starts its timeout from the replica of stage 1, so a late window passes the
ring's own edge after a fixed chain: a high-threshold detector on the replica node, a gate
that opens only inside the window, a driver and the unstarved late pull-down of stage 1. The
chain tracks the band through the replica's own edge, but its gates do not scale with the
stage delay. The plan allows at most 0.8 stage delays (0.7 is the target), and the first ring
measured up to 1.34.

The detector was a nor gate first, then an inverter with a weak pull-down, then a dynamic node
with an lvt pull-up and a long reset device, and the gate and driver were widened. Each step
shortened the chain, but it still takes 155 to 200 ps at typical, 1.1 to 1.4 stage delays at
the rate of the target. The late pull-down also has to overcome the starved pull-up of the
reference branch, which the mirrored branches keep.

This is open. A shorter chain needs the late pull-down driven straight from the replica node,
which loads n1 and the replica with a wide gate, or a late pull-up cut in the reference branch,
which costs speed in the ring.

The figures are from blocks bench runs at typical on the schematic netlists, outside CI.
