Length of the loop run
======================

The loop run starts from the preset band, trim code and control voltage, and it must hold lock
for one whole tracker cycle before its figures are taken. The frames that the sequence takes at
typical are set by the sequence itself, not by the bench:

==========================================  ==============  ============================
Part                                        Frames          Set by
==========================================  ==============  ============================
Reset, register writes and restart          about 8         reg_clk writes, crossing
Bias step                                   16              BIAS_FRAMES
Acquisition from 200 ps a frame             about 90        window lead, 16 clean frames
Trim preset settling                        14              SETTLE_SHORT
Tracker blocks to two reversals             48 to 80        TRACK_SHORT, dither
First count word                            frame 159       START_WAIT, 128-cycle window
Lock held, one tracker cycle                32              2 x TRACK_SHORT
Phase step and response                     17              STEP_AFTER
==========================================  ==============  ============================

A 232-frame run at typical (215 frames, then the phase step) failed because lock came at frame
207.8, less than one tracker cycle before the step. The tracker first stepped from the preset
code 15 down to 14, then up to 15 and 16, and back to 15, so the second reversal came after
five blocks instead of three. The clean-clone CI run had locked at frame 175 from the same
preset code. Lock therefore moves by two tracker blocks with the order of the tracker's votes,
and the run now gives the sequence 245 frames. With them the next typical run locked at frame
188.8. At fast the window lead is larger, acquisition took 40 frames, and lock came at frame
159.8, one frame after the first count word, so there the counter's window sets the time.

The same run wrote the reference as a PWL source with six significant digits, which rounds an
edge near 2 us by up to 0.5 ps. The bench now writes the edge times to 1 fs.

The figures are from loop bench runs at typical on the schematic netlists, outside CI.
