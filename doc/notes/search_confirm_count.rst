Band 0 confirmed on a count of the target
=========================================

When no trial of the band search keeps its bit, the search ends on band 0, which no trial has
measured, and a fourth window confirms it. Band 0 passed there on any count under the target of
32. At the fast corner band 0 runs at 583.6 MHz at v_low, 2.7% under the 600 MHz that a 75 MHz
reference needs, or 31.13 counts. The count of a 128-cycle window reads 31 or 32 by the phase of
div32 against the window, and in 7 of 48 model cold starts at 75 MHz it read 32, so the search set
cal_fail and the start never locked. The windows open on a fixed grid of 152 reference cycles, in
which such a ring moves div32 by only 0.03 of its period, so a second window reads the same.

Band 0 now passes on any count up to the target. A band 0 that meets the band_low_edge row runs
at most at the target at v_low for every reference in the range, so a count of 32 there is a ring
at most a count's quantisation under it, never over it. The case of every band too fast still
sets cal_fail, from 33 counts up. The band search bench adds band 0 at 0.995 of the target read as
32, which the earlier rule failed, and tests every band too fast from 1.04 of the target.

With the change, the 48 starts at fast, 75 MHz all lock, the slowest after 16.92 us (blocks bench
run acq-blocks-fast, model). The figures are from the model, outside CI.
