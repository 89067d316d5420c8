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
 ref_in --> ring: refbuf, arm latch, mirrored NAND multiplexer (n1), four starved inverters (n2..n5 = fb)
              |  stage-1 replica (own), window = count8 AND n2/n1 terms, timeout from fbd, a slower
              |  starved copy of fb, through a third multiplexer branch (late)
              |  3-bit MIM bands on every node; outputs fb, ref_g, fb_g, late, early, late_first,
              |  inj (n1 buffered), own (replica buffered), samp (window cycle)
   fb ------> seldiv (TSPC /8 on fb falling) --> count8 (to the ring), div8 --> div4 --> div32
   fb ------> outbuf --> clk_out (200 fF)
 ref_g, fb_g --> pfd --> up, dn --> pump (Icp by band, 5-bit steered trim, hold, clamp) --> vctrl on 2 pF
 inj, own, samp --> bbpd: arbiter enabled in the window cycle, decision held --> bb
 bias (beta multiplier on res_high_po, 40 uA core, start-up) --> ibias, v_low
 logic (ref, div8, div32 and reg_clk domains): sequencer with band search, acquisition hold,
        trim search and tracker, lock, frequency counter and rate monitor, loss-of-reference
        detector, registers --> band, trim, inj_en, pump_on, clamp, bias_en through sky130_fd_sc_hd__buf_2
```

The logic's steps, lock, monitor, loss of reference and registers are described in the
register map (doc/register_map.rst), and the real-number model in doc/model.rst.

## Results

Every figure below comes from the schematic netlists with estimated wire loads, in the blocks
and loop benches that `signoff run signoff/mdll.toml` calls. They are from a run of `.ci/run`
on a clean clone at commit 86050cc on this 8-core machine, except the figures marked as
outside CI, which come from `python3 benches/mdll_bench.py loop` at the same commit with a
longer run. Nothing here is from a model or an extracted layout yet.

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| band_low_edge, band 0 at 0.5 V | at most 600 MHz | 445.2 | 392.5 | 536.0 | met |
| band_high_edge, band 7 at 1.2 V | at least 760 MHz | 1139.0 | 926.5 | 1458.3 | met |
| band_overlap | at least 15 % | 49.9 | 27.6 | 73.2 | met |
| lock_typical | locked = 1 | 1 | | | met |
| lock_corners | locked = 1 | 1 | 0 | 0 (1 in 215 frames outside CI) | pending |
| static_phase_error, after trim (magnitude) | at most 25 ps | 18.9 | | 31.0 | pending |
| static_phase_error_untrimmed, code 16 | reported | 24.9 | | 35.3 | reported |
| reference_spur | at most -30 dBc | -37.1 | | -34.6 | pending |
| transistor_count, 128-cycle count | at most 1 count off | 0 | | | pending |
| power, typical only | at most 10 mW | 3.69 | 3.42 | 3.91 | met |

Power is the supply current of the macro and of the logic's output cells in the typical loop
run over the tracker cycle after lock plus the logic core's share, 0.56 mW, an OpenSTA
estimate on the mapped netlist at the run's clock rates without a clock tree or wiring.

The loop locks at typical. The run starts from the band that the search rule picks (band 5),
vctrl preset so that the ring is 200 ps a frame slow, and the trim code that the same bench
finds from the ring's path term and the detector's zero-charge delays (code 15). The bias
starts from bias_en inside the run, and the sequencer turns on injection and the pump 16
frames later, after the pump's trim has settled. Acquisition takes about 65 frames from that
start, then the tracker dithers between codes 15 and 16, and lock is set at 2.061 us and holds
through the tracker cycle that follows. The static phase error after the trim is 18.9 ps, but
it sits about 20 ps above what the blocks predict for the sampler's zero, which is not
understood yet (design note "Output error above the sampler's zero").

The slow and fast corners do not lock in CI. A frame costs up to 19 s of ngspice at fast, so the
slow and fast runs stop at 130 and 80 frames to stay inside the bench's time limit, before the
sequence can reach lock. A 215-frame run at fast outside CI did lock, in 75 minutes, with a
static phase error of 29.3 ps. At slow, acquisition from the 200 ps a frame start falls into a
cycle of early and late frames that drives vctrl down, and a 215-frame run never left it (design
note "Acquisition caught in a cycle at the slow corner"). The pending list, `signoff/pending`,
gives each open row with its best figure.

![Ring tuning over bands and corners](doc/figures/tuning_curves.png)

![Loop run at typical](doc/figures/lock_transient.png)

The ring edge runs of the blocks bench print, at bands 0 and 7, the window, fb, reference,
late, ref_g and fb_g edges and the early, late_first and bb flags of every window, with and
without a reference. Stage 1 shows no runt at any corner, the flags land as the reference is
placed, and the sampler on the ring's ports reads the order of every pair of edges more than
8 ps apart.

| Ring figure, bands 0 and 7 | Typical | Slow | Fast | Plan |
|---|---|---|---|---|
| path term (ps) | +0.2, -1.9 | -2.8, +0.2 | -5.6, -3.9 | a few ps |
| replica match (ps) | -0.14, +0.37 | -0.44, +0.21 | +0.22, +0.14 | |
| window lead (stage delays) | 0.34, 0.52 | 0.28, 0.14 | 0.75, 0.78 | at most 0.9 |
| timeout (stage delays) | 1.04, 0.99 | 1.11, 1.44 | 0.60, 0.74 | at most 0.8 |

| Pump and trim figure | Typical | Slow | Fast |
|---|---|---|---|
| pump current settled after bias_en (ns) | 56.2 | 57.0 | 48.8 |
| trim settled after bias_en (ns) | 85.4 | 108.7 | 83.8 |
| one trim step settled (ns) | 7.1 | 6.1 | 8.1 |
| trim LSB, mean (ps) | 5.63 | 5.42 | 5.49 |
| trim reach each side (ps) | 54.5 | 53.8 | 55.5 |
| zero-charge delay at code 16 (ps) | 0.92 | -9.95 | -6.80 |

### Run time

| Corner | Reference | Frames | Time steps | ngspice wall time | Whole bench |
|---|---|---|---|---|---|
| typical | 85 MHz | 215 | 94,524 | 2637 s | 3163 s |
| slow | 95 MHz | 130 | 55,404 | 1410 s | 1894 s |
| fast | 75 MHz | 80 | 38,481 | 1514 s | 2097 s |
| fast, outside CI | 75 MHz | 215 | 104,078 | 4025 s | 4513 s |

The whole of `.ci/run` took 3261 s (54 minutes) and 163.8 core-minutes of CPU on a clean clone
at commit 86050cc on this 8-core machine, with an empty HOME. The six bench runs go side by
side, so the typical loop bench, 3163 s, sets the time. This is over the 30 minutes that CI
aims at and over the 120 core-minutes it should use, and the typical loop bench is over half
of its 60-minute limit (pending list).

A time step of the loop deck costs about 28 ms at typical and 39 ms at fast, where the solver
takes 5.8 Newton iterations a time point against 4.5 and rejects twice as many points, so the
whole sequence at fast (215 frames) passes the bench's 60-minute limit. The blocks bench takes
about 8 to 9 minutes a corner in CI.

## Using it

You need the tools of this machine on PATH: ngspice 45, xschem, Verilator, Icarus Verilog,
Yosys, Python 3 with numpy and matplotlib (`requirements.txt`), the SKY130 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run whose last line reads
SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failures that are all on the
pending list, `signoff/pending`, which `make test` prints after every run.

| Command | What it does |
|---|---|
| `make run` | Simulates the closed loop on transistors at the typical corner and writes `doc/figures/lock_transient.png`. |
| `make test` | Runs the unit tests (measurements and logic), then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. |
| `make plots` | Runs the ring's tuning curves at every corner and writes `doc/figures/tuning_curves.png`. |
| `make phase-noise` | Runs the random-jitter budget at typical and writes `doc/figures/phase_noise.png`. |
| `make model` | Builds the real-number model with the logic in Verilator. |
| `make trim-search` | Runs the sequencer's own five-bit trim search on transistors at typical, outside CI (`TRIM_STEP=0` for the full counts). |
| `make offset` | Runs the offset bench under the kit's mismatch with ten fixed seeds at typical, outside CI. |
| `make crossings` | Runs the blocks bench and the divider, buffer and bias decks at the crossings of the specification's ranges, outside CI. |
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
