Co-simulation outputs wider than 32 bits
========================================

The wrapper's output vector was widened from 32 to 35 bits to carry lor, rate_error and
cal_fail out to the decks. In the smoke deck at typical the band outputs then read 0 throughout
and the preset trim 9 read 25, while the Icarus and Verilator unit benches of the same logic
loaded 9 and ran the band search from band 4. The outputs above bit 31 were lost and the bits
below were no longer placed where the deck's node list expects them.

The wrapper now keeps 32 outputs as before, and the three flags stay inside it. The input
vector grew to 29 bits for div8 and is read correctly (the smoke deck's sequence times and
codes match the unit benches). A deck that needs one of the flags must give up another output
bit or read it through the register port.

The figures are from the logic smoke deck at typical (kit input and output cells as
transistors, the logic as RTL through d_cosim); no model is involved.
