Short trim counts at low loop gain
==================================

With trim_step the search spends 12 settle and 16 decision frames a bit, and the tracker
moves one code on each block of 16 frames. A code step settles to a fifth of an LSB within
16 frames at beta 0.1, but the tracker starts voting on the frame after its step, so the
first frames of each block still see the previous code. At beta 0.1 and 0.2 this turns some
blocks the wrong way, and the tracker dithers over three codes instead of two. A search step
of 8 codes is also not settled after 12 frames at beta 0.1, so the search can end one code
off. The normal counts (35, 32 and 64) show neither effect.

The trim testbench sweeps the residual across a code with a first-order loop model that
has no noise. The tracker ranges below are for zeros at 9.1, 9.3, 9.5, 9.7 and 9.9 codes,
where the right dither is 9 and 10.

========  ================================  ===========================
beta      tracker range, short counts       search error, short counts
========  ================================  ===========================
0.10      8-10, 8-10, 9-10, 9-11, 9-11      1 code
0.20      8-10, 9-10, 9-10, 9-10, 9-11      1 code
0.35      9-10 at every zero                0
========  ================================  ===========================

A wider dither still reverses, stays within four codes of the result and never sets lol, so
lock behaves as with the normal counts. A settle wait of 12 frames before each tracker
block was tried. It kept beta 0.2 to two codes at every zero but left beta 0.1 unchanged at
the outer zeros, added 12 frames to each short tracker step and, with the normal counts, 35
frames to each step for no gain. The tracker was therefore left without a wait.

A third effect comes from the preset itself. The trim holds 16 during acquisition and then
jumps to MANUAL.trim, which can be many codes away. At beta 0.1, 12 frames do not settle a
7-code jump, so the tracker's first step goes the wrong way and it turns one step later.
In the logic testbench's preset runs lock still comes with the first count, in frames 161
(beta 0.35), 163 (beta 0.1) and 163 (beta 0.2) after reset.

Use trim_step where the corner's beta is near the top of its range, or read the trimmed
error over whole tracker cycles, which is how the loop bench averages it.

The figures are from the trim and logic testbenches (RTL in Icarus and Verilator with a
first-order loop model); no analog netlist is involved.
