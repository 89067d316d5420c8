Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who
read only the requirements and the plan. They worked concrete cases by hand (headroom,
range, stability and start-up at the worst corner, the logic's sequences, the CPU time of
the longest run) and reported only faults that they could show with a failing case. The
plan was then fixed. A second reading of the fixed plan added the cases R2-1 to R2-5.

The last column names the run that covers each fix, or says plainly that it is not built
yet. Runs marked "not built yet" are listed in the pending list that CI prints.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A select window that is one state of a counter clocked by fb switches the
       multiplexer while its inputs differ, so late decides every eighth cycle and the
       static phase error is at least the timeout (a spur of -28 to -22 dBc).
     - serious
     - The window is the counter state ANDed with n3 inside the ring. It opens two stage
       delays before fb rises and closes three after, with all inputs equal at both edges.
       The select counter is clocked on fb falling, and the other stage nodes carry
       dummy loads.
     - Blocks bench: window, fb, late and reference edge times at bands 0 and 7 with a
       glitch count on stage 1, at every corner. Loop bench: spe_ps and spur_dbc. The
       window opens only about one stage delay before fb, because the window gate and its
       buffer take most of a stage, and the timeout misses its budget at some bands (both
       on the pending list).
   * - DR-2
     - Lock and loss of lock relied on noise. In a noiseless run the sampler stays on
       one side after the search, so lock never asserts.
     - serious
     - The trim keeps running as a tracker (one step on a majority of 64 decisions).
       Lock needs two tracker reversals and a 128-cycle count of 32 +/- 1. Loss of lock
       comes from an end code, a drift of more than four codes, a late_first frame while
       locked, or the monitor.
     - Loop bench: locked is the logic's own lock bit in a noiseless transistor run, at
       every corner. Logic unit bench: lock after reversals and loss of lock on a
       late_first frame. The residual cases of +3 and -3 ps with the model are not built yet.
   * - DR-3
     - Injection enabled outside its capture range, and a trim that starts before
       acquisition, leave the search's first decisions wrong.
     - serious
     - Acquisition step that ends after 16 clean frames (limit 400), late_first frames
       that pump nothing after the reset, Icp scaled by band, 35 settle frames a bit, and
       a model that carries the window, arm latch, timeout and hold.
     - Not built yet: the acquisition step, the band search and the model's cold start.
       The loop bench starts from a preset band and control voltage.
   * - DR-4
     - A reference lost high injects at every window opening, a period 20% short.
     - serious
     - Arm latch (only a rising edge of ref seen after the last window injects), a pump
       hold after late_first, a timeout of at most 0.7 stage delays, and re-entry through
       acquisition when the reference returns.
     - The arm latch is in the ring. The holdover bench is not built yet.
   * - DR-5
     - Calibration can end with neither lock nor cal_fail.
     - serious
     - A fourth search window confirms an unmeasured result, every step has a limit that
       sets cal_fail, and loss-of-reference detection holds the pump.
     - Not built yet: the sequencer, the band search and the loss-of-reference detector.
   * - DR-6
     - Ring coverage margin was smaller than the extraction loss.
     - serious
     - Schematic target of 950 MHz for band 7 at v_high at the slow corner, re-centred
       once the ring is drawn.
     - Blocks bench: band_high_mhz at every corner, schematic with wire loads. The
       extracted ring is not drawn yet.
   * - DR-7
     - The loop run's simulated time was understated.
     - serious against the 30-minute aim
     - Budget taken from the sequence. The trim_fast control shortens settling in the
       transistor run where that corner's beta allows.
     - README: the loop run's time steps and wall time at each corner.
   * - DR-8
     - Trim LSB and range contradict each other over 75 to 95 MHz.
     - minor
     - Range at least +/-50 ps at 95 MHz and LSB at most 6 ps at 75 MHz.
     - Not built yet: the offset bench at 75 and 95 MHz.
   * - DR-9
     - COUNT can be read torn in the register clock domain.
     - minor
     - COUNT and CODES cross on a synchronised toggle.
     - The frequency counter returns its word on a synchronised toggle (logic unit
       bench). The register block is not built yet.

Second reading
--------------

These cases came from a second reading of the fixed plan, by arithmetic on the plan and the
specification alone. Each names where it stands in this design.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Status
   * - R2-1
     - Cold start at 95 MHz with the ring 10% slow: every early frame recovers only the
       two-stage lead, the reference's lead builds up to about 4 ns while UP is pumped, and
       once the rate is right the phase overshoots to a fast ring. If late_first frames
       pump nothing, nothing slows the ring again and the part ends in cal_fail.
     - serious
     - A late_first frame pumps down by a bounded pulse. The ring's ref_g output also
       rises on late, so the detector compares a late frame like any other and pumps down
       for the timeout. The detector's own late input is held low.
     - Seen in the transistor loop at typical (loop bench, schematic) before the fix: the ring overshot to about
       270 ps a frame fast and stayed in a false lock with late winning every frame (design
       note "Acquisition overshoot into a false lock"). With the fix the same start pulled
       back and locked. The acquisition step and the model's sweep of starting phase and
       rate, including a returning reference, are not built yet.
   * - R2-2
     - The timeout can be as short as 40 ps while the trim covers +/-50 ps, so a trim trial
       can put the reference behind the timeout. late then wins every frame and the search
       never sees the sampler change sign.
     - serious
     - The trim search counts a late_first frame as an early decision, so such a trial is
       rejected, and a late frame pumps down for the timeout, which pulls the loop back
       inside the window.
     - The logic unit bench votes on late_first alone and converges. The offset bench
       with the timeout replica under mismatch is not built yet. The measured timeout
       itself misses its budget at the slow and fast corners (pending list).
   * - R2-3
     - The reference stops low mid-frame and the latch arms at the next window close; when
       the line then goes high and stays there, the next opening injects at once, a period
       20% short.
     - serious
     - After first lock, disarm the latch when ref is already high at the opening, and
       keep the usable lead under one stage.
     - Not built yet: the holdover bench, which must include a mid-frame level change and
       the reference's return at an arbitrary phase.
   * - R2-4
     - At the slow corner the search's first trial can run near 490 MHz, so div8 samples
       the reference toggle at 61 MHz and often sees no change: the loss-of-reference
       detector flags a healthy reference during band search.
     - serious
     - Arm the detector only after lock, and disarm it whenever the sequencer re-enters
       band search or acquisition.
     - Not built yet: the loss-of-reference detector.
   * - R2-5
     - A band chosen at -40 C stays fixed while the chip warms to 125 C. A drift of about
       285 ppm/C uses the whole upper margin, and no budget covers it.
     - serious
     - Budget temperature and supply drift into the search threshold and band overlap.
     - Still open: a ring bench row in which a band chosen at either temperature extreme
       still reaches the target inside the control window at the other.
