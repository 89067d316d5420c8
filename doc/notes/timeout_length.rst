Timeout longer than its budget
==============================

The first repaired ring started its timeout from the replica of stage 1, so a late window
passed the ring's own edge after a fixed chain: a high-threshold detector on the replica node,
a gate that opened only inside the window, a driver and an unstarved late pull-down on n1. The
chain tracked the band through the replica's own edge, but its gates did not scale with the
stage delay. At slow, band 7 and 0.78 V it took 181 ps after the replica's edge (66, 38, 40
and 41 ps for its four steps), and the blocks bench measured 1.04 and 0.99 stage delays at
typical, 1.11 and 1.44 at slow and 0.60 and 0.74 at fast (bands 0 and 7). The plan allows at
most 0.8 (0.7 is the target).

A chain that starts after the own edge cannot be made short enough. The replica node falls
over about two stage delays, and at slow the gates that sense it are slow, so any detector
on it fires well after its midpoint.

The timeout now starts from n4, one stage before fb. A third ring stage on n4 drives fbd, a
copy of fb with its own band bank and 15 of the 26 starve units, so fbd lags fb by a share of
the stage delay at every band, vctrl and corner. Inside the window stage 1 has a third branch
for fbd, with the same stack as the fb branch, on the shared starve pair. fbd also cuts the
pull-up of the reference branch, next to the rs device, so that only one small node hangs on
n1. A late edge therefore falls like the own edge, delayed by fbd's lag, and a reference that
has already started n1 gains nothing from fbd because both branches share one starve current.
The late latch is now set by n1 falling inside the fine window (n1x) while rs is still low,
and a copy of its input hangs on the replica's n1x to keep the detector's gates equal.

The old detector, its dummy on n1 and the 10 um late pull-down took about a quarter of n1's
load, so n1 and the replica are now lighter and the mux is faster in both branches.

The figures are from blocks bench runs on the schematic netlists, outside CI, and are
repeated in the README's ring table.
