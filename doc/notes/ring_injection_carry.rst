Ring carries less of an injection than its n1 edge shows
========================================================

A model that moves the ring's phase by the injected n1 edge's shift overstates how far an
injection moves the ring. In the ring edge runs of the settling run's fit at typical (band 4,
vctrl 0.6194 V, 680 MHz), the cycle that holds an injected edge is up to 67 ps shorter than the
n1 edge's shift against the replica would make it, the most for the earliest references and
less as the reference comes later. The ordinary cycles after it run at the ordinary period
again, so the whole difference lies in the cycle of the injection.

.. list-table::
   :header-rows: 1

   * - Reference at rs after the own fb rise (ps)
     - n1 less own1 (ps)
     - Shift carried on (ps)
     - Difference (ps)
   * - -68.8 (early)
     - -84.4
     - -151.3
     - -66.9
   * - 10.4
     - -7.6
     - -64.0
     - -56.3
   * - 45.0
     - +15.6
     - -36.2
     - -51.8
   * - 169.4
     - +71.1
     - +35.3
     - -35.8
   * - 284.0
     - +73.6
     - +57.7
     - -15.9
   * - 385.5
     - +75.2
     - +71.6
     - -3.6
   * - 489.3 (late)
     - +74.4
     - +75.4
     - +1.0

At slow (band 6, 0.7553 V, 759 MHz) the difference is up to 54 ps. Late frames, which pass fbd,
carry their n1 shift whole. The difference is the reference branch's memory, which a ring run
found as the first n1 rise after each injection coming some 35 ps early (design note "Output
error above the sampler's zero"), and which the multiplexer that cures it, not yet in the
design, would remove. The sampler compares the window cycle's falls and never sees it.

The model's injection rows therefore take the shift from the window cycle's period less the
ordinary period after it, not from n1. The slope of that shift against the reference's time is
about 0.7 near the sampler's zero, so a reference step moves the ring by some 70 % of the step
in the frame of the step.

The figures are from the settling run's ring edge runs at typical and slow on the schematic
netlists, outside CI.
