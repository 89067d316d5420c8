CI over its CPU budget
======================

CI must fit 120 core-minutes, because a 2-core machine gives that much in CI's two hours, and
every bench must stay under half of its own time limit. The clean-clone CI run at the earlier
design took 2629 s and 167.9 core-minutes. The loop bench ran the whole sequence on transistors
at typical (275 frames, 1624 s of ngspice CPU), and the loop and holdover benches each made
their own ring tables, edge runs and zero-charge runs before their loop runs, although the
blocks bench at the same corner made most of the same runs. The loop bench now runs the
specification's two-run form (design note "Loop run in two parts").

A run cache in build/spice-cache then let one bench take the runs that another had made, and
lock files in build/spice-slots queued every ngspice run of a sign-off run. Benches must not
share results, so both are gone: every bench and every planted fault makes its own runs from
its own copy's netlists, and `spice.run` simulates in the run's own folder every time. Each
bench now makes only the runs that its own rows need, and each circuit fault is aimed at a
short bench of its own.

Blocks bench by run
-------------------

The blocks bench prints the CPU time of each ngspice run at its end. Its rows are
band_low_mhz, band_high_mhz, band_overlap_pct, lock_time_us and loop_bw_mhz at every corner,
and rj_ps at typical. The model behind lock_time_us and loop_bw_mhz is fitted in the same
bench from the ring table, the edge figures at bands 0 and 7, the zero-charge delays and Icp at
bands 0 and 7, C_int and the leakage, the sampler's offset and the bias start time.

The profile below is the quietest run of the blocks bench at typical, on the schematic
netlists with two ngspice runs at a time, on this 8-core machine with other benches running
beside it. Under a heavier load the same bench took 358 s.

================================= ========= ==================================================
Run                               CPU (s)   What it feeds
================================= ========= ==================================================
ring_bias                         0.3       bias points of every ring run
ring_tune_v0.50, v0.73, v0.97,    73.2      band rows (0.5 and 1.2 V) and the model's ring
v1.20                                       table (all four levels)
ring_free_b0, b7                  17.6      timeout and late-frame charge time for the fit
ring_probe_b0, b7                 9.2       reference-to-rs delay that places the references
ring_placed_b0, b7                31.0      window lead and early-frame charge time for the fit
bbpd                              11.8      sampler offset for the fit
pump_start                        7.0       bias start time for the fit
pump_hold                         6.0       C_int and leakage for the fit
zero_charge_b0_75, b7_95          39.1      trim table and Icp at bands 0 and 7 for the fit
ring_lock_b4                      8.4       lock point of the jitter budget (rj_ps only)
ring_isf_free, ring_isf_kicked    90.1      the ring's impulse sensitivity (rj_ps only)
stage_noise, vtoi_noise,          1.7       device noise (rj_ps only)
pump_noise
================================= ========= ==================================================

The runs add up to 295 s of ngspice CPU, and the bench took 297 s of CPU in all, because the
model's cold starts take about 2 s. Without the jitter budget the bench takes 212 s at slow and
250 s at fast. At fast the 0.97 V tuning run is made twice (25.7 s each), because band 7 runs
faster there than the guess that sized its time step.

Two kinds of run were cut. In the run before the cut, which took 461 s in all, they took
113 s:

- The two passes of the early flag's set-up at bands 0 and 7 (ring_setup and ring_setup2,
  106.8 s). They give the window lead's floor, which no row and no fit takes. `make edges`
  still runs them at every corner, outside CI.
- The pump's resume run (6.5 s), whose figures are printed only. Bench `pump_resume` still
  runs it.

The other runs were left at their counts. Each plateau holds one settling cycle and four
measured ones, the kicked ring has 24 kicks at 200 steps a cycle, each trim code has one
settling and two measured cycles, and the sampler runs 67 frames. Each of those feeds a fitted
figure or a row that would move with a shorter run. At typical the bench still gives
band_low_mhz 476.86, band_high_mhz 1190.7, band_overlap_pct 46.17 (schematic), loop_bw_mhz 3.918
and lock_time_us 17.125 (model) and rj_ps 4.516 (estimate), as before the cut. The jitter
budget now takes C_int from the hold run (2.018 pF) in place of a fixed 2 pF, and gives
4.517 ps.

Circuit faults
--------------

A fault reruns its row at every corner, so each circuit fault is aimed at a short bench of its
own. Both rows are the project's, held to the specification's limits.

==================== ======================================================================
Fault                Bench and row
==================== ======================================================================
cint_half            gain, kept_band_bandwidth, at most 7.5 MHz. The loop bandwidth at the
                     kept band comes from C_int (pump_hold), Icp at code 16 (one zero-charge
                     run at the lock point) and the ring's gain from two plateaus astride its
                     lock point.
band_switch_off      low_edge, band0_low_edge, at most 600 MHz. Band 0 runs alone at v_low in
                     one tuning run.
==================== ======================================================================

=============================== ============ ============ ============ ==========================
Bench (CPU a corner)            Typical      Slow         Fast         Patched copy
=============================== ============ ============ ============ ==========================
gain (41 to 58 s), MHz          5.00         2.64         4.31         12.65 at typical
low_edge (4 to 8 s), MHz        476.37       417.08       582.99       712.05 at fast, 602.35 at
                                                                       typical, 544.51 at slow
=============================== ============ ============ ============ ==========================

The gain bench searches the band on every band's rate at v_low, as the logic does, so its
figure is the bandwidth at the band and reference that the loop uses at that corner (band 4 at
85 MHz at typical, band 6 at 95 MHz at slow, band 0 at 75 MHz at fast). The model's widest
bandwidth over every band and the reference range stays the blocks bench's loop_bw_mhz. The
patched copies were run by hand, cint_half at typical and band_switch_off at each corner, in
build/runs/fault-cint_half and build/runs/fault-band_switch_off.

Over the three corners the blocks, gain and low_edge benches take about 760, 150 and 20 s of
CPU and their two faults about 150 and 25 s, about 18 core-minutes, against 1750 s for the
blocks bench alone in the last CI run with the cache. The loop, holdover and logic benches are
not counted here.

The figures are from the blocks, gain and low_edge benches run alone with `signoff sim` at
each corner on the schematic netlists, and the fault figures from the patched copies run the
same way.
