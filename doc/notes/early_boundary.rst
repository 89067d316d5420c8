Reference near the opening taken for early
==========================================

The shaper passes the armed reference through two stacked pull-up devices, one for the
reference and one for the opening of the window. With the opening device next to rs, a
reference that came slightly before the opening still produced rs a little later than an
opening alone, so its injection followed the reference. The early flag compared the two inputs
directly and set early for such a reference, although the multiplexer had treated it as a
reference inside the window. In a typical edge run a reference whose rs rose 14 ps after the
opening's rs carried the early flag.

The reference device now sits next to rs, so the opening is the slower input near the boundary,
and the early flag comes from an arbiter between the reference and the opening on inverters of
equal threshold. A reference that arrives inside the window can no longer set early.

The figures are from blocks bench runs at typical, band 0, on the schematic netlists, outside CI.
