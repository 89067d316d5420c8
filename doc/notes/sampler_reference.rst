Trim search driven to its end code
==================================

The bang-bang sampler first compared ref_g with fb itself. ref_g passes two gates after the
reference, about 176 ps at typical, while fb is taken straight from the ring, so the sampler's
zero lay near a static phase error of -90 ps. In every typical run the five-bit search and the
tracker then walked to code 0 and stayed there. An end code counts as loss of lock, so the
logic never set lock, although the error at code 0 was within 8 to 15 ps.

The sampler now compares ref_g with fb_g, which passes the same two gates, so its zero is the
detector's own zero and the trim cancels the pump's offset. What is left is the path mismatch
between the multiplexer and the detector gates (the design note "Injected edge slowed by the
multiplexer's pull-up node").

The figures are from loop bench runs at typical on the schematic netlists, outside CI.
