"""Logic prelude: the co-simulated logic carried to lock before the macro takes over"""

import numpy as np

from mdll import registers


class PreludeError(RuntimeError):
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

# quick prelude, for a macro whose output cells hold their levels meanwhile (logic_text's held)
# Nothing waits for the bias then, so the register writes and the fast clock run at once. The
# logic locks on the fast clock's edge of cycle 159 (codes 1 to 29). With the reference missing
# for LOSS[1] cycles from cycle LOSS[0], it goes to holdover, counts the return and takes the
# capture after a holdover on the edge of cycle 362, after which the fast clock stops so that
# the ref domain waits there for the macro.
QUICK_REGISTER_PERIOD = 0.25e-9
QUICK_REGISTER_START = 0.5e-9
QUICK_START = 2.5e-9
QUICK_PERIOD = 50e-12
QUICK_LOCK_CYCLES = 190
LOSS = (170, 4)
QUICK_RETURN_CYCLES = 363

# macro pins that feed the logic once the prelude is over
MACRO_INPUTS = {"ref_clk": "ref_in", "div32": "div32", "div8": "div8", "bb": "bb", "early": "early",
                "late_first": "late_first"}
PRELUDE_INPUTS = {"ref_clk": "ref_pre", "div32": "div32_pre", "div8": "div8_pre", "bb": "bb_pre"}
ANALOG_OUTPUTS = ("band", "trim", "inj_en", "pump_on", "clamp", "bias_en")
TRIM_BITS = [f"trim{bit}_d" for bit in range(4, -1, -1)]


def switch_time(fref, first, cycles=PRELUDE_CYCLES, fast_start=FAST_START, fast_period=FAST_PERIOD):
    """First mid-low point of the reference after the prelude, where the logic changes inputs."""
    period = 1 / fref
    done = fast_start + cycles * fast_period
    k = int(np.ceil((done - first - 0.75 * period) / period))
    return first + (max(k, 0) + 0.75) * period


def prelude_text(fref, first, cycles=PRELUDE_CYCLES, fast_start=FAST_START, fast_period=FAST_PERIOD, loss=None):
    """d_source text of reset, the fast clock, its dividers and the input select.

    With loss=(cycle, missing), the fast reference gives no rise in that many cycles from that
    cycle on while div8 and div32 run on, as a lost and returning reference does.
    """
    gap = range(loss[0], loss[0] + loss[1]) if loss else range(0)
    events = [(0.0, "rst_n", 0), (RESET_RELEASE, "rst_n", 1),
              (switch_time(fref, first, cycles, fast_start, fast_period), "sel", 1)]
    for rise in BURST:
        events += [(rise, "ref_pre", 1), (rise + 25e-12, "ref_pre", 0)]
    for cycle in range(cycles):
        rise = fast_start + cycle * fast_period
        if cycle not in gap:
            events += [(rise, "ref_pre", 1), (rise + fast_period / 2, "ref_pre", 0)]
        shifted = rise + fast_period / 4
        events += [(shifted, "div8_pre", 1), (shifted + fast_period / 2, "div8_pre", 0)]
        if cycle % 4 == 0:
            events += [(shifted, "div32_pre", 1), (shifted + 2 * fast_period, "div32_pre", 0)]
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


def logic_text(code, held=None):
    """Bridges, input select, co-simulated logic and output cells, from the logic's port list.

    held maps output bits (band2, trim0, inj_en, ...) to the level that the output cells get
    until sel, so that the macro sits in a chosen state while the prelude runs; the logic drives
    them from sel on. Without it the logic drives them from the start.
    """
    inputs = registers.bit_names(registers.INPUTS, "_in")
    outputs = registers.bit_names(registers.OUTPUTS, "_d")
    register_port = registers.bit_names(registers.REGISTER_PORT, "_in")
    known = set(MACRO_INPUTS) | {"rst_n"} | {name for name, _ in registers.REGISTER_PORT}
    unknown = [name for name, _ in registers.INPUTS if name not in known]
    if unknown:
        raise PreludeError(f"the logic has inputs that the holdover bench does not drive: {', '.join(unknown)}")
    used = [name for name, _ in registers.INPUTS if name in MACRO_INPUTS]

    lines = ["* prelude, reset and register port",
             "aprelude [rst_n_in ref_pre div32_pre div8_pre sel] prelude_source",
             '.model prelude_source d_source(input_file="prelude.txt")',
             "aregisters [" + " ".join(register_port) + "] register_writes",
             '.model register_writes d_source(input_file="registers.txt")',
             "",
             "* macro pins into the logic",
             f"abridge_in [{' '.join(MACRO_INPUTS[name] for name in used)}]"
             f" [{' '.join(name + '_real' for name in used)}] logic_in",
             ".model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
             ".model gate d_and(rise_delay=1p fall_delay=1p)",
             ".model pick d_or(rise_delay=1p fall_delay=1p)",
             "",
             "* The prelude's sampler reads 1 at the code above the preset and 0 elsewhere, so the",
             "* tracker dithers across those two codes and counts its reversals as in lock.",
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
              ".model logic_model d_cosim simulation=cosim_lib delay=100p",
              ""]
    driven = registers.bit_names([port for port in registers.OUTPUTS if port[0] in ANALOG_OUTPUTS])
    if len(driven) != 12:
        raise PreludeError(f"the logic drives {len(driven)} macro bits, 12 expected")
    sources = [f"{bit}_d" for bit in driven]
    if held is not None:
        unknown = sorted(set(held) - set(driven))
        missing = [bit for bit in driven if bit not in held]
        if unknown or missing or any(level not in (0, 1) for level in held.values()):
            raise PreludeError(f"held levels must give 0 or 1 for each of {', '.join(driven)}"
                               f" (unknown {unknown}, missing {missing})")
        lines.append("* output levels held until sel")
        for bit in driven:
            lines.append(f"ahold_{bit} [{bit}_d sel] {bit}_sel gate")
            if held[bit]:
                lines.append(f"ahigh_{bit} [{bit}_sel ~sel] {bit}_h pick")
        sources = [f"{bit}_h" if held[bit] else f"{bit}_sel" for bit in driven]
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
