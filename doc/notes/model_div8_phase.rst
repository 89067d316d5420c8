Model's div8 two ring cycles early
==================================

The model's select counter raised div8 4.5 ring cycles after the injected edge and dropped it
0.5 cycles after it. The select counter itself raises it 6.68 to 6.88 cycles after the injected
edge and drops it 2.66 to 2.85 cycles after it (dividers bench at 600 and 760 MHz, typical, slow
and fast, schematic), on the falls of fb two counts later than the model had, plus its delay. The
acquisition now samples the reference on div8's rising edge, 1.2 ring cycles ahead of the own
edge, so the model must put that edge where the schematic has it.

model/seldiv_model.sv now raises div8 on the fall of fb that enters state 6 and drops it on the
one that enters state 2, 0.37 ns later. That is the typical corner's delay (0.35 ns to the fall
and 0.39 ns to the rise), against 0.27 to 0.31 ns at fast and 0.45 to 0.51 ns at slow. The loss-of-reference detector, which reads its toggle on the falling
edge, now flags 3.37 periods after the last reference edge in the logic bench (run acq-logic,
model), as the RTL unit benches had, instead of 3.09, against the row's 4.

The edge times are from the dividers deck run at each corner (runs div8-phase-CORNER-FREQUENCY,
about 12 s of CPU each), outside CI.
