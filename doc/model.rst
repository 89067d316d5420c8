Real-number model
=================

The model is a set of SystemVerilog blocks in model/, one a block, that step once a ring edge and
carry real numbers for vctrl and for every delay. Joined with the logic (rtl/mdll_logic.sv) it
runs the whole start-up, loss of reference and rate monitoring in well under a second of CPU
for each 20 us of chip time, so cold start, calibration and the logic bench run on it. Verilator
5 builds it with ``make model`` into build/model/Vtb_model.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - What it does
   * - ring
     - ring_model.sv
     - Each half period is 1/(2 f) with f from the ring table at the band and the present vctrl,
       log-linear between control levels. In the window cycle the window opens one lead before
       the own edge. An armed reference already high there injects at the opening (early), an
       armed reference edge before the own edge plus the timeout injects at that edge, and
       otherwise the own edge passes one timeout late (late_first). The arm latch sets when the
       reference is low after a window closes. ref_g and fb_g reach the detector through one
       fixed delay, with ref_g placed by the measured charge time in early and late frames.
       With injection rows in its parameters the window is taken from them instead (below).
   * - seldiv, div4
     - seldiv_model.sv, div4_model.sv
     - Select counter on fb falling, window on state 7 while inj_en is high, div8 and div32.
   * - pfd
     - pfd_model.sv
     - Tri-state detector with a 200 ps reset delay, cleared while pump_on is low.
   * - pump
     - pump_model.sv
     - Integrates Icp (up minus down), the trim current of the code and the leakage on C_int.
       Icp and the trim current are linear in band between bands 0 and 7. Sources fade over the
       last 0.2 V before a rail, the clamp sets v_low, and pump_on low holds vctrl and the trim.
   * - bias
     - bias_model.sv
     - bias_ok follows bias_en after the start-up time. The ring stops without it.
   * - bbpd
     - bbpd_model.sv
     - bb is high when the injected edge leads the own edge by more than the sampler's offset.

The loop is first order in period: a frame error e changes the next by beta e, with
beta = G Icp / C_int and G = d(8 T)/d vctrl at the lock point. The -3 dB bandwidth is
-ln(1 - beta) f_ref / 2 pi, taken at every band and at 21 references from 75 to 95 MHz, and the
widest is printed as loop_bw_mhz. The assertions stop a run when vctrl steps past a rail, when a
window injects twice, or when a period leaves half to one and a half of its table value.

Parameters
----------

The blocks bench fits the parameters from its own runs at the corner and writes them to
``$SIGNOFF_DIR/model/model_params.txt``, one ``name value`` line each in SI units.

.. list-table::
   :header-rows: 1

   * - Names
     - Meaning
     - Source in the blocks bench
   * - levels, level_L, ring_bB_lL
     - Ring frequency of every band at 0.5, 0.733, 0.967 and 1.2 V
     - ring tuning runs
   * - lead_bB, timeout_bB
     - Window lead and timeout in stage delays at bands 0 and 7
     - ring edge runs
   * - early_pump_bB, late_pump_bB
     - Detector charge time in early and late frames, stage delays
     - ring edge runs (fb_g to ref_g)
   * - icp_bB, trim_bB_pP
     - Pump gain and trim current at codes 0, 8, 16, 24 and 31 (Icp D f_ref)
     - zero-charge runs, band 0 at 75 MHz and band 7 at 95 MHz
   * - c_int, leak
     - Integrating capacitor and leakage out of vctrl while held
     - pump_hold deck (10 uA for 10 ns into a held pump)
   * - sampler_offset, bias_start, v_low, vdd
     - Sampler's flip point, pump settling from bias_en, clamp level, supply
     - sampler bench, pump start-up run, corner

A file may carry the ring table and the lead, timeout, charge time, Icp and trim of any one or
two bands (``ring_b4_l0``, ``lead_b4``). The model blends the figures of two bands linearly and
gives those of one band to every band, and a run that reaches a band without a ring table stops.

Injection rows
--------------

The loop bench fits the band that the search keeps alone, and adds rows of the reference's
arrival through the ring, measured in ring edge runs with one reference placed in each window.
Every time is in seconds after the ring's own fb rise of that window, and the reference is taken
at ref_in.

.. list-table::
   :header-rows: 1

   * - Names
     - Meaning
   * - rows, row_NN_reference
     - Number of rows, and each row's reference time, rising
   * - row_NN_ring
     - Shift that the ring carries into its next cycles: the window cycle's period less the
       ordinary period after it
   * - row_NN_ref_g, row_NN_inj, row_NN_close
     - Rises of ref_g and inj, and the window's close (samp falls)
   * - early_*, late_*
     - Rows of early and late frames; their reference is the bound before which a frame is
       early and after which it is late
   * - window_open, window_fb_g, window_own
     - samp's rise, and the rises of fb_g and own, which follow the replica alone and so are one
       time for every frame; each row keeps ref_g and inj at their measured distance from them
   * - fall_ref_g, fall_fb_g
     - ref_g's and fb_g's falls after the close
   * - sampler_offset
     - inj less own where the sampler's vote turns in the same runs

With rows, the window's half of the cycle waits for an armed reference edge at ref_in up to the
late bound, and a reference already high and armed when the half starts makes an early frame.
The ring's next edge and the window's edges follow the row of its time, linear between rows and
held past the first and last, and the early and late rows serve outside the bounds. The model's
fb runs a fixed lag behind the ring's own, so that a reference that arrives after the own edge
(the fbd branch has passed by then) still comes before the edge that it moves. The pfd and bbpd models then see the measured detector error and sampler inputs.

In the loop bench's settling run the same model runs inside ngspice with the logic, through one
d_cosim library (``make settle-cosim``, benches/cosim), and sets ``output_lead_s`` so that its
edges reach the transistor detector and sampler on time (design note "Settling run with a
behavioural ring").

Benches
-------

The blocks bench prints ``loop_bw_mhz`` and ``lock_time_us``, the slowest cold start to lock over
75, 80, 85, 90 and 95 MHz, each with the ring started at four phases against the reference. A
cold start that never locks leaves lock_time_us out, so its row fails.

The logic bench (``python3 benches/mdll_bench.py logic``) runs the cases below on the parameters
in tests/cases/model_typical.txt, which ``scripts/model_case.py RUN_FOLDER`` writes from a
typical blocks run. Regenerate it after a block changes. Each case is one run of the testbench
(benches/model/tb_model.sv, ``+case=NAME``) and prints its checks. Every failed check counts in
``failures``, and a case that does not finish counts once more and makes the bench fail.

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
   * - acquire_F_Sns
     - Cold start at F MHz (75 to 95) with the ring's start S ns later than the bias alone
       gives (0 to 10 ns, which moves its phase against the reference): the search step runs,
       the kept band is slow, lock within 20 us, no cal_fail, lock held 400 cycles.
   * - too_fast, too_slow
     - Every band too fast (75 MHz) or too slow (95 MHz): cal_fail, pump held, no lock.
   * - gap_in_trim
     - A 2 us gap during the trim: the flag, vctrl held within 5 mV, lock again.
   * - never_returns
     - Reference stopped low after lock: the flag, vctrl held over 1000 frames, every period
       within 10% and no shorter than the locked one less the lead.
   * - return_slower
     - Lock at 95 MHz, then a return at 75 MHz: lock again within 20 us, no cal_fail.
   * - residual_plus, residual_minus
     - Sampler threshold 3 ps either side of code 16's error: lock, held 1000 cycles.
   * - return_phases
     - 16 returns after lock, a sixteenth of a period apart: every period checked as in
       never_returns, and every return locks again.
   * - count_reads
     - COUNT read every reg_clk cycle at seven reg_clk periods from 9.7 to 37.1 ns with the
       ring half a count off: no value read once that is never read twice in a row.
   * - monitor_up_2, monitor_down_2, monitor_up_half, monitor_down_half
     - After lock the ring runs free at +/-2% or +/-0.5% with the frame flags held as in lock:
       rate_error after four 2048-cycle windows at 2% (monitor_missed), never at 0.5%
       (monitor_false).
   * - lor_high_75, lor_low_75, lor_high_95, lor_low_95
     - Reference stopped high or low after lock: the flag's delay after the last reference edge,
       in reference periods (lor_periods, the latest).

Cases that need lock before their event run at 75 MHz. The cold starts cover the rest of the
range, so a rate that never locks counts there.

For the loop bench, ``mdll.model.phase_step(params, band, vctrl, trim, fref, step)`` runs the
open-loop blocks from a preset band, code and vctrl, settles 64 frames (``settle``; the loop
bench asks for 256, so that the model reaches its own lock point at the code from the transistor
run's vctrl) and moves every reference edge by the signed step (positive for a later reference,
at most a quarter period). It returns
the detector's error of each frame (fb_g less ref_g) from ``before`` frames ahead of the step
(four by default) to ``frames`` after it (40).

Results
-------

Every figure below comes from the model fitted to schematic blocks by a blocks bench run at
that corner (runs outside CI, on this branch), and the logic bench figures from the typical
case file.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - loop_bw_mhz (band, reference, beta at the widest)
     - 3.92 (band 6, 89 MHz, 0.242)
     - 2.56 (band 7, 90 MHz, 0.163)
     - 5.02 (band 4, 91 MHz, 0.293)
   * - cold starts that lock, of 20 (5 references, 4 ring phases)
     - 20, slowest 17.13 us
     - 20, slowest 16.24 us
     - 16, none at 75 MHz
   * - lock_time_us
     - 17.13
     - 16.24
     - not given

At fast no start at 75 MHz reaches acquisition. Band 0 runs at 583.6 MHz at v_low, over the
562.5 MHz that the search's 30 counts allow, so the confirming window sets cal_fail (design note
"Acquisition bursts that overshoot or starve with the faster ring").

From the loop bench's typical preset (band 5, 85 MHz, trim 16, vctrl set for a 200 ps error a
frame), the model's frames alternate early and late_first and settle within 1 ps about 70 frames
after injection comes on. The transistor loop run from the same kind of preset settled about
65 frames after injection.

.. list-table::
   :header-rows: 1

   * - Logic bench figure (typical)
     - Value
   * - failures
     - 9: three cold starts that reach the acquisition limit (75 MHz at 3.3 ns, 80 MHz at
       10 ns, 85 MHz at 6.7 ns), three checks each
   * - lor_periods
     - 3.09
   * - monitor_missed, monitor_false
     - 0, 0

Random jitter and the phase-noise budget are not part of this model yet.
