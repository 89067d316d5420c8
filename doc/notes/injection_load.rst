Injected edge slowed by the multiplexer's pull-up node
======================================================

The first locked runs at typical showed an untrimmed static phase error of +114 ps, more than
twice the trim's range. The injected n1 edge came 268 ps after ref_in, while the ring's own
n1 edge came 134 ps after fb, although both branches of the multiplexer have the same stack
and the same starve device.

The difference was the pull-up stack. Its middle node x2 sits between the window device and
the fb device, both 11 um wide. When the ring's own edge arrives, fb turns its device off and
x2 is cut from n1. When the reference injects, fb is still low, so x2 hangs on n1 and the
starve current has to discharge both. The two pull-up devices are now 6 um wide, which keeps
the rise of n1 well inside the starve current and halves the charge on x2. The untrimmed error
fell to +70 ps in the same run (+61 ps with 4 um devices, at a ring 4% slower).

A full match needs the pull-up stack to leave n1 in the same way for both edges. That is not
done yet, and the pending list carries the static phase error with its figures.

The figures are from loop bench runs at typical on the schematic netlists, outside CI, with the multiplexer's pull-up devices at 11, 6 and 4 um.
