Lock granted on a count from before the trim
============================================

The lock detector kept the verdict of the last 128-cycle count until the next count came.
A count taken during acquisition, or before a restart, could therefore grant lock as soon as the
tracker had turned twice, although no count had been taken since the trim began. In the lock
detector's unit bench a count of 33 followed by a new search and a count of 34 still gave
lock, as did a track with one reversal.

The verdict is now cleared whenever the trim is not running, so lock needs a count of 32 +/- 1
taken after the trim started. In the loop run and the logic top's preset runs the first count
comes after the trim has started anyway, and lock still follows it by two to five frames (lock
in frames 162, 163 and 162 after reset in the logic testbench's three preset runs, with the
first count in frames 160, 158 and 160).

The case was found by the lock detector's unit bench, an RTL simulation in Icarus and
Verilator; no analog netlist or model is involved.
