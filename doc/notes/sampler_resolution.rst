Sampler decisions lost when the window closes
=============================================

The bang-bang sampler is an arbiter that samp enables in the window cycle. Whichever of inj
and own rises first pulls its side low, a metastability filter turns the winner into a grant,
and a latch holds the grant as bb until the next window. When samp falls the arbiter resets
without a grant, so a race that is still undecided then leaves bb at its old value.

The first arbiter was two cross-coupled three-input NAND gates (input, samp and the other
side), with the filter driving a NOR latch. At slow, with the window closing about three
stage delays after the compared edge, the flip sat at +0.18 ps sweeping up and -0.18 ps
sweeping down. The frames at 0.05 and 0.1 ps between them kept the held decision because
their race outlasted the window. Each input device sat in the middle of a stack of three
1 um devices under samp's device, and each side's node also carried the input's pull-up and,
through the filter, the NOR latch's gates.

The arbiter is now a clocked stage. samp resets both sides high through its own devices, so
the input pull-ups are gone, the input devices are 2 um wide and the samp devices 3 um. The
filter drives one set device of a keeper latch. At slow the flip is now at +0.024 and
-0.024 ps, and every frame at 0.1 ps moves bb. The decisions still hold with a window that
closes 2.3 stage delays after the first edge. At 1.8 stage delays the 0.1 ps frames keep their
held value again, with the flip at +0.17 and -0.17 ps, so the window's three stage delays
leave about one stage delay of margin.

The figures come from the sampler testbench at slow (95 MHz reference) on the schematic with
wire loads, outside CI. The first arbiter ran there as a hand netlist in place of the sheet.
The short windows are runs of the same deck with lag set to 2 and 1.5 stage delays.
