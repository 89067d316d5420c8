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
     - Logic unit bench: acquisition ends only after 16 frames with neither flag and sets
       cal_fail at 400 frames. Not built yet: the band search and the model's cold start.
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
     - Logic unit bench: the acquisition limit sets cal_fail and holds the pump. Not built
       yet: the band search with its confirming window, the trim's own limit and the
       loss-of-reference detector.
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
     - Budget taken from the sequence. The trim_step bit of CONTROL shortens the settling
       and decision counts in the transistor run.
     - README: the loop run's frames, time steps and wall time at each corner. The runs are
       still longer than the budget (pending list).
   * - DR-8
     - Trim LSB and range contradict each other over 75 to 95 MHz.
     - minor
     - Range at least +/-50 ps at 95 MHz and LSB at most 6 ps at 75 MHz.
     - Blocks bench: trim_lsb_ps and trim_reach_ps from zero-charge runs at band 0, 75 MHz
       and band 7, 95 MHz at every corner. The offset bench under mismatch is not built yet.
   * - DR-9
     - COUNT can be read torn in the register clock domain.
     - minor
     - COUNT and CODES cross on a synchronised toggle.
     - The frequency counter returns its word on a synchronised toggle (logic unit
       bench). The register block copies STATUS, CODES and COUNT into the reg_clk domain as
       one word through the same kind of toggle. The logic bench that reads COUNT every
       reg_clk cycle across updates is not built yet.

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
     - A late_first frame counts as a vote for a higher trim code, which lowers the
       detector's zero-charge delay and brings the reference back before the timeout, and
       a late frame pumps down for the timeout, which pulls the loop back inside the window.
       The first logic counted it the other way (design note "Late frames voted for a lower
       trim code").
     - The logic unit bench votes on late_first alone and moves to a higher code. The offset
       bench with the timeout replica under mismatch is not built yet. The measured timeout
       misses its budget at the typical and slow corners (pending list).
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

Review of the first loop
------------------------

The first closed loop on transistors was read as a whole: its netlists, loop deck, logic,
design notes, lock transient and a clean-clone CI run at every corner. It did not lock, and
its trim never acted. The ten findings below are repaired in this design, except where the
last column says otherwise. After the repair, one reviewer who read only the requirements,
the plan and the new sampler and ring tried to break the sampler change by working concrete
cases, four of them in ring edge runs with the sampler on the ring's ports. Its finds are
R-11 to R-14.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-1
     - The sampler compared ref_g with fb_g, so the trim cancelled only the pump's offset
       and never saw the multiplexer's branch mismatch. The untrimmed error was +81 ps at
       typical, +93 ps at slow and +76 ps at fast.
     - serious
     - The sampler compares stage 1's injected n1 edge (inj) with the edge of a replica of
       stage 1 driven by fb alone and loaded like n1 at the same band (own), through equal
       buffers. The multiplexer's branches are mirrored, so the ring's path term is a few ps.
     - Blocks bench: path term and replica match at bands 0 and 7 at every corner. Loop
       bench: spe_untrimmed_ps and spe_ps at every corner. The offset bench under mismatch
       is not built yet.
   * - R-2
     - A replica sampler fired every ring cycle, and the logic read the previous frame.
     - serious
     - samp is high only in the window cycle, and the sampler holds its decision until the
       next window. The logic captures bb, early and late_first on the reference's falling
       edge.
     - Blocks bench: the sampler's sweep through frames counts changes outside the window
       (none at any corner), and the ring edge runs check that samp spans fb, inj and own
       in every window.
   * - R-3
     - Once the sampler saw the error, the trim could not reach it, and one code was over
       6 ps at fast.
     - serious
     - The multiplexer's mismatch is cut first. The trim is a steered NMOS DAC whose LSB is
       a fixed share of the band-scaled pump current, so one code is the same time at
       every band, centred by a 13.5-LSB offset source.
     - Blocks bench: trim_lsb_ps, trim_reach_ps and trim_d16_ps at 75 and 95 MHz at every
       corner. The step from code 0 to 1 exceeds 6 ps, and the trim is not monotonic
       under mismatch (pending list).
   * - R-4
     - The loop deck started every node from 0 V, and the pump's trim mirrors took
       microseconds to start, so no trim decision of the first loop acted.
     - serious
     - The pump's bias and trim settle within the bias step (a start-up kick and shorter
       mirrors), and the loop run simulates the bias start-up from bias_en before the
       sequencer turns on the pump and injection 16 frames later.
     - Blocks bench: pump start-up from bias_en at every corner (pump_settle_ns,
       trim_settle_ns, trim_step_settle_ns).
   * - R-5
     - The early flag was set by a reference inside the window.
     - serious
     - early is set only for a reference that was high before the window opened, and early
       frames cast no vote in the trim.
     - Blocks bench: ring edge runs with the reference placed before, inside and after the
       window at bands 0 and 7, at every corner. Logic unit bench: early frames do not vote.
   * - R-6
     - The calibration could not run on transistors in the time.
     - serious
     - The whole sequence on transistors took 2445 s at typical in CI, so the loop bench
       runs the specification's two-run form at every corner: the model fitted at that
       corner runs the sequence from the search's band and a preset control voltage, with
       the short tracker mode set by the CONTROL register and the sequencer's own trim
       search, until lock has held a tracker cycle; the transistor loop then runs from its
       codes, at code 16 first and at the settled code next (design note "Loop run in two
       parts"). The whole sequence on transistors stays a make target (`make run`).
     - Loop bench at every corner: lock, both errors, spur, count and the phase step. README:
       run time of every bench.
   * - R-7
     - Window lead and timeout break the holdover row.
     - serious
     - Lead at most 0.9 stage delays and at least the branch difference plus the flag's
       set-up, timeout at most 0.8 stage delays.
     - Blocks bench: window lead and timeout at bands 0 and 7 at every corner. The lead is
       within 0.9 stage delays everywhere; the timeout is over 0.8 at typical and slow
       (pending list). The holdover bench is not built yet.
   * - R-8
     - The schematics were written by a script onto a grid.
     - serious for the field
     - The sheets are the source, and the generator is gone.
     - The sheets changed here (ring, sampler, pump, bias and their parts) were redrawn as
       schematics. seldiv, div4, pfd and outbuf are still grids (pending list).
   * - R-9
     - The ring bench was loaded by 15 fF and biased from an ideal source.
     - minor
     - The ring benches bias the ring from the bias cell and load it with its next stages.
     - Blocks bench.
   * - R-10
     - The window gate on n3 and the fb_g gate loaded those nodes only in the window cycle.
     - minor
     - n3 and fb reach those gates through buffers, like the other nodes.
     - Blocks bench: ring edge runs (path term and replica match).
   * - R-11
     - The ring gave the sampler inputs that fell at the compared edge, so its arbiter
       resolved at the window opening and bb held one value whatever the edge order.
     - serious
     - One more inverter in each of the inj and own paths, so both rise at the edge (design
       note "Sampler decided before the compared edges").
     - Blocks bench: the ring edge runs load inj, own and samp with the sampler, which
       must read the order of every pair of edges more than 8 ps apart, at bands 0 and 7 at
       every corner.
   * - R-12
     - A late_first frame voted for a lower trim code.
     - serious
     - It votes for a higher code.
     - Logic unit bench.
   * - R-13
     - The sampler bench opens samp 1.5 stage delays before the edges and closes it 3
       after, while the ring closes it 1.2 to 1.35 stage delays after the later edge.
     - minor
     - The bench's settle and resolution figures are optimistic until it takes samp from
       the ring's timing.
     - Not built yet (pending list).
   * - R-14
     - A frame with a missing reference edge casts no vote, and its late_first is never
       captured, so a late_first while locked cannot flag it. A block with no votes keeps
       the trial bit, which biases the search to a higher code when many frames are early.
     - minor
     - Left for the holdover bench and the model's cold start.
     - Not built yet (pending list).

Findings while building the model, the logic and the corner benches
-------------------------------------------------------------------

Fitting the real-number model to the block benches and closing the logic around it, and the
holdover, offset and jitter benches, showed the faults below. Each is kept in a design note.
M-1 replaces the acquisition argument of DR-3 and R2-1, which held only while the frame error
stayed under the window lead.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M-1
     - The search leaves the ring 3 to 15% slow, so a frame starts 1.2 to 1.4 ns long while
       an early frame takes back only the lead. The reference slips through the frame, runs
       of early frames pump up and runs of late frames pump down, and they cancel. In the
       model no cold start locked at 80 or 85 MHz at typical, none at slow, and 6 of 20 at
       fast, where early frames drove the ring past the target.
     - serious
     - The acquisition hold: the logic learns the sign of the frequency error from the order
       of the flags and holds the pump in the frame after a wrong-way flag, with the
       right-way runs cut one frame short (design note "Acquisition that cannot pull in from
       a band 10% slow"). At slow an early frame still pumps only 0.17 to 0.29 stage delays,
       too little to pull in within the 400-frame limit.
     - Blocks bench: model cold starts at 75 to 95 MHz and four ring phases (lock_time_us).
       Logic bench: cold starts. Slow is open (pending list).
   * - M-2
     - A late frame lengthened a period by the timeout from the replica, 1.0 to 1.44 stage
       delays, and by 2.8 stage delays at slow, band 7 in the holdover bench, a period error
       of 27%.
     - serious
     - The timeout comes from fbd, a slower starved copy of fb, through a third branch of
       the multiplexer, and is 0.41 to 0.61 stage delays (design note "Timeout longer than its budget").
     - Blocks bench: ring edge runs. Holdover bench at every corner.
   * - M-3
     - The bias core's noise reaches every ring stage through the V-to-I's fixed leg, and
       the random-jitter estimate was 8.2 ps rms against 8 ps.
     - serious
     - The bias core runs 40 uA a branch at the same overdrive (design note "Bias core noise
       through the ring's starve current").
     - Blocks bench: jitter budget at typical (rj_ps).
   * - M-4
     - The loss-of-reference detector is armed only after lock, so a 2 us reference gap
       during the trim is never flagged and vctrl falls 399 mV with the pump on.
     - serious
     - The detector is armed at the step from acquisition to the trim and stays armed through
       lock. A loss during the trim goes to holdover. While armed, the pump is held on the
       first four late frames in a row. After a holdover, acquisition waits with the pump held
       for a clean frame or a switch between early and late frames, 512 frames at most
       (design note "Periods out of bounds around a lost and returning reference"). A
       reference lost in the band search or acquisition is still not flagged.
     - Logic bench: gap_in_trim, never_returns and return_phases. RTL benches tb_holdover and
       tb_lor_detect. Pending list for the search and acquisition.
   * - M-5
     - Under mismatch the stage-1 replica's edge lies 8 ps early to 21 ps late against stage
       1's own edge, against the 5 ps that the plan budgets for the sampler's path. One seed
       of ten leaves 25.0 ps after the trim search.
     - serious
     - None yet (design note "Static phase error from the stage-1 replica under mismatch").
     - Offset bench, ten seeds at typical, outside CI (pending list).
   * - M-6
     - div8 rises 6.77 ring cycles after injection, so a loss-of-reference detector on that
       edge would flag 3.85 periods after the last reference edge, close to the 4-period
       limit.
     - minor
     - The detector runs on the falling edge of div8 (design note "Loss-of-reference
       flag late on the rising edge of div8").
     - Logic bench: lor_periods.
   * - M-7
     - d_cosim returned wrong values when the co-simulation wrapper's output vector was
       widened from 32 to 35 bits, so lor, rate_error and cal_fail are not brought out to
       the transistor benches.
     - minor
     - The wrapper keeps 32 outputs and the benches read lor through inj_en (design note
       "Co-simulation outputs wider than 32 bits").
     - Pending list.
   * - M-8
     - With the timeout from fbd (M-2) the typical loop's error at clk_out moved from +24 ps
       to -42 ps at code 16 and -38 ps after the trim, while the blocks give a zero-charge
       delay of -0.9 ps and a path term of +10.6 ps. The static phase error row, met at
       typical before, is missed there.
     - serious
     - None yet (design note "Output error above the sampler's zero").
     - Loop bench at typical (spe_ps, spe_untrimmed_ps). Pending list.
   * - M-9
     - In the held loop runs at code 16 the injected n1 fall comes 13.0 ps after the
       replica's own1 fall at typical and 23.9 ps after it at slow, yet the sampler decides
       as it does on the ring's ports for an n1 fall before own1. Its zero in the loop lies
       13 ps or more from the edges it compares, and the model, fitted to the ring's ports,
       settles one or more codes away from the transistor tracker.
     - serious
     - None yet (design note "Output error above the sampler's zero").
     - Loop bench held runs at every corner (bb votes, spe_ps). Pending list.
   * - M-10
     - With fast transistors and the fast corner's resistors and capacitors, from 25 C up at
       every supply, the slowest band runs above 600 MHz at the bottom of the control window,
       and above it even at 0 V (862.2 MHz at 1.89 V, 125 C and 0.5 V). At 1.89 V and 125 C no
       band comes down to 8 times a 75 to 95 MHz reference. The V-to-I's current at low vctrl
       rises with temperature, and the bands and v_low do not follow it.
     - serious
     - Fixed by S-3.
     - The band0_low_edge_fast_warm row, and `make range` outside CI.
   * - M-11
     - The whole sequence on transistors takes over 30 minutes a corner (2445 s at typical in
       CI), and the slow and fast runs in CI never reached lock.
     - serious
     - The specification's two-run form. Its first cut (the model's settling run, held
       transistor runs from its codes, and a run cache shared between benches) was replaced
       after the review of the corners (S-7 to S-9).
     - Loop bench at every corner (locked).

Review of the corners
---------------------

The loop with the logic, the model and the corner benches was read as a designer would: the
ring's multiplexer, V-to-I and sampler sheets and their netlists, the loop, held and holdover
decks, the bench scripts, the pending list and the design notes, a clean-clone CI run, and a
ring edge run at typical (band 4, 85 MHz) with probes inside the multiplexer. Model cold starts
and reference losses that had not been run were tried on the model at every corner. A fresh
reviewer, given only the specification, the plan and the repairs, then tried to break the
repairs by working cases by hand; its faults are S-11 to S-15.

S-1 to S-5 and S-14 change the ring's circuit and the injection rule after lock. S-1 and S-3
are built. The others are not built yet: the loop and holdover benches below will measure them,
and their rows stay on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S-1
     - The multiplexer's reference-branch pull-up ran from the starve node through the window
       enable, the fbd device and rs onto n1, so its inner nodes charged in the window and
       dumped onto n1 at the next rise. At typical, band 4, fb fall to n1 rise was 224.8 to
       227.7 ps in ordinary cycles and 189.2 to 195.5 ps after an injection, so the error at
       clk_out was about -35 ps while the sampler read zero (45.9, 30.7 and 33.1 ps after the trim, and
       -29.99 dBc at typical).
     - serious
     - Select in an unstarved NAND-NAND gate ahead of a starved inverter identical to stages
       2 to 5, with the replica the same gate with its select tied, so that no node that
       depends on the window, the reference or the timeout touches n1. Built.
     - The loop bench's spe_ps and spur_dbc at every corner, and the spur_pair bench's
       spur_dbc at slow. Ring edge runs printing the fb-to-n1 delay of each cycle of a frame
       (spread at most 3 ps): pending list.
   * - S-2
     - In the held runs the injected n1 fall came 13.0 ps (typical) and 23.9 ps (slow) after
       the replica's fall while the sampler read bb high in every frame, because its inputs
       pass through unequal buffers and the window closes on the race, which then keeps the
       previous vote.
     - serious
     - The sampler compares the edges that clk_out uses, through buffers of equal threshold
       and load, stays open several arbiter time constants past the later edge, and gives no
       vote on an unresolved race. Not built yet.
     - Loop runs at the settled code and two codes each side: the sampler's majority sign
       against the sign of the error at clk_out. Pending list.
   * - S-3
     - The V-to-I's floor mirrors two units of the beta multiplier's current, which rises
       about 1.9 times from -40 to 125 C, and v_low tracks neither it nor the lvt device's
       threshold. With fast transistors and low passives band 0 runs above 600 MHz at 0.5 V
       from 25 C up at every supply (700.8 MHz at 1.8 V, 25 C, 862.2 MHz at 1.89 V, 125 C).
     - serious
     - A res_high_po floor on vp and the control current less its copy at v_low, with a
       1.7 um band unit. Band 0 at 0.5 V now stays at or under 561 MHz at every crossing.
     - The band0_low_edge_fast_warm row at fast from 25 C up, and `make range` at 27
       crossings outside CI. The drawn ring's configuration judges fast_hot and slow_cold.
   * - S-4
     - After lock a reference that rises between windows and stays high is armed and
       injects at the next opening, a period short by the lead: 12.52% at fast.
     - serious
     - After lock, a reference already high at the opening is disarmed, so only a rise
       inside the window injects. Not built yet.
     - Holdover bench, rise mid-frame that stays high, at every corner. Pending list.
   * - S-5
     - The window lead is 0.19 to 0.78 stage delays; at slow, band 7 it is 24.1 ps against a
       floor of 21.0 ps whose set-up term is known to 7.4 ps.
     - serious
     - Open the window earlier, so that the lead is the floor plus at least a quarter stage
       delay and under 0.9 stage delays at every band and corner. Not built yet.
     - Ring edge runs with the reference swept ahead of the opening. Pending list.
   * - S-6
     - A model cold start at slow, 78 MHz, stalled on one starting phase in twelve: 172 early
       frames, then late_first frames with no clean frame between, held as wrong-way, until
       the 400-frame limit set cal_fail.
     - serious
     - The logic samples the reference where div8 rises, about 1.2 ring cycles ahead of the
       own edge, and places each flagged frame near or far from the window. The sign turns
       only on evidence of a fast or a slow ring (a step between neighbouring places in a
       fixed order), never on a change from early straight to late. Late frames after a slip
       hold the pump, and a hold that no evidence ends turns after 128 frames, inside the
       400-frame limit (design note "Acquisition sign from the reference's place in the
       frame"). The frame that the last late run predicts to be the first early one pumps,
       so a wrong prediction pumps down one late frame a run (0.07 stage delays net at
       typical, 0.11 at slow).
     - RTL benches tb_pull_in (the stalled case as a flag sequence) and tb_pull_in_loop.
       Blocks bench: lock_time_us from 48 starting phases at each of five references over
       75 to 95 MHz, band search included, at every corner (cold_start).
   * - S-7
     - Benches shared runs through a cache in build/spice-cache, and the planted faults reused
       the clean copy's runs.
     - serious
     - The cache and the run slots are gone. Every ngspice run simulates in its own bench's
       folder, the blocks bench makes only the runs that its rows and the model's fit take,
       and the two circuit faults are aimed at short benches of their own (gain and
       low_edge), so that CI fits by shorter benches (design note "CI over its CPU
       budget").
     - Unit tests of python/mdll/spice.py. CI's printed core-minutes.
   * - S-8
     - The holdover, loop and held decks closed a bench switch from an ideal source onto vctrl
       whenever inj_en was low, so vctrl was forced back to the lock point in exactly the
       frames that the holdover rows judge.
     - serious
     - The preset switches are gone from every deck. The loop and holdover runs start from the
       operating point of the bias, the ring's control stage and the pump, with vctrl as an
       initial condition, and the holdover bench settles its start in runs that continue each
       other's node voltages (design note "Holdover runs started in lock").
     - Loop and holdover benches at every corner.
   * - S-9
     - The lock rows came from a transistor run that held the codes with the logic left out
       and set lock by the bench's own criteria, after a settling run that was the whole
       model.
     - serious
     - The two-run form as the specification writes it: a settling run in ngspice with the
       detector, pump, sampler and bias on transistors, the logic co-simulated and the ring
       and dividers behavioural, fitted to the kept band's runs in the same bench, from the
       preset band, the model's own trim search and a 200 ps phase error until the logic's
       lock bit has held a tracker cycle; then transistor runs of every block with the logic
       co-simulated, started in lock by a prelude of the logic, that show the count and the
       sign of the correction (design notes "Settling run with a behavioural ring" and "Loop run in two
       parts").
     - Loop bench at every corner (locked, count_error).
   * - S-10
     - plateau_rates, band_overlaps, lock_time, lock_point, search_band and preset_code had no
       tests, and the README gave figures from runs outside CI and from a deck that could not
       run on the current ring.
     - minor
     - Known-answer, both-orders and garbled-input tests of each, and every figure in the
       README and the pending list names its run.
     - Unit tests (tests/test_ring.py, test_lock_time.py, test_prelude.py).
   * - S-11
     - A slow ring's slips look like a crossing: at 75 MHz, 10% slow, beta 0.2, the frames pass
       from early straight to late after about 5.4 early frames, and a sign turn there pumps
       the ring slower for any start more than 4.9% slow.
     - serious
     - As S-6: a slip is placed far from the window and is never taken as evidence of a fast ring.
     - RTL bench tb_pull_in_loop (a slipping slow ring). Blocks bench cold_start.
   * - S-12
     - One vote a frame and a 64-decision majority need 192 frames after the 36 that the
       start takes, and the held cycle, the error and the step add 170 more, 28 to 41 minutes
       a corner on transistors.
     - serious
     - Lock is reached in the settling run, where frames are cheap, and the transistor run
       starts in lock and needs only its ten or more reference cycles.
     - Loop bench at every corner (locked, count_error).
   * - S-13
     - Without shared runs the benches come to at least 167 core-minutes, 84 minutes on
       two cores.
     - serious
     - Each bench makes only the runs its rows need (the loop and holdover benches only the kept
       band's), and each fault is aimed at the shortest bench that catches it.
     - CI's printed core-minutes.
   * - S-14
     - After lock, a reference that leads past the lead's margin (slow, 95 MHz, a 100 ps
       advance against 97 ps) is disarmed, late passes and pumps down, and it never re-enters
       the window.
     - serious
     - A reference high at the opening after lock is an early frame: the pump holds, lock
       falls and acquisition resumes. Not built yet.
     - Loop bench phase step both ways, holdover bench rise mid-frame. Pending list.
   * - S-15
     - A returning reference just under half a period before an opening at slow, 95 MHz,
       beta 0.28, after three late frames, gets 17 early frames that each pump up for the
       lead, and the injected period comes 13.3% short.
     - serious
     - On re-entry with the kept codes the pump holds during early frames, and the hold now ends
       only on two clean frames in a row or on a switch between early and late frames that
       holds for two frames, because a returning reference that falls inside the window just
       after an injection at the opening reads as one clean frame (design note "Capture
       after a holdover ended half a period away"). The periods that the lead itself shortens
       wait for S-5.
     - Holdover bench far and near returns at every corner. RTL bench tb_holdover.
