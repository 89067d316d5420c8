Timeout longer than its budget
==============================

The repaired ring starts its timeout from the replica of stage 1, so a late window passes the
ring's own edge after a fixed chain: a high-threshold detector on the replica node, a gate
that opens only inside the window, a driver and the unstarved late pull-down of stage 1. The
chain tracks the band through the replica's own edge, but its gates do not scale with the
stage delay. The plan allows at most 0.8 stage delays (0.7 is the target), and the first ring
measured up to 1.34.

The detector was a nor gate first, then an inverter with a weak pull-down, then a dynamic node
with an lvt pull-up and a long reset device. At slow, band 7 and 0.78 V, the chain then took
222 ps from the replica's edge to n1's fall: 52 ps to the detector node, 72 ps through the
window nand, 55 ps through the driver and 44 ps through the late pull-down. The nand's stack
was 2 um wide against an 8 um driver. With a 5 um stack and small restore devices in the nand
and the driver, the same chain takes 181 ps (66, 38, 40 and 41 ps), and the ring is not slower,
since only the detector's input loads the replica and n1.

The timeout is now 149.9 and 142.5 ps at typical (1.06 and 1.01 stage delays at bands 0 and 7),
192.8 and 180.5 ps at slow (1.11 and 1.43) and 97.1 and 93.6 ps at fast (0.60 and 0.74). Slow,
band 7 is still above the first ring's worst case, and only the fast corner meets the 0.8 budget.

This is open. A wider lvt detector device saves another 19 ps at slow, band 7, but it loads n1
and the replica and costs 1 % of the ring's speed, which slow, band 7 at 1.2 V cannot spare.
A shorter chain needs the late pull-down driven straight from the replica node, which loads n1
and the replica with a wide gate, or a late pull-up cut in the reference branch, which costs
speed in the ring.

The figures are from blocks bench runs and one ring edge run with extra probes, on the
schematic netlists, outside CI.
