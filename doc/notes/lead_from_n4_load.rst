Window lead stretched by the timeout stage
==========================================

The stage that makes fbd takes its input from n4, so n4 carries one more stage input than the
other nodes. n4 then rises and falls later, and fb with it, while the opening is taken from
n3 and does not move. The window lead grew by that delay, most where the ring is starved hard:
at fast it went from 0.75 and 0.78 to 1.16 and 1.37 stage delays (bands 0 and 7), and at
typical, band 7 (0.5 V) from 0.52 to 1.14, over the plan's 0.9. At slow it went from 0.28 and
0.14 to 0.52 and 0.49.

rs now carries an inverter input of the same size as the fbd stage's (a second load beside
the existing one), so the shaped reference is held back as much as fb is. The lead came back
to 0.30 and 0.18 at slow, 0.32 and 0.60 at typical and 0.79 and 0.85 at fast.

The figures are from ring edge runs of the blocks bench on the schematic netlists, outside CI,
before the final placement of the fbd device in the reference branch; the README gives the
figures of the drawn ring.
