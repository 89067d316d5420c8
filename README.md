# bromdll

bromdll is a multiplying delay-locked loop for SKY130 at 1.8 V. It takes a 75 to 95 MHz
reference and gives the 600 to 760 MHz clock of a serial-link transmitter, eight ring cycles
for each reference cycle. A five-stage current-starved ring replaces every eighth rising edge
with the reference edge, a tri-state detector and charge pump trim the ring's rate until the
edge that the multiplexer discards lines up with the reference, and a counter of ring/32
cycles measures the rate against the reference. A bang-bang sampler compares the injected
stage-1 edge with the edge of a replica of stage 1 that only the ring drives, and the logic
trims the pump's offset until the two agree, declares lock and reports the count to the
chip's tester through a small register port.

## Block diagram

```
 ref_in --> ring: refbuf, arm latch, stage 1 = unstarved NAND-NAND select (sel) and a starved
              |  inverter (n1), four starved inverters (n2..n5 = fb)
              |  V-to-I: resistor floor on vp, vctrl current less its copy at v_low
              |  stage-1 replica (own), window = count8 AND n2/n1 terms, timeout from fbd, a slower
              |  starved copy of fb, through the select's window branch; late latch on sel
              |  3-bit MIM bands on every node; outputs fb, ref_g, fb_g, late, early, late_first,
              |  inj (n1 buffered), own (replica buffered), samp (window cycle)
   fb ------> seldiv (TSPC /8 on fb falling) --> count8 (to the ring), div8 --> div4 --> div32
   fb ------> outbuf --> clk_out (200 fF)
 ref_g, fb_g --> pfd --> up, dn --> pump (Icp by band, 5-bit steered trim, hold, clamp) --> vctrl on 2 pF
 inj, own, samp --> bbpd: arbiter enabled in the window cycle, decision held --> bb
 bias (beta multiplier on res_high_po, 40 uA core, start-up) --> ibias (pump), v_low (pump, ring)
 logic (ref, div8, div32 and reg_clk domains): sequencer with band search, acquisition hold,
        trim search and tracker, lock, frequency counter and rate monitor, loss-of-reference
        detector, registers --> band, trim, inj_en, pump_on, clamp, bias_en through sky130_fd_sc_hd__buf_2
```

The logic's steps, lock, monitor, loss of reference and registers are described in the
register map (doc/register_map.rst), and the real-number model in doc/model.rst.

## Results

Every figure below names its source. Schematic figures come from the netlists built from
`cells/` with estimated wire loads, model figures from the real-number model fitted to the block
runs at the same corner, and the random jitter is an estimate. Nothing is from an extracted
layout yet. The figures are from the clean-clone run of `.ci/run` at commit df988fa, and the run
at commit 811517a described under Run time gave the same figure in every row; its bench logs lie
in `build/signoff/mdll/spec/BENCH/CORNER/command.log`.

| Row | Limit | Typical | Slow | Fast | Source | Status |
|---|---|---|---|---|---|---|
| band_low_edge, band 0 at 0.5 V | at most 600 MHz | 380.5 | 290.1 | 540.8 | schematic, blocks | met |
| band_high_edge, band 7 at 1.2 V | at least 760 MHz | 1185.3 | 939.5 | 1549.2 | schematic, blocks | met |
| band_overlap | at least 15 % | 28.3 | 20.4 | 32.8 | schematic, blocks | met |
| loop_bandwidth, widest over bands and 75 to 95 MHz | at most 7.5 MHz | 3.36 | 3.01 | 3.39 | model, blocks | met |
| cold_start, slowest of 240 starts | at most 20 us | 16.29 | 17.81 | 18.28 | model, blocks | met |
| random_jitter, 10 kHz to 37.5 MHz | at most 8 ps rms (stretch 6) | 2.09 | | | estimate, blocks | met |
| lock_typical, lock_corners | locked = 1 | 1 | 1 | 1 | settling run and schematic loop_held, loop | met |
| static_phase_error, at the settled code | at most 25 ps | 3.60 (code 16) | 1.87 (code 17) | 4.06 (code 15) | schematic loop_held, loop | met |
| static_phase_error_untrimmed, code 16 | reported | 3.12 | 7.02 | 10.82 | schematic loop_held_16, loop | reported |
| reference_spur, at the settled code | at most -30 dBc | -46.16 | -52.14 | -45.79 | schematic loop_held, loop | met |
| transistor_count, div32 edges in the settled frames | at most 1 count off | 0 | 0 | 0 | schematic loop_held, loop | met |
| power | at most 10 mW | 4.44 | 4.15 | 4.88 | schematic loop_held, logic core from OpenSTA | met |
| model_agreement, reference phase step both ways | at most 20 % | 9.68 | 13.17 | 16.04 | model against schematic loop_held and loop_held_16 | met |
| holdover_period | at most 10 % | 5.55 | 4.98 | 8.17 | schematic, holdover | met |
| holdover_runts | 0 | 0 | 0 | 0 | schematic, holdover | met |
| static_phase_error_mismatch, 10 seeds | at most 25 ps | 6.65 (seed 7) | | | schematic, offset | met |
| kept_band_bandwidth (project row) | at most 7.5 MHz | 3.89 | 2.95 | 3.28 | model from transistor block runs, gain | met |
| reference_spur_tracker_pair (project row), worse of the tracker's two codes, band 7 at 91 MHz | at most -30 dBc | | -46.10 | | schematic, spur_pair | met |
| band0_low_edge (project row) | at most 600 MHz | 380.2 | 289.8 | 540.6 | schematic, low_edge | met |
| band0_low_edge_fast_warm (project row), 25 and 125 C at 1.71, 1.8 and 1.89 V | at most 600 MHz | | | 513.7 to 587.9 (1.89 V, 125 C) | schematic, low_edge | met |
| loss_of_reference_flag | at most 4 periods | 3.37 | | | logic bench with the model | met |
| monitor_detects, 2 % errors missed | 0 | 0 | | | logic bench with the model | met |
| monitor_quiet, 0.5 % errors flagged | 0 | 0 | | | logic bench with the model | met |
| logic_bench, failed checks | 0 | 0 | | | logic bench with the model | met |
| reset_unknowns | 0 | 0 | | | Icarus reset test | met |
| route_violations, setup_slack, hold_slack | 0, at least 0 | | | | flow not built | pending |

Row 1 of the specification, the tuning range, holds at every crossing of 1.71, 1.8 and 1.89 V with
-40, 25 and 125 C at each process corner with its resistors and capacitors. `make range` gave band
0 at 0.5 V at most 588.39 MHz (fast, 1.89 V, 125 C), band 7 at 1.2 V at least 893.09 MHz (slow,
1.71 V, -40 C) and adjacent bands overlapping by at least 16.11 % (fast, 1.71 V, 125 C), from ring
tuning runs of the schematic outside CI at commit df988fa. The ring's V-to-I draws its floor from a
resistor on vp rather than from the beta multiplier, whose current rises with temperature and with
low resistors, and its control current starts from zero at v_low at every corner (design note "Band
0 above 600 MHz with fast transistors when warm"). The CI row band0_low_edge_fast_warm holds band 0
at 0.5 V to 600 MHz with fast transistors and low passives at 25 and 125 C and every supply.

The loop bench runs the specification's two-run form at every corner (design note "Loop run in two
parts"). The settling run is in ngspice: the detector, the pump with its trim, the sampler and the
bias are on transistors, the logic is co-simulated, and only the ring and the dividers are
behavioural, fitted to this corner's ring and pump runs in the same bench (design note "Settling
run with a behavioural ring"). It starts from the band that the search keeps, the model's own trim
search's code and a 200 ps phase error, and runs until the logic's lock bit has held for a tracker
cycle. The transistor runs then start in lock from its band, code and vctrl, with every block on
transistors and the logic co-simulated, started by a prelude of the logic on a fast clock, whose
tracker steps are kept off the pump by holding the trim bits at the run's code until the logic
takes over (design note "Transistor loop run started in lock"). loop_held runs at the settled code
and then steps the reference later, and loop_held_16 runs at code 16 and steps it earlier. The step
is half the timeout, inside the window's capture (design note "Phase step inside the window's
capture"). Nothing ideal is connected to the loop after the start.

The spur_pair bench holds the trim codes one at a time on transistors, from the same start as the
loop bench's held runs, stepping from the settling run's code until the sampler's majority turns,
and gives the worse spur of the two codes there (project row reference_spur_tracker_pair). CI runs
it at slow with 91 MHz, the least reference at which its band search at the bias cell's v_low keeps
band 7, so that the ring locks near the bottom of its fastest band, with the least starve current
for its frequency. The sampler votes higher at codes 17 and 18 and lower at code 19, so the
tracker's pair is 18 and 19, with -51.39 and -46.10 dBc. Outside CI the bench gave -40.66 dBc at
fast (pair 15 and 16, 75 MHz), and at typical (85 MHz) the sampler voted in exactly half the frames
at code 16, which the bench refuses, and its held runs at codes 15, 16 and 17 gave -49.83, -46.16
and -42.92 dBc (design note "Spur over the row at the tracker's pair at slow").

Stage 1 selects between fb and the reference in an unstarved NAND-NAND gate and drives a starved
inverter like stages 2 to 5, with the replica the same gate with its select tied, so no node that
depends on the window, the reference or the timeout touches n1 (design review S-1). The first n1
rise after an injection no longer comes early, and the static phase error at clk_out at the
settled code is 3.60, 1.87 and 4.06 ps at typical, slow and fast. The sampler still compares
its edges through unequal buffers (design review S-2), and the injection rule after lock of
design review S-4 is not built; the holdover bench's worst period error is 8.17% at fast. The
pending list, `signoff/pending`, gives each open row with its best figure and the run that made
it.

The blocks bench's cold_start runs model cold starts from 48 starting phases at each of five
references over 75 to 95 MHz, band search included, at every corner, and every one of the 240 starts
a corner locks, from 4.3 to 20.0% slow (design note "Acquisition sign from the reference's place in
the frame"). The logic arms the loss-of-reference detector from the trim step on, holds the pump on
the first four late frames in a row, and after a holdover waits with the pump held until two frames
in a row with neither flag (design notes "Periods out of bounds around a lost and returning
reference" and "Capture after a holdover ended half a period away").

![Ring tuning over bands and corners, make plots, schematic, outside CI](doc/figures/tuning_curves.png)

![Whole sequence on transistors at typical, make run, outside CI, on an earlier ring](doc/figures/lock_transient.png)

![Phase noise by source at typical, an estimate, make phase-noise](doc/figures/phase_noise.png)

Random jitter is an estimate from kit device noise (.noise at the ring's bias points over one
cycle), the ring's impulse sensitivity from 24 charge kicks in one transient, and the loop's
noise transfer with injection every eighth cycle. At typical it is 2.09 ps rms from 10 kHz to
37.5 MHz in the blocks bench of the CI run, and 2.05 ps in `make phase-noise` at commit df988fa,
which the plot comes from. Of the latter, 1.94 ps comes from the bias cell and the V-to-I. The
beta multiplier no longer reaches the starve current, whose floor is a resistor.

The ring edge runs of the blocks bench print, at bands 0 and 7, the window, fb, reference,
late, ref_g and fb_g edges and the early, late_first and bb flags of every window, with and
without a reference. `make edges` adds the window lead's floor (the multiplexer's
reference-branch delay less its fb-branch delay, plus the early flag's set-up). The figures
below are from the blocks bench of the same CI run.

| Ring figure, bands 0 and 7 | Typical | Slow | Fast | Plan |
|---|---|---|---|---|
| path term (ps) | +2.5, +2.9 | +2.0, +3.5 | +0.3, +2.0 | a few ps |
| window lead (stage delays) | 0.37, 0.29 | 0.47, 0.19 | 0.65, 0.35 | floor to 0.9 |
| timeout (stage delays) | 0.40, 0.44 | 0.40, 0.45 | 0.43, 0.41 | 40 ps to 0.7 |

At fast, band 7 the timeout is 39.5 ps, under the plan's 40 ps (pending list, timeout_floor).

| Pump and trim figure | Typical | Slow | Fast |
|---|---|---|---|
| pump current settled after bias_en (ns) | 60.8 | 66.2 | 54.1 |
| trim settled after bias_en (ns) | 89.5 | 109.5 | 88.6 |
| trim LSB, mean (ps) | 5.63 | 5.43 | 5.49 |
| trim reach each side (ps) | 54.9 | 53.9 | 55.5 |

The offset bench runs the trim search of one mismatch sample in one ngspice run, on the whole ring
with the select counter, detector, pump, sampler and output buffer from their own netlists. The
ring's control input is held apart from the pump, so that each frame's reference can be placed at
the trial code's zero-charge delay. Signoff runs it for seeds 1 to 10 at typical. In the CI run
the error at clk_out after the search is 0.15 to 6.65 ps over the ten seeds (worst seed 7), each
sample 104 to 270 s of CPU in the run at commit 811517a (design note "Static phase error under
mismatch on the whole ring").

The whole trim search on transistors (`make trim-search`, typical, short trim counts) ran once
on an earlier, slower ring: the search ended at code 14 at frame 252, and lock came at frame 317
and held, with 18.97 ps after the trim and a count of 32 (design note "Trim search on
transistors").

### Holdover bench

The holdover bench starts the loop locked from initial conditions only and follows a lost and
returning reference on transistors with the logic co-simulated (design note "Holdover runs
started in lock"). No ideal source or switch is connected to the loop after the start. The
logic's output cells hold the locked levels while a fast prelude clock carries the logic to lock,
and the logic drives them from its switch to the macro's pins on. Its runs at each corner:

| Run | What it covers |
|---|---|
| block runs | the bands at v_low for the search's trials, the kept band over the control window for its lock point, and the pump's zero-charge delay for the trim code |
| lock_free, lock_probe | the ring's own edge in the first window and the reference's delay to rs, to place the reference |
| settle0, settle1, ... | locked frames with the output levels held, each run started from the node voltages at the end of the one before, until the loop has settled |
| high, low, mid | the logic takes over, three locked frames, the reference stops high, low, or rises half a frame after its last edge and stays high, and the frames to the loss-of-reference flag and one and a half after it |
| return_free | from the state at the end of the low case, the logic carried through lock, the loss, the return's 16 edges and one count to the capture after a holdover, and the ring running free up to its first window with injection on again |
| return_far, return_near | the same with the reference back, rising 0.47 of a period before that opening (the first five frames of a walk from half a period away) or a few walks before the ring's own edge (the last early frames, the capture and the pump coming on) |

The free-running stretch while the flag clears and the count runs, about 150 frames, is not
simulated on transistors. Injection is off and the pump held there, as in the frames after the
flag and before the switch in the return runs, whose vctrl moved 0.02 mV at most, and the return
runs start from its first frame. The whole walk of a far return into the window is followed on the
model only (logic bench, return_phases). period_error_pct is the worst output period at clk_out
against the last locked one over every run from the last locked frame on, and runts counts the
pulses at clk_out that cross 20% but not 80% of the swing. The output buffer and the sampler stay
in the bench: clk_out is where the row takes its periods, the sampler feeds the tracker in lock,
and together they are 30 of about 700 transistors. In the CI run at commit 811517a the bench took
815, 929 and 851 s of CPU at typical, slow and fast.

### Planted faults

`signoff run` plants each `[[fault]]` of `signoff/mdll.toml` in a copy of the project and expects a
row to fail. `read_data_reset` leaves the register read data out of reset, and the Icarus reset test
catches it. `monitor_one_sided` makes the monitor check only its high limit, and the logic bench's
2% cases catch it. The two circuit faults are aimed at short benches of their own, because a fault
reruns its row at every corner. `cint_half` draws C_int with two MIM units instead of four, and the
gain bench's kept_band_bandwidth row, the loop bandwidth at the kept band from C_int, Icp and the
ring's gain, catches it (9.124 MHz at typical in the CI run's patched copy, against 3.885 MHz
clean). `band_switch_off` wires the gate of band bit 2's switch to vss, and the low_edge bench's
band0_low_edge row, band 0 at v_low alone, catches it at fast (752.36 MHz in the CI run's patched
copy, against 540.55 MHz clean; 437.49 to 752.36 MHz over the three corners).

### Run time

Benches share no runs, and each makes only the runs that its own rows need (design note "CI
over its CPU budget"). The whole of `.ci/run` took 3764 s and printed 218.7 core-minutes of CPU
on a clean clone at commit 811517a on this 8-core machine, with an empty HOME and nothing else
running, and ended SIGNOFF OPEN with every failure on the pending list. Its figures equal those
of the run at commit df988fa in every row of the table above. That is over the 120 core-minutes
that CI must fit (pending list, ci_cpu_budget); every bench took under half of its limit. Sign-off
runs on half of the machine's cores, two at least, because with all eight busy an ngspice run
took up to 1.6 times the CPU a Newton iteration.

| Bench | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| blocks, wall and CPU | 486 s, 874 s | 345 s, 644 s | 360 s, 664 s | 30 min |
| gain, wall and CPU | 156 s, 156 s | 174 s, 175 s | 143 s, 143 s | 10 min |
| low_edge, wall and CPU | 22 s, 22 s | 21 s, 21 s | 22 s, 22 s, and 19 to 24 s at each of the six crossings | 4 min |
| loop, wall and CPU | 1113 s, 1113 s | 1316 s, 1316 s | 1180 s, 1180 s | 60 min |
| spur_pair, wall and CPU | | 1456 s, 1456 s | | 60 min |
| holdover, wall and CPU | 815 s, 815 s | 928 s, 929 s | 851 s, 851 s | 60 min |
| offset, ten samples at typical, wall and CPU each | 103 to 270 s, 104 to 270 s | | | 20 min |
| logic, wall and CPU; reset | 19 s, 19 s; not timed by its bench | | | 15 min, 5 min |

The planted faults took 494 s. CI must stay within 120 core-minutes, so that it ends within 120
minutes on a machine with two cores, and every bench within half of its limit. `.ci/run` prints
its wall time and its core-minutes at its end.

## Using it

You need the tools of this machine on PATH: ngspice 45, xschem, Verilator, Icarus Verilog,
Yosys, Python 3 with numpy and matplotlib (`requirements.txt`), the SKY130 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run whose last line reads
SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failures that are all on the
pending list, `signoff/pending`, which `make test` prints after every run.

| Command | What it does |
|---|---|
| `make run` | Simulates the whole sequence on transistors at the typical corner, outside CI, and writes `doc/figures/lock_transient.png`. |
| `make test` | Runs the unit tests (measurements and logic), then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. |
| `make plots` | Runs the ring's tuning curves at every corner and writes `doc/figures/tuning_curves.png`. |
| `make phase-noise` | Runs the random-jitter budget at typical and writes `doc/figures/phase_noise.png`. |
| `make model` | Builds the real-number model with the logic in Verilator. |
| `make trim-search` | Runs the sequencer's own five-bit trim search on transistors at typical, outside CI (`TRIM_STEP=0` for the full counts). |
| `make offset` | Runs the offset bench under the kit's mismatch with seeds 1 to 10 at typical, one bench call a seed; signoff's draws for the same seeds differ. |
| `make edges` | Runs the ring edge runs at bands 0 and 7 with the early flag's set-up, which give the window lead's floor, at every corner, outside CI. |
| `make model-case` | Runs the blocks fit at typical and writes the logic bench's parameter file, `tests/cases/model_typical.txt`. |
| `make crossings` | Runs the blocks bench and the divider, buffer and bias decks at the crossings of the specification's ranges, outside CI. |
| `make range` | Runs the ring's bands at both ends of the control window at every crossing of 1.71, 1.8 and 1.89 V with -40, 25 and 125 C at each process corner, outside CI. |
| `make sim DECK=benches/decks/NAME.sp CORNER=slow` | Runs one bench deck at one corner while you design. |
| `signoff sim signoff/mdll.toml loop --corner typical` | Runs one sign-off bench at one corner and prints all that it prints. |

`.ci/run` installs what is missing and calls `make test`.

## Schematics

The sheets in `cells/` are the source of every block. Edit them in xschem with the kit's
rcfile and `cells/` on the library path, then run `make netlists`. Each device carries the
reason for its size as text beside it, and estimated wire loads sit on named capacitors set
from one `wire_load` parameter per block.

## Layout of the project

| Folder | Content |
|---|---|
| `cells/` | One xschem schematic and symbol for each block; `BLOCK_PART` files are parts of a block. |
| `loop/` | The analog top level, a hand-written SPICE netlist of the blocks. |
| `rtl/` | The logic in SystemVerilog and its co-simulation wrapper. |
| `model/` | The real-number SystemVerilog models of the analog blocks, one file a block. |
| `benches/` | Bench decks, the scripts of the blocks, loop, holdover, offset, logic and reset benches, the model's testbench and the crossings table. |
| `python/mdll/` | Bench runner and waveform measurements. |
| `tests/` | Unit tests of the measurements and the logic; test inputs in `tests/cases/`. |
| `signoff/` | Sign-off configuration, the locked limits and the pending list. |
| `doc/` | Design review, design notes and plots. |
