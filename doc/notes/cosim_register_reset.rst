Register domain left out of reset in the co-simulation
======================================================

The first smoke run with the register port turned bias_en off again shortly after reset,
and injection first came on 637 ns into the run (frame 51 at 85 MHz) instead of at 260 ns
(frame 19). The register writes, which start at 320 ns, then restarted the sequence as if
nothing had run before them.

Verilator simulates two states, and every input of the co-simulated wrapper starts at 0, so
rst_n never falls and the asynchronous resets never fire at time zero. The reference and
div32 domains still reset because their clocks run while rst_n is low and each of their
flops takes its reset branch on a clock edge. reg_clk is idle until the first write, so
every flop of the register domain started from 0 instead of its reset value. CONTROL.enable
was therefore 0, and once the enable synchroniser left its own reset the sequencer went to
its off step.

The co-simulation library is now built with Verilator's --x-initial-edge, which makes an
input that starts at 0 count as a falling edge at time zero, as in an event simulator. The
register writes must still come at least two reg_clk edges after rst_n rises, so that
reg_clk releases its own reset first. mdll.registers puts three idle reg_clk cycles ahead
of the writes for that reason.

The figures are from the logic smoke deck at typical (kit output and input cells as
transistors, the logic as RTL through d_cosim), before and after the fix.
