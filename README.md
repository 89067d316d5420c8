# bromdll

bromdll is a multiplying delay-locked loop for SKY130 at 1.8 V. It takes a 75 to 95 MHz
reference and gives the 600 to 760 MHz clock of a serial-link transmitter, eight ring cycles
for each reference cycle. A five-stage current-starved ring replaces every eighth rising edge
with the reference edge, a tri-state detector and charge pump trim the ring's rate until the
edge that the multiplexer discards lines up with the reference, and a counter of ring/32
cycles measures the rate against the reference. The logic runs an offset trim on a bang-bang
sampler, declares lock and reports the count to the chip's tester.

## Block diagram

```
 ref_in --> ring: refbuf, arm latch, NAND multiplexer (n1), four starved inverters (n2..n5 = fb)
              |  window = count8 AND n3, timeout replica (late), 3-bit MIM bands on every node
              |  outputs: fb, ref_g, fb_g, late, early, late_first
   fb ------> seldiv (TSPC /8 on fb falling) --> count8 (to the ring), div8 --> div4 --> div32
   fb ------> outbuf --> clk_out (200 fF)
 ref_g, fb_g, late --> pfd --> up, dn --> pump (Icp by band, 5-bit trim, hold, clamp) --> vctrl on 2 pF
 inj, own, samp (ring) --> bbpd: arbiter in the window cycle, held --> bb
 bias (beta multiplier on res_high_po, start-up) --> ibias, v_low
 logic (ref and div32 domains): trim search and tracker, lock, frequency counter
        --> band, trim, inj_en, pump_on, clamp, bias_en through sky130_fd_sc_hd__buf_2
```

## Results

Every figure below comes from the schematic netlists with estimated wire loads, in the
blocks and loop benches that `signoff run signoff/mdll.toml` calls. Nothing here is from a
model or an extracted layout yet. The figures are from the CI run described under
"Run time". The two plots come from runs of the same benches at the same commit on this
machine, outside CI (`make plots` and `make run` repeat them).

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| band_low_edge, band 0 at 0.5 V | at most 600 MHz | 444.9 | 384.0 | 542.2 | met |
| band_high_edge, band 7 at 1.2 V | at least 760 MHz | 1137.0 | 928.0 | 1456.7 | met |
| band_overlap | at least 15 % | 47.6 | 27.2 | 69.9 | met |
| static_phase_error, after trim (magnitude) | at most 25 ps | 22.6 | 44.7 | 46.3 | pending |
| static_phase_error_untrimmed | reported | 81.4 | 93.0 | 75.8 | reported |
| reference_spur | at most -30 dBc | -34.0 | -27.9 | -31.3 | pending |
| transistor_count, 128-cycle count | at most 1 count off | 0 | 0 | 0 | met |
| power, typical only | at most 10 mW | 2.43 | | | met |
| lock_typical, lock_corners | locked = 1 | 0 | 0 | 0 | pending |

Power is the supply current of the macro and of the logic's output cells in the loop run
(1.81 mW at typical) plus the logic core's share, 0.62 mW, which is an OpenSTA estimate on
the mapped netlist at the run's clock rates without a clock tree or wiring.

The loop does not lock yet. It pulls in from its preset, the trim search runs on the sampler
and the counter reads 32, but the tracker never reverses, so the logic never sets lock, and
the static phase error after the trim is still above its limit at the slow and fast corners. The
pending list, `signoff/pending`, gives each open row with its best figure, and the design
notes in `doc/notes/` give the faults found so far.

![Ring tuning over bands and corners](doc/figures/tuning_curves.png)

![Loop run at typical](doc/figures/lock_transient.png)

The ring edge runs of the blocks bench print, at bands 0 and 7, the window, fb, reference,
late, ref_g and fb_g edges of every window, with and without a reference. Stage 1 shows no
runt in any of them at any corner, and late reaches the detector after fb_g in every window.

### Run time

The whole of `.ci/run` took 2152 s (36 minutes) on a clean clone on this 8-core machine,
at the commit that introduced these results. The six bench runs (blocks and loop at three
corners) run in parallel, so the fast corner's loop bench, 2118 s, sets the time. Each loop
run simulates 268 reference frames with the fast trim sequence.

| Corner | Reference | Frames | Time steps | ngspice wall time |
|---|---|---|---|---|
| typical | 85 MHz | 268 | 118258 | 1569 s |
| slow | 95 MHz | 268 | 115394 | 1439 s |
| fast | 75 MHz | 268 | 123348 | 1767 s |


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
| `make plots` | Runs the blocks bench at every corner and writes `doc/figures/tuning_curves.png`. |
| `make sim DECK=benches/decks/NAME.sp CORNER=slow` | Runs one bench deck at one corner while you design. |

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
| `benches/` | Bench decks and the script that runs the blocks and loop benches. |
| `python/mdll/` | Bench runner and waveform measurements. |
| `tests/` | Unit tests of the measurements and the logic; test inputs in `tests/cases/`. |
| `signoff/` | Sign-off configuration, the locked limits and the pending list. |
| `doc/` | Design review, design notes and plots. |
