Replica held low by its own timeout
===================================

The first timeout detector on the replica node was a starved pull-up with a small reset
device. Outside the window the pull-up beat the reset whenever the replica node was low, so
the timeout signal stayed high, and the replica's own late pull-down, which the replica carries
to match n1, held the replica low. The ring stopped at slow from the first cycle after start.

The detector is now gated by the window, and the replica's copy of the late pull-down has its
inputs tied off, so it only loads the replica node.

The failure was seen in a ring edge run at slow, band 7 and 1.0 V, on a SPICE netlist of the
repaired ring written before its sheets were drawn, outside CI.
