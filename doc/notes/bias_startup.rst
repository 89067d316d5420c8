Bias settles too late after enable
==================================

From bias_en, the beta multiplier's output reached 1 % of its final current after 117 ns at
typical, 134 ns at slow and 100 ns at fast, with the ring's and the pump's share of ibias as
its load. That leaves nothing for the pump, whose currents must settle within 150 ns of
bias_en because the loop run closes its loop 16 reference frames later.

The start-up circuit was not the cause. It overshoots ibias by up to five times, but a weaker
start-up device changed nothing. The core's loop gain is close to one near its operating
point, and its two nodes carried 8 um^2 devices at 5 uA, so the slow pole sat at about 24 ns.

The core now uses L=1 at the same W/L (MP3, MP4, MP5 and MN1, MN2), a quarter of the gate
area, and RS grows from 37 um to 39.2 um to keep ibias near 10 uA. The current reaches 1 %
after 38, 45 and 32 ns at typical, slow and fast, and 2 % after 30, 37 and 27 ns in the bias
deck with twenty unit loads. Note that a quarter of the gate area should double the core's
flicker noise in amplitude. That follows from the areas and has not been simulated.

The core has since moved to 40 uA a branch for its noise (note "Bias core noise through the
ring's starve current"), with the same L = 1 and the same overdrive, and now reaches 2 % after
27, 31 and 22 ns in the bias deck.

The figures are from transient runs of the bias cell from bias_en with every node at 0 V, on
the schematic netlist, outside CI, and from the bias deck (bias.sp) at each corner.
