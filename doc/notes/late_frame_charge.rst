Late frames charged for the whole timeout in the first model
===========================================================

The first loop model took the charge of a late frame as Icp times the timeout, on the reading
that ref_g rises with late and fb_g with the discarded edge. With that charge a cold start at
75 MHz kept band 4, about 5% slow at v_low, and acquisition alternated early and late_first
frames while vctrl fell from 0.50 to 0.18 V, so the 400-frame limit set cal_fail.

The ring edge runs show a smaller charge. The detector's inputs come through paths of their own,
and in a late frame ref_g rose only 0.69 stage delays after fb_g at band 0 and 0.35 at band 7,
against a timeout of 1.04 and 0.99 stage delays. In an early frame ref_g led fb_g by 0.36 and
0.53 stage delays, close to the window lead.

The model now takes both charge times from the ring edge runs of the same blocks bench, at bands
0 and 7, and places ref_g by them in early and late frames, while the passed edge still comes at
the opening or after the timeout. With these figures the 75 MHz cold start locks after 16.6 us.

The figures are from blocks bench runs at typical on the schematic netlists, with the model
fitted in the same run, outside CI.
