Early reference that landed on the opening
==========================================

The ring edge runs place each reference from a frame period estimated in the run without a
reference, while the ring is still settling from its DC point. At fast, band 7 (0.5 V, 857 MHz)
with 26 starve units the inside references drifted by 64 to 80 ps a frame, and the reference
meant to come 2.5 stage delays before its window reached the shaper about when the opening did.
It injected at the opening (n1 fell 94 ps before the replica), but the early flag stayed clear,
and the bench stopped because the window was not of its intended kind.

The early reference is now placed 3.5 stage delays ahead, which still follows the select
counter's state into the window cycle at every corner.

The lead an early frame gives depends on how far ahead the reference comes. At typical,
band 7 it was 0.56 stage delays with the reference placed 2.5 stage delays ahead and 0.41 with
it 3.5 ahead (0.78 and 0.81 at fast, band 0), and the bench does not sweep that distance.

The figures are from blocks bench runs on the schematic netlists, outside CI.
