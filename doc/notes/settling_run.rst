Settling run with a behavioural ring
====================================

The loop bench's first run, the settling run, brings the loop from its preset to lock in ngspice
with the detector (pfd), the pump with its trim and C_int, the sampler (bbpd) and the bias on
transistors, and the ring's V-to-I stage as the load that the real ring puts on vctrl and v_low.
The ring, its multiplexer, the select counter and div4 are the real-number model's, fitted in
the same bench run at that corner, and the logic is the RTL of rtl/. The model and the logic run
as one Verilator library through d_cosim (``make settle-cosim``), and the logic's outputs drive
the transistor blocks through its eleven sky130_fd_sc_hd__buf_2 cells. ``mdll.settle.settling_run``
makes the runs and gives lock, the settled band, trim code and vctrl, and the fitted model.

Choice of the behavioural ring
------------------------------

The ring is the model's own ring_model.sv, run through d_cosim, rather than a continuous-time
phase integrator in Verilog-A. The window's logic (the arm latch, early and late frames, the
rows below) is event-driven and already written and tested in the model, and the settling run
then puts the same ring in the loop as the model's own runs, which its phase step compares.

vctrl reaches the model as a 16-bit word: sixteen B-sources take bit k of floor(v/LSB) from
v(vctrl), with an LSB of 2 V/65536 (30.5 uV). A word LSB moves the ring's frame by 0.33 ps at
typical, 0.17 ps at slow and 0.36 ps at fast at the lock point, the resolution of the
behavioural ring in ps a frame. The bit sources and bridges sense vctrl without loading it, and
nothing else touches the loop: the run starts from an operating point of the bias, the V-to-I
and the pump with the logic's bias-step levels, and from an initial condition on vctrl.

Edges of the ring
-----------------

The model takes the reference at ref_in, from a d_source with exact edge times, and places each
edge that the transistor blocks see from rows measured in three ring edge runs at the lock
point: one without reference, a probe with one reference injected in the fourth window, and one
with a reference in each of 17 windows from the fourth on, from early across the window to late,
closest about the sampler's zero. The probe gives the path from ref_in to rs and the frame and
shift after an injection, which place the table run's references; from a guess alone the places
fell some 20 ps early at fast, where the frame after an injection runs 17 ps longer than after
a late window. Each row gives, against the reference's time after the ring's own fb rise, the
shift that the ring carries into its next cycles and the rises of ref_g, fb_g, inj, own and
samp's fall. ref_g, fb_g, inj, own and samp reach the detector and sampler through dac_bridges
whose ramps give the 10 to 90 % times of the same runs, placed half a ramp early. The logic
gets early, late_first, div8 and div32 from the model.

The ring carries less of an injection than its n1 edge shows (design note "Ring carries less of
an injection than its n1 edge shows"), so the shift is the window cycle's period less the
ordinary one. The ring table comes from tuning runs of the kept band about its lock point,
scaled by 0.2 % or less to the edge run's ordinary period.

The ring's rate settles slowly after a run's start and after a step of vctrl. Band 7 at slow
once read 698.7 MHz at v_low alone and 715.0 MHz after two other plateaus, either side of the
search's 712.5 MHz, and the settling run repeated its plateaus to work round it. The shared
tuning runs now settle every plateau and check it (design note "Tuning plateaus read while the
control stage recovered"), and give the same rates without the repeats: within 0.05 % at every
corner, band 7 at slow at 718.2 MHz against 718.5 MHz, and the same band and lock point within
0.1 mV.

d_cosim sends an output on time only when the step in which the model reaches it ends within
its output delay, and loses an output when inputs at two times follow it in one step (design
note "Outputs lost by d_cosim"). The word and bb are therefore registered sixteen times a frame
on a clock tied to the reference's edges, the output delay is sized from the rows (at most
250 ps, as the ring must decide on a reference one delay ahead of its edges), the largest time
step is a fifth of it, and the bench fails on any window that lacks an edge or on a d_cosim
warning.

Sequence
--------

The run writes MANUAL with the band that the search keeps and the preset code, and CONTROL with
band_manual, trim_manual, the short trim counts and restart. The preset code is the model's own
trim search from code 16, run on the fitted model from the same preset. vctrl starts 200 ps a
frame slow on the model's table. The logic then runs its bias step, acquisition, the settling of
the preset code and the tracker, and the run stops once lock has held 32 frames (a tracker cycle
of the short counts). locked is 1 when lock rose once and held, with the logic tracking, no loss
of lock, no late_first frame while locked and the band kept. The code is the one that the logic
holds at the end, and vctrl is the mean over the last 32 frames.

Runs and cost
-------------

.. list-table::
   :header-rows: 1

   * - Run
     - What it gives
   * - search trial bands at v_low (two tuning runs)
     - the band that the search keeps, and its rate at v_low
   * - kept band about its lock point (one tuning run at each of three levels)
     - the ring table and the lock point
   * - ring edges without reference, with one probe reference, and with one reference a window
     - the rows, the window's lead, timeout and charge times, the sampler's zero, the edges' ramps
   * - detector and pump at the kept band, codes 0, 8, 16, 24, 31
     - zero-charge delays and Icp
   * - held pump
     - C_int and the leakage out of vctrl
   * - model's trim search from the preset
     - the preset code
   * - settling run in ngspice
     - lock, band, code, vctrl

Results
-------

The figures are from one settling run at each corner on the schematic netlists, outside CI,
each with its fit runs in the same run (``python -m mdll.settle`` with MDLL_CORNER set), and
each locked. "Within" gives the gap between the two table windows that bound a figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - reference
     - 85 MHz
     - 95 MHz
     - 75 MHz
   * - band kept by the search
     - 4
     - 6 (7 at 718.1 MHz against 712.5)
     - 0
   * - lock point of the tuning
     - 0.6194 V
     - 0.7553 V
     - 0.5170 V
   * - ring at the edge runs
     - 680.1 MHz
     - 758.9 MHz
     - 600.2 MHz
   * - ref_in to rs
     - 285.5 ps
     - 304.1 ps
     - 285.8 ps
   * - sampler's zero, reference after the own fb rise
     - -245.6 ps (within 9.5)
     - -264.9 ps (within 11.9)
     - -236.6 ps (within 8.7)
   * - early bound
     - -372.0 ps (within 72.6)
     - -362.0 ps (within 42.5)
     - -394.0 ps (within 104.1)
   * - late bound
     - +158.6 ps (within 112.7)
     - +106.4 ps (within 113.7)
     - +97.3 ps (within 108.1)
   * - window lead, timeout
     - 77.0 ps, 74.4 ps
     - 28.2 ps, 62.6 ps
     - 148.7 ps, 96.6 ps
   * - C_int, Icp
     - 2.018 pF, 44.67 uA
     - 2.278 pF, 55.65 uA
     - 1.775 pF, 31.04 uA
   * - zero-charge delay at code 16
     - -0.98 ps
     - +5.87 ps
     - -6.69 ps
   * - beta of the fitted model
     - 0.240
     - 0.139
     - 0.205
   * - word LSB at the lock point
     - 0.33 ps a frame
     - 0.17 ps a frame
     - 0.36 ps a frame
   * - model: preset code, lock, vctrl
     - 16, 304 frames, 0.6147 V
     - 16, 303 frames, 0.7468 V
     - 15, 304 frames, 0.5143 V
   * - ngspice: lock frame, frames run
     - 159, 190
     - 310, 341
     - 159, 190
   * - ngspice: codes while locked, final code
     - 16 to 17, 17
     - 17 to 19, 19
     - 13 to 14, 14
   * - ngspice: vctrl over the last tracker cycle
     - 0.6149 V
     - 0.7463 V
     - 0.5144 V
   * - time steps a frame, output delay
     - 278, 250 ps
     - 249, 250 ps
     - 310, 250 ps
   * - CPU: search, tuning, edges, pump, settling
     - 20, 24, 73, 24, 81 s
     - 15, 22, 66, 23, 140 s
     - 29, 25, 91, 27, 87 s
   * - CPU in all
     - 222 s
     - 267 s
     - 259 s

The loop locks at every corner with vctrl within 0.5 mV of the fitted model's own lock, and the
model's trim search from the same preset ends within three codes of the codes that the
transistor loop holds, on either side (typical 16 against 16 to 17, slow 16 against 17 to 19,
fast 15 against 13 to 14). The sampler's zero is known to about 10 ps, some two codes of the
zero-charge delay. The slow corner, with the lowest beta, locks at frame 310, and the model at
303 frames. The run takes 3.7 to 4.5 minutes of CPU, the settling run itself 81 to 140 s of it.
