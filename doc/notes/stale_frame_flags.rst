Loss of lock set by the frame before a lost reference
=====================================================

The frame flags are taken on the falling edge of ref_clk and moved to its rising edge. With
the reference stopped high, the first edge of a returning reference is a falling one, and it
takes the flags that the free-running ring left during the gap, late_first among them. Those
flags reach the lock detector on the first returning rising edge. A loss-of-reference flag
that crosses into the ref domain through two rising-edge flops arrives one edge later, so the
lock detector sees a late_first frame while still locked and sets lol on every return of a
reference stopped high. A reference stopped low returns with a rising edge and does not show it.

The flag's first flop in the ref domain therefore takes the falling edge, as the frame flags do, so
the flag and the first frame flags taken after the loss always arrive in the same cycle. The
sequencer and the lock detector then treat that frame as part of the holdover. The falling-edge
flop has half a reference period to settle, as the frame flags' own first flop does.

The holdover testbench returns a reference stopped high and one stopped low and checks that lol
is never set on the way back to lock. Run with both flops on the rising edge, it fails for the
reference stopped high (STATUS reads 0x0315, lol set). The runs are RTL simulations in Icarus
and Verilator; no analog netlist or model is involved.
