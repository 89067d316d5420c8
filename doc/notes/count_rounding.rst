Frequency count biased by its own window
========================================

The first frequency counter reopened its gate as soon as the previous word had crossed back
into the reference domain. The toggle that marks a returned word is clocked by div32, so each
new window started at the same div32 phase. The quantisation error then no longer averaged
out, and with the ring 2% fast every 128-cycle window read 33 where the true ratio is 32.64.

The gate now opens on a fixed grid of reference cycles (the window plus 24 cycles), whatever
the return of the last word. The logic unit bench checks the mean over 40 windows (32.625
against 32.64) as well as each window's range.

The figures are from the logic unit bench, an RTL simulation in Verilator; no analog netlist or model is involved.
