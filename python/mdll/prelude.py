"""Logic prelude: the co-simulated logic carried to lock before the macro takes over"""

import math
from pathlib import Path

import numpy as np

from mdll import measure, registers, spice


class PreludeError(measure.MeasurementError):
    pass


# logic prelude: a fast clock and bench inputs carry the logic through its own start-up
# sequence to lock in a few reference frames, then the macro's signals take over
FAST_PERIOD = 250e-12
FAST_START = 25e-9
PRELUDE_CYCLES = 170
# bias_en is low from reset until the sequencer's first step, and the bias cell's enable
# pulls ibias down meanwhile. Three quick edges bring that step within 0.5 ns, and the fast
# clock then waits 25 ns, while ibias recovers, before it carries the sequence on to
# injection. d_source loses every event when its first one comes before about 120 ps.
RESET_RELEASE = 150e-12
BURST = (200e-12, 250e-12, 300e-12)
REGISTER_PERIOD = 1e-9
REGISTER_START = 1e-9
LOGIC_DELAY = 100e-12
# fast cycles that a run of the logic alone looks through for a cut; the full trim counts
# reach lock after about 350
LOGIC_CYCLES = 512
LOGIC_DECK = spice.ROOT / "benches" / "decks" / "prelude_logic.sp"
BIAS_DECK = spice.ROOT / "benches" / "decks" / "holdover_bias.sp"

# quick prelude, for a macro whose output cells hold their levels meanwhile (logic_text's held)
# Nothing waits for the bias then, so the fast clock starts once the register writes are done.
# The logic locks on the fast clock's edge of cycle QUICK_LOCKED (codes 1 to 29). With the
# reference missing for LOSS[1] cycles from cycle LOSS[0], it goes to holdover, counts the
# return and takes the capture after a holdover on the edge of cycle QUICK_RETURN_CYCLES - 1,
# after which the fast clock stops so that the ref domain waits there for the macro.
QUICK_START = 8e-9
QUICK_PERIOD = 125e-12
QUICK_LOCKED = 157
QUICK_LOCK_CYCLES = 190
LOSS = (170, 4)
QUICK_RETURN_CYCLES = 361

# macro pins that feed the logic once the prelude is over
MACRO_INPUTS = {"ref_clk": "ref_in", "div32": "div32", "div8": "div8", "bb": "bb", "early": "early",
                "late_first": "late_first"}
PRELUDE_INPUTS = {"ref_clk": "ref_pre", "div32": "div32_pre", "div8": "div8_pre", "bb": "bb_pre"}
ANALOG_OUTPUTS = ("band", "trim", "inj_en", "pump_on", "clamp", "bias_en")
TRIM_BITS = [f"trim{bit}_d" for bit in range(4, -1, -1)]


def switch_time(fref, first, cycles=PRELUDE_CYCLES, fast=FAST_PERIOD, start=FAST_START):
    """First mid-low point of the reference after the prelude, where the logic changes inputs."""
    period = 1 / fref
    done = start + cycles * fast
    k = int(np.ceil((done - first - 0.75 * period) / period))
    return first + (max(k, 0) + 0.75) * period


def prelude_text(fref, first, cycles=PRELUDE_CYCLES, fast=FAST_PERIOD, start=FAST_START, loss=None):
    """d_source text of reset, the fast clock of the given period, its dividers and the input select.

    With loss=(cycle, missing), the fast reference gives no rise in that many cycles from that
    cycle on while div8 and div32 run on, as a lost and returning reference does.
    """
    if not fast > LOGIC_DELAY:
        raise PreludeError(f"a fast clock of {fast * 1e12:.0f} ps would meet the logic's own outputs")
    gap = range(loss[0], loss[0] + loss[1]) if loss else range(0)
    events = [(0.0, "rst_n", 0), (RESET_RELEASE, "rst_n", 1),
              (switch_time(fref, first, cycles, fast, start), "sel", 1)]
    for rise in BURST:
        events += [(rise, "ref_pre", 1), (rise + 25e-12, "ref_pre", 0)]
    for cycle in range(cycles):
        rise = start + cycle * fast
        if cycle not in gap:
            events += [(rise, "ref_pre", 1), (rise + fast / 2, "ref_pre", 0)]
        shifted = rise + fast / 4
        events += [(shifted, "div8_pre", 1), (shifted + fast / 2, "div8_pre", 0)]
        if cycle % 4 == 0:
            events += [(shifted, "div32_pre", 1), (shifted + 2 * fast, "div32_pre", 0)]
    # merge events on a femtosecond grid, because d_source refuses two lines at one time
    names = ("rst_n", "ref_pre", "div32_pre", "div8_pre", "sel")
    state = dict.fromkeys(names, 0)
    lines = ["* " + " ".join(names)]
    grid = {}
    for when, name, value in events:
        grid.setdefault(round(when * 1e15), []).append((name, value))
    for moment in sorted(grid):
        for name, value in grid[moment]:
            state[name] = value
        lines.append(f"{moment * 1e-15:.9e} " + " ".join(f"{state[name]}s" for name in names))
    return "\n".join(lines) + "\n"


def logic_text(code, macro=True, held=None, trim=None):
    """Bridges, input select, co-simulated logic and output cells, from the logic's port list.

    With macro false the macro's pins are held low and the logic drives no cells, for a run of
    the logic alone. held maps output bits (band2, trim0, inj_en, ...) to the level that the
    output cells get until sel, so that the macro sits in a chosen state while the prelude runs;
    the logic drives them from sel on. Without it the logic drives them from the start. trim,
    given without held, holds the five trim bits alone at that code until sel, so that the
    prelude's tracker steps do not reach the pump.
    """
    if trim is not None:
        if held is not None:
            raise PreludeError("a held trim code goes with the logic driving the other outputs, not with held")
        if not 0 <= trim < 32:
            raise PreludeError(f"trim code {trim} is outside 0 to 31")
    inputs = registers.bit_names(registers.INPUTS, "_in")
    outputs = registers.bit_names(registers.OUTPUTS, "_d")
    register_port = registers.bit_names(registers.REGISTER_PORT, "_in")
    known = set(MACRO_INPUTS) | {"rst_n"} | {name for name, _ in registers.REGISTER_PORT}
    unknown = [name for name, _ in registers.INPUTS if name not in known]
    if unknown:
        raise PreludeError(f"the logic has inputs that the prelude does not drive: {', '.join(unknown)}")
    used = [name for name, _ in registers.INPUTS if name in MACRO_INPUTS]

    lines = ["* prelude, reset and register port",
             "aprelude [rst_n_in ref_pre div32_pre div8_pre sel] prelude_source",
             '.model prelude_source d_source(input_file="prelude.txt")',
             "aregisters [" + " ".join(register_port) + "] register_writes",
             '.model register_writes d_source(input_file="registers.txt")',
             "",
             "* macro pins into the logic"]
    if macro:
        lines += [f"abridge_in [{' '.join(MACRO_INPUTS[name] for name in used)}]"
                  f" [{' '.join(name + '_real' for name in used)}] logic_in",
                  ".model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p"]
    else:
        lines += [f"alow_{name} {name}_real low" for name in used] + [".model low d_pulldown"]
    lines += [".model gate d_and(rise_delay=1p fall_delay=1p)",
             ".model pick d_or(rise_delay=1p fall_delay=1p)",
             "",
             f"* The prelude's sampler reads 1 at code {code + 1} and 0 elsewhere, so the tracker",
             f"* dithers across codes {code} and {code + 1} and counts its reversals as in lock.",
             "atrim_match [" + " ".join(bit if (code + 1) >> (4 - index) & 1 else "~" + bit
                                        for index, bit in enumerate(TRIM_BITS)) + "] bb_match gate",
             "abb_pre [bb_match ~sel] bb_pre gate"]

    # select the prelude before sel and the macro after it
    # The macro's reference reaches ref_clk only once it has been low after sel, so that a sel
    # that comes while it is high makes no edge.
    lines += ["aref_open sel ~ref_clk_real null null ref_sel null hold",
              ".model hold d_dlatch(data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p ic=0"
              " rise_delay=1p fall_delay=1p)"]
    for name in used:
        if name in PRELUDE_INPUTS:
            lines += [f"agate_{name} [{name}_real {'ref_sel' if name == 'ref_clk' else 'sel'}] {name}_macro gate",
                      f"apick_{name} [{name}_macro {PRELUDE_INPUTS[name]}] {name}_in pick"]
        else:
            lines.append(f"agate_{name} [{name}_real sel] {name}_in gate")

    # logic and its output cells
    lines += ["",
              "* logic",
              "alogic [" + " ".join(inputs) + "]",
              "+ [" + " ".join(outputs) + "] logic_model",
              f".model logic_model d_cosim simulation=cosim_lib delay={LOGIC_DELAY * 1e12:g}p",
              ""]
    driven = registers.bit_names([port for port in registers.OUTPUTS if port[0] in ANALOG_OUTPUTS])
    if len(driven) != 12:
        raise PreludeError(f"the logic drives {len(driven)} macro bits, 12 expected")
    if not macro:
        return "\n".join(lines) + "\n", outputs
    levels = {}
    if trim is not None:
        levels = {bit: trim >> int(bit[4:]) & 1 for bit in driven if bit.startswith("trim")}
        lines.append(f"* trim bits held at code {trim} until sel")
    if held is not None:
        unknown = sorted(set(held) - set(driven))
        missing = [bit for bit in driven if bit not in held]
        if unknown or missing or any(level not in (0, 1) for level in held.values()):
            raise PreludeError(f"held levels must give 0 or 1 for each of {', '.join(driven)}"
                               f" (unknown {unknown}, missing {missing})")
        levels = held
        lines.append("* output levels held until sel")
    # A held bit passes the logic's output from sel on and its level before, the others the
    # logic's output throughout.
    sources = []
    for bit in driven:
        if bit not in levels:
            sources.append(f"{bit}_d")
            continue
        lines.append(f"ahold_{bit} [{bit}_d sel] {bit}_sel gate")
        if levels[bit]:
            lines.append(f"ahigh_{bit} [{bit}_sel ~sel] {bit}_h pick")
        sources.append(f"{bit}_h" if levels[bit] else f"{bit}_sel")
    if levels:
        lines.append("")
    lines += ["* output cells of the logic",
              "abridge_out [" + " ".join(sources) + "]",
              "+ [" + " ".join(f"{bit}_a" for bit in driven) + "] logic_out",
              ".model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p"]
    lines += [f"xo_{bit} {bit}_a 0 0 vddl vddl {bit} sky130_fd_sc_hd__buf_2" for bit in driven]
    return "\n".join(lines) + "\n", outputs


def held_levels(band, code, inj_en, pump_on):
    """Output levels of a macro state for logic_text's held: band, trim code, enables, bias on."""
    levels = {f"band{bit}": band >> bit & 1 for bit in range(3)}
    levels.update({f"trim{bit}": code >> bit & 1 for bit in range(5)})
    levels.update(inj_en=int(inj_en), pump_on=int(pump_on), clamp=0, bias_en=1)
    return levels


def word_changes(signals, names):
    """Times at which a word of VCD signals changes, with the new word, the first value included."""
    missing = [name for name in names if name not in signals]
    if missing:
        raise PreludeError(f"the record holds no {', '.join(missing)}")
    times = sorted({float(moment) for name in names for moment in signals[name][0]})
    changes = []
    for moment in times:
        word = measure.word_from_vcd(signals, names, moment)
        if not changes or word != changes[-1][1]:
            changes.append((moment, word))
    return changes


def logic_alone(folder, fref, band, code, cycles, short=True, preset=None, fast=FAST_PERIOD, start=FAST_START,
                loss=None):
    """The logic through a prelude of the given fast cycles with the macro's pins low; its status.

    preset is the MANUAL trim code that the tracker starts from, code by default.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = spice.ROOT / "build" / "cosim" / "mdll_logic.so"
    if not library.exists():
        raise PreludeError(f"{library} is missing; run make cosim")
    (folder / "prelude.txt").write_text(prelude_text(fref, 0.0, cycles, fast, start, loss))
    registers.write_source(folder / "registers.txt",
                           registers.preset_writes(band, code if preset is None else preset, short),
                           REGISTER_PERIOD, REGISTER_START)
    text, outputs = logic_text(code, macro=False)
    (folder / "logic.spice").write_text(text)
    (folder / "record.spice").write_text("eprvcd " + " ".join(outputs) + " > logic.vcd\n")
    stop = start + (cycles + 2) * fast
    spice.run(LOGIC_DECK, folder, {"tstop": f"{stop:.6e}", "cosim_lib": f'"{library}"'})
    return measure.read_vcd(folder / "logic.vcd")


def tracker_cut(signals, code, fast=FAST_PERIOD):
    """Fast cycles that end the prelude with lock set and the tracker on code; the cut's time and
    the votes that its block already holds.

    The first such moment after a step onto code leaves the tracker a block of votes that the
    macro's own frames nearly fill.
    """
    for name in ("lock_d", "lol_d"):
        if name not in signals:
            raise PreludeError(f"the record holds no {name}")
    changes = word_changes(signals, TRIM_BITS)
    locks = measure.rises(signals["lock_d"])
    if locks.size == 0:
        raise PreludeError("the logic never set lock in the prelude")

    def cycle(moment):
        edges = (moment - LOGIC_DELAY - FAST_START) / fast
        if abs(edges - round(edges)) > 0.05:
            raise PreludeError(f"the logic changed an output at {moment * 1e9:.4f} ns, off the fast clock's edges")
        return int(round(edges))

    for moment in sorted({float(locks[0])} | {when for when, _ in changes[1:] if when > locks[0]}):
        if measure.level_at(signals["lol_d"], moment) != 0:
            raise PreludeError(f"the logic flagged a loss of lock before {moment * 1e9:.3f} ns")
        if measure.level_at(signals["lock_d"], moment) != 1:
            raise PreludeError(f"lock fell before {moment * 1e9:.3f} ns")
        step = max(when for when, _ in changes if when <= moment)
        if measure.word_from_vcd(signals, TRIM_BITS, moment) == code and step > 0:
            return cycle(moment) + 1, moment, cycle(moment) - cycle(step)
    raise PreludeError(f"the tracker never stepped onto code {code} after lock")


def prelude_cycles(folder, fref, band, code, short=True, preset=None, fast=FAST_PERIOD):
    """Fast cycles of a prelude that hands the macro a locked tracker at code, its cut and its votes."""
    signals = logic_alone(folder, fref, band, code, LOGIC_CYCLES, short, preset, fast)
    return tracker_cut(signals, code, fast)


def first_own_edge(data, vdd):
    """Injection's turn-on, and the opening and fb rise of the first window after it, from a run without reference."""
    t = data["time"]
    on = measure.crossings(t, data["v(inj_en)"], vdd / 2)
    if on.size != 1:
        raise PreludeError(f"injection came on {on.size} times in the run without reference")
    windows = [pair for pair in measure.whole_windows(t, data["v(xdut.xring.win)"], vdd / 2) if pair[0] > on[0]]
    if not windows:
        raise PreludeError("no window opened after injection came on in the run without reference")
    opening, closing = windows[0]
    edge = measure.first_between(measure.crossings(t, data["v(xdut.fb)"], vdd / 2), opening, closing)
    if not math.isfinite(edge):
        raise PreludeError("the first window after injection holds no fb rise")
    return on[0], opening, edge


# ring nodes held off balance while ngspice finds the whole circuit's operating point
RING_START = {"xdut.xring.n1": 0, "xdut.xring.n2": 1, "xdut.xring.n3": 0, "xdut.xring.n4": 1, "xdut.fb": 1}
# nodes of the transistor decks that sources drive, and the bridges' digital sides, which an
# operating point guess leaves out
SOURCE_NODES = ("vdda", "vddl", "ref_source", "ref_in", "*_a")
OPERATING_NODES = ("xdut.ibias", "xdut.v_low", "xdut.xring.vp", "xdut.xring.vn")


def operating_point(text, vdd):
    """Initial conditions from the printed operating point of the bias, ring control stage and pump.

    Returns the .ic lines and the values, with the ring's nodes set off balance.
    """
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not name.startswith("xdut.") or "#" in name:
            continue
        try:
            values[name] = float(value)
        except ValueError:
            raise PreludeError(f"operating point line cannot be read: {line}") from None
    missing = [name for name in OPERATING_NODES if name not in values]
    if missing:
        raise PreludeError(f"the operating point holds no value for {', '.join(missing)}")
    values.update({name: level * vdd for name, level in RING_START.items()})
    return "".join(f".ic v({name})={value:.6g}\n" for name, value in values.items()), values


def operating_start(folder, band, code, vctrl, vdd):
    """Operating point of the bias, ring control stage and pump at a band, code and vctrl, as .ic lines."""
    spice.run(BIAS_DECK, folder, {"vpre": f"{vctrl:.4f}", "band": band, "code": code})
    path = Path(folder) / "holdover_bias.txt"
    if not path.exists():
        raise PreludeError(f"{path} is missing")
    return operating_point(path.read_text(), vdd)


# trim codes whose zero-charge delay the benches measure for a preset code
PRESET_CODES = (0, 8, 16, 24, 31)


def preset_code(delays, path):
    """Trim code whose zero-charge delay cancels the ring's path term, kept off the end codes."""
    codes = np.array(sorted(delays))
    if codes.size < 2:
        raise PreludeError("the preset code needs the zero-charge delay at two codes or more")
    values = np.array([delays[code] for code in codes], dtype=float)
    if not (np.all(np.isfinite(values)) and math.isfinite(path)):
        raise PreludeError("a zero-charge delay or the path term is not finite")
    if np.any(np.diff(values) >= 0):
        raise PreludeError("the zero-charge delay does not fall with the trim code")
    every = np.arange(32)
    errors = np.abs(np.interp(every, codes, values) + path)
    return int(np.clip(every[np.argmin(errors)], 1, 30))
