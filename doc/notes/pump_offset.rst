Detector and pump zero-charge offset
====================================

With the trim removed, the detector and the pump as it stood before the start-up changes
reach zero net charge with ref_g +9 to +14 ps after fb_g at typical, +7 to +14 ps at fast and
+3 to +25 ps at slow, over vctrl 0.5 to 1.2 V. The offset behaves as a time rather than a
charge, because it is the same at 75 and 95 MHz and at bands 0 and 7. At D = 0 the up switch
is on about 20 ps longer than the down switch, because the drivers' slow turn-off edges (left
slow for make-before-break steering) differ between the PMOS and NMOS switches. At slow the
two switches work as cascodes at opposite ends of the control window, which makes the offset
fall by about 30 ps/V.

The trim's offset source is 13.5 LSB where the bits at code 16 sink 16 LSB, which moves D(16)
by about -11 ps at 75 MHz and centres the spread. D(16) is now -1.6 to +0.4 ps at typical,
-9.7 to +8.5 ps at slow and -7.1 to -1.1 ps at fast, at bands 0 and 7 and 75 and 95 MHz with
vctrl at the ring's lock value (clamped to the control window where the band cannot reach the
frequency). The slow corner's spread uses most of the +/-10 ps, so a switch pair that keeps
its timing over the window is still open.

The figures are from the zero-charge runs of the detector and pump (pfd_pump.sp) on the
schematic netlists, outside CI, with the ring's tuning from the same netlists.
