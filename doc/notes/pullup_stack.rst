Ring slowed by a three-device pull-up
=====================================

The first mirrored multiplexer put three p devices in each branch's pull-up, the enable, a
gate for the late cut and the input. At high control voltage the starve device no longer
limits the current and the stack does, with its source followers losing a body-effect
threshold each. At slow, band 7 and 1.2 V, the ring ran at 757 MHz against 942 MHz for the
first ring on the same bench, and the rise of n1 took 392 ps against 189 ps.

Each branch now has two 8 um pull-up devices, the late cut is gone (the unstarved late pull-down
overrides the reference branch's pull-up), and every stage has 23 starve units instead of 21.
The same point runs at 925 MHz.

The figures are from free-running ring runs at slow with the bias cell, seldiv and outbuf, on
the first ring's sheets and on a SPICE netlist of the repaired ring written before its sheets
were drawn, outside CI.
