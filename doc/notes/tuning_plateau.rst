Tuning table read before the ring had settled
=============================================

The ring's starve bias settles slowly after a step of vctrl. The two diode units of the
V-to-I converter drive the gates of about 130 starve units and the decoupling capacitors,
so the bias has a time constant of roughly 4 ns. The first ring tuning bench held each
control level for 12 ns and read the frequency over the last 8 ns, before the ring had
settled. At typical, band 5, the table read 611 and 666 MHz at 0.5 and 0.6 V, while a ring
held at those levels for 30 ns runs at 621 and 680 MHz.

The loop bench takes its band and its preset control voltage from that table. With the low
table the preset that was meant to leave the ring 200 ps a frame slow left it about 80 ps a
frame fast. A fast ring lets the reference slide through the whole window, and the frames in
which it arrives before the opening pump up by the window lead while the late frames pump
down by only a short pulse. In that run vctrl climbed from 0.62 to 0.72 V, the ring ended
9% fast with nine periods in some frames, and the loop never locked. This is the failure
of the second reading's first case (acquisition that overshoots to a fast ring), seen here
in the transistor loop.

Each control level is now held for 30 ns and the frequency is read over the second half.
The runs of the blocks bench and the loop bench's band search use the same table.

The figures are from ring tuning runs and a loop bench run at typical on the schematic netlists, outside CI.
