Start sequence one frame short
==============================

The start sequencer released the clamp and enabled injection and the pump 15 frames after
bias_en instead of 16, because its frame counter was compared with the last frame number
before it had been incremented. The comparison now uses the frame count itself, and the logic
unit bench checks the exact number of frames between each step.

The logic unit bench that found it is an RTL simulation in Verilator; no analog netlist or model is involved.
