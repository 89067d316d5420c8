Held vctrl rings under trapezoidal integration
==============================================

A start-up run that held vctrl on an ideal source read a constant 2 uA into every idle pump
until 400 ns, when all of them jumped to their final currents at the same instant. The bias
deck's mirror showed the same kind of tail: a 2 % error that faded over 500 ns while ibias
itself had settled.

Trapezoidal integration does not damp a stiff node. C_int on a source through 100 ohm has a
0.2 ns time constant, far under the 1 ns step of a settling run, and the current alternated
between steps until a breakpoint restarted the integrator. The start-up and bias decks now set
xmu=0.4, which keeps the trapezoidal method but damps this mode. The zero-charge deck keeps
plain trap with a 10 ps step. Its charges a cycle agree within 0.03 fC (about 1 ps of D) with
a run at a 2 ps step, because the driven edges put a breakpoint into every cycle.

The figures are from pump start-up runs at typical, the bias deck at fast and a sweep of D at
code 16 (typical, 75 MHz, band 0) at 2 and 10 ps steps, on the schematic netlists, outside CI.
