Pump hold moved inside a detector pulse
=======================================

The first version of the acquisition hold was a register on the reference's rising edge, fed by
the frame flags after their synchroniser. While the reference slips through the frame, the window
and the detector's pulses can come at any point of the reference period, so now and then pump_on
rose after fb_g and before ref_g. The detector, enabled only for the second edge, set up alone
and kept it until the next frame's ref_g, about 12 ns of full Icp. In a model cold start at
75 MHz (typical) vctrl jumped from 0.496 to 0.770 V in one frame, the ring ended 17% fast and
acquisition ran into its limit. The model's detector had also kept its outputs through a hold,
while the schematic's enable pulls the state nodes low, and it now clears them as well.

The flags are now read, and the hold is moved, on the falling edge of div8. That edge comes about
2.7 ring cycles after the injected edge, well after the window has set the flags and well before
the next window, so a hold never starts or ends inside a detector pulse. The flags come from the
ring's own window, so this needs no synchroniser, and it also shortens the delay from a frame's
flag to its hold from two or three frames to one. Only the step crosses from the reference domain,
through two flops.

The figures are from the model with the logic bench's typical case file, outside CI.
