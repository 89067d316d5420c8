Output error above the sampler's zero
=====================================

In the typical loop run the trim settles where the sampler reads both signs, dithering between
codes 15 and 16, but the static phase error at clk_out is +18.9 ps over the tracker cycle after
lock and +24.9 ps at code 16 before the trim. The block runs predict about zero there. The
zero-charge delay of the detector and pump at code 16 is -0.8 ps and the ring's path term is
-2.8 ps (band 5, 0.669 V), so the error at n1 should be -3.6 ps, and the ring edge run with the
sampler on the ring's ports puts the sampler's own offset at about -2 ps.

Stage 2 is not the cause. In the ring edge run of the same loop bench (band 5, reference placed
window by window), n1 to n2 takes 146.9 to 148.5 ps for injected edges and 147.6 to 148.0 ps for
the ring's own edges, and the replica's own1 falls 1.0 to 1.4 ps after where n1 falls in an
ordinary cycle. Where the extra 20 ps enters between n2 and clk_out, or whether the bench's
choice of the injected clk_out edge adds it, is not found yet.

A 215-frame run at fast (75 MHz, band 0, preset code 14) also locked, with the tracker
dithering over codes 13 to 15, and there the error at clk_out is -35.3 ps at code 16 and -29.3 ps
after the trim, so the offset changes sign between corners.

Later runs with the phase step after the tracker cycle give +24.1 ps at code 16 and +23.8 ps
after the trim at typical (tracker over codes 14 to 16), and -37.8 ps and -28.7 ps at fast
(codes 13 to 15), so the fast corner still misses the specification's 25 ps.

The ring whose timeout comes from fbd, a slower copy of fb through a third branch of the
multiplexer, moved the error the other way. With it and the 40 uA bias core, the typical run
(band 4, preset code 19) gives -41.9 ps at code 16 and -38.0 ps after the trim (tracker at
code 15), while its blocks give a zero-charge delay of -0.9 ps at code 16 and a path term of
+10.6 ps. A bench that took the wrong output edge would read about a seventh of the error
with the other sign, not -40 ps, so the figure is taken as the loop's own. The row for the
static phase error, met at typical before this ring, is missed there now.

This is open. The figure does not follow from the blocks, and the trim cannot remove an error
that the sampler does not see. The next step is to log the injected and own edges at n1, the
replica and clk_out frame by frame in the locked typical run, with fbd's branch in and out.

The figures are from loop bench runs at typical and fast on the schematic netlists (215 to 292
frames) and from the typical run's ring edge runs, outside CI.

The held loop runs of the two-run loop bench read the sampler's own inputs. At code 16, over
12 settled windows, the injected n1 fall came 13.0 ps after the replica's own1 fall at typical
(12.6 to 13.6 ps) and 23.9 ps after it at slow (21.7 to 26.4 ps), while the sampler decided
bb high in every settled frame at typical, the decision that it gives in the ring edge runs
for an n1 fall before own1. The sampler therefore does not decide on n1 against own1 in the
loop as it does on the ring's ports, and its zero lies 13 ps or more from theirs. The next step
is to compare the buffered inj and own signals at the sampler's inputs in the same windows.
These figures are from held runs at code 16 on the schematic netlists, outside CI.

A ring run that places the reference frame by frame near the sampler's zero and follows every
edge around the ring found the cause. On the ring as it is, at typical, it gives -38.7 ps at
clk_out where inj meets own, as the loop does. Most of it, about -35 ps, is the first n1 rise
after each injection, which comes early. Outside the window the two inner nodes of the
reference branch's pull-up stack (the winn enable, the fbd device and the rs device next to n1)
hang on n1. During the window they are cut off at rs and charge to vdd, and when rs falls at
the start of the next n1 rise their charge lands on n1. The sampler compares edges in the
window cycle only, so it never sees the early rise one cycle later. A smaller part comes from
the pull-down precharge, which draws current through rs into the starve node while rs stays high
after the window.

A multiplexer with an enable next to n1, its precharge gated by rs and a small capacitor on n1
brought the error at the sampler's zero to -6.6, -2.8 and -8.5 ps at typical, slow and fast
(ring runs), and a held transistor loop at typical to -6.4 ps. That ring is not in the design
yet, because its ring edge runs fail the sampler-order check at slow, band 0, and its window
lead at slow, band 7 falls to zero. The figures are from ring runs and a held loop run on the
schematic netlists, outside CI.

Stage 1's select gate
---------------------

The ring now selects in an unstarved NAND-NAND gate ahead of a starved inverter like stages 2 to
5, so no node of the reference branch hangs on n1 (design review S-1, design note "Spur over the
row at the tracker's pair at slow"). In the CI run at commit df988fa the static phase error at
clk_out at the settled code was 3.60, 1.87 and 4.06 ps at typical, slow and fast (loop bench,
schematic loop_held).
