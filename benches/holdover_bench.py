#!/usr/bin/env python3
"""bromdll holdover bench"""

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from mdll import holdover, measure, prelude, registers, spice  # noqa: E402
from mdll.pump import zero_charge_delays  # noqa: E402
from mdll.ring import (VCTRL_LEVELS, WINDOW_LEVELS, lock_point, nominal_rate, ring_bias, ring_plateaus,  # noqa: E402
                       ring_table, search_band)
from mdll.runs import (DECKS, REFERENCE, STEPS_PER_CYCLE, TARGET_RATIO, BenchError, cpu_seconds,  # noqa: E402
                       report_runs, run_folder, say)

# block runs of the kept band
ZERO_CODES = (8, 16, 24)
C_INT = 2e-12

# reference placement
REFERENCE_EDGE = 100e-12
FIRST_EARLIEST = 0.2e-9
FREE_FRAMES = 1.3
# The probe reaches rs inside the first window whatever its delay, which is near a fiftieth of a period.
PROBE_GUESS = 0.02
EDGE_AGREEMENT = 5e-12
# A run that continues another starts a quarter period after a reference rise, away from the windows.
CONTINUE_AT = 0.25

# settling, in chunks of frames until the last frames are clean and vctrl has stopped
SETTLE_CHUNK = 6
SETTLE_CHUNKS = 4
SETTLED_FRAMES = 3
SETTLED_VCTRL = 1.5e-3
SETTLED_RESIDUAL = 20e-12

# stop cases, in frames
STOP_CASES = ("high", "low", "mid")
LOCKED_FRAMES = 3
FLAG_FRAMES = 4.0
AFTER_FLAG = 1.5
LOCK_TOLERANCE = 0.01

# returns: the reference rises a share of a period before the first opening with injection on
# again, so that it is still high there, or reaches rs a number of walks (the lead less the held
# ring's slip a frame) before the ring's own edge
FAR_SHARE = 0.47
NEAR_WALKS = 2.5
RETURN_FRAMES = {"far": 5, "near": 8}

# logic and state
STEP_BITS = ["step2_d", "step1_d", "step0_d"]


def start_codes(corner, fref):
    """Band by the search's rule, its lock point and the trim code, from block runs of that band."""
    target = TARGET_RATIO * fref
    used = cpu_seconds()
    bias = ring_bias(corner)

    # every band at v_low in one run, for the three trials of the search
    lows = ring_table(corner, levels=WINDOW_LEVELS[:1], bias=bias)
    band = search_band({band: rates[0] for band, rates in lows.items()}, target)
    say(f"bias sweep and the bands at v_low: {cpu_seconds() - used:.0f} s CPU")

    # the kept band over the control window, and the pump's zero-charge code there
    # The time step is sized from the nominal rate scaled by the band's measured rate at v_low,
    # because the nominal guess runs slow for band 0 at fast and would make the run twice.
    used = cpu_seconds()
    scale = max(1.0, lows[band][0] / nominal_rate(corner, band, WINDOW_LEVELS[0]))
    rates = ring_plateaus(corner, f"ring_tune_b{band}", [(band, level) for level in VCTRL_LEVELS],
                                bias, (0.85, 1.1 * scale))
    vlock, gain = lock_point(rates, target)
    say(f"band {band}: {' '.join(f'{rate / 1e6:.1f}' for rate in rates)} MHz at vctrl 0.5 to 1.2 V;"
        f" lock point {vlock:.4f} V, gain {gain * 1e9:.2f} ns/V over 8 periods; {cpu_seconds() - used:.0f} s CPU")
    used = cpu_seconds()
    gains = {}
    delays = zero_charge_delays(corner, band, fref, ZERO_CODES, vlock, gains)
    code = prelude.preset_code(delays, 0.0)
    icp = float(np.mean(list(gains.values())))
    say("zero-charge delay " + ", ".join(f"code {c}: {d * 1e12:+.1f} ps" for c, d in delays.items())
        + f"; trim code {code}, where the detector and pump give no charge at zero delay;"
        f" Icp {icp * 1e6:.1f} uA, beta {gain * icp / C_INT:.3f} with C_int at its drawn {C_INT * 1e12:.0f} pF;"
        f" {cpu_seconds() - used:.0f} s CPU")
    return band, vlock, code


def logic_at_switch(corner, fref, band, code, kind):
    """The logic's step, lock, enables and trim code where the macro takes over, from the same
    prelude on the logic alone, a run of under a second."""
    locked = kind == "lock"
    cycles = prelude.QUICK_LOCK_CYCLES if locked else prelude.QUICK_RETURN_CYCLES
    signals = prelude.logic_alone(run_folder(f"holdover_{kind}_prelude"), fref, band, code, cycles,
                                  fast=prelude.QUICK_PERIOD, start=prelude.QUICK_START,
                                  loss=None if locked else prelude.LOSS)
    end = prelude.QUICK_START + (cycles + 2) * prelude.QUICK_PERIOD
    return {"step": measure.word_from_vcd(signals, STEP_BITS, end),
            "trim": measure.word_from_vcd(signals, prelude.TRIM_BITS, end),
            "lock": measure.level_at(signals["lock_d"], end),
            "inj_en": measure.level_at(signals["inj_en_d"], end),
            "pump_on": measure.level_at(signals["pump_on_d"], end)}


def operating_point(corner, band, code, vctrl):
    """Initial conditions of a locked start: bias, ring control stage and pump at one control
    voltage from their own operating point, the ring off balance and the multiplexer armed."""
    folder = spice.prepare(run_folder("holdover_bias"), corner)
    _, values = prelude.operating_start(folder, band, code, vctrl, corner["vdd"])
    vdd = corner["vdd"]
    values["xdut.vctrl"] = vctrl
    # Arm the multiplexer as the locked state has it before a window, because the latches have
    # no unique operating point and ngspice otherwise finds one that skips the first window.
    values.update({"xdut.xring.arm": vdd, "xdut.xring.armn": 0, "xdut.xring.xarm.used": 0,
                   "xdut.xring.xarm.usedn": vdd})
    return values


class Start:
    """What runs of the deck start from: codes, the macro's state and the logic's prelude.

    ic holds the initial conditions. guess holds the operating point of an earlier run from the
    same initial conditions, which ngspice takes as a starting guess, and nodes the nodes whose
    voltages make up the state that another run can continue from.
    """

    def __init__(self, corner, fref, band, code, kind, ic, nodes=(), guess=None, held_code=None):
        self.corner, self.fref, self.band, self.code, self.kind = corner, fref, band, code, kind
        locked = kind == "lock"
        self.held_code = code if held_code is None else held_code
        self.held = prelude.held_levels(band, self.held_code, inj_en=locked, pump_on=locked)
        self.cycles = prelude.QUICK_LOCK_CYCLES if locked else prelude.QUICK_RETURN_CYCLES
        self.loss = None if locked else prelude.LOSS
        self.ic = dict(ic)
        self.nodes = list(nodes)
        self.guess = dict(guess or {})

    def continued(self, state, kind=None, code=None):
        """A start from the state at the end of a run of this one; code changes the preset and held code."""
        return Start(self.corner, self.fref, self.band, self.code if code is None else code, kind or self.kind,
                     state, self.nodes, held_code=self.held_code if code is None else code)

    def text(self):
        """Initial conditions, and the rest of the operating point of an earlier run as a guess."""
        lines = [f".ic v({node})={value:.6g}" for node, value in self.ic.items()]
        lines += [f".nodeset v({node})={value:.6g}" for node, value in self.guess.items() if node not in self.ic]
        return "\n".join(lines) + "\n"

    def switch(self, first):
        return prelude.switch_time(self.fref, first, self.cycles, prelude.QUICK_PERIOD, prelude.QUICK_START)


def run_deck(start, name, reference, first, stop, logic_from=None):
    """One run of the holdover deck; its folder, cost and the state at its end.

    logic_from moves the logic's switch to the macro's pins past the run's end, so that the
    output cells keep the held levels throughout.
    """
    corner = start.corner
    folder = spice.prepare(run_folder(name), corner)
    (folder / "reference.spice").write_text(reference)
    (folder / "prelude.txt").write_text(prelude.prelude_text(start.fref, first if logic_from is None else logic_from,
                                                             start.cycles, prelude.QUICK_PERIOD, prelude.QUICK_START,
                                                             start.loss))
    registers.write_source(folder / "registers.txt", registers.preset_writes(start.band, start.code),
                           prelude.REGISTER_PERIOD, prelude.REGISTER_START)
    logic, outputs = prelude.logic_text(start.code, held=start.held)
    (folder / "logic.spice").write_text(logic)
    (folder / "start.spice").write_text(start.text())
    nodes = list(start.nodes)
    saved, recorded = holdover.state_commands(nodes, "holdover_state.txt")
    (folder / "save.spice").write_text(saved)
    (folder / "record.spice").write_text("eprvcd " + " ".join(outputs + ["sel"]) + " > holdover.vcd\n" + recorded)
    library = spice.ROOT / "build" / "cosim" / "mdll_logic.so"
    if not library.exists():
        raise BenchError(f"{library} is missing; run make cosim")

    started = time.time()
    text = spice.run(DECKS / "holdover.sp", folder, {
        "tstop": f"{stop:.9e}", "tstep": f"{1 / (TARGET_RATIO * start.fref) / STEPS_PER_CYCLE:.4e}",
        "cosim_lib": f'"{library}"'})

    # The first run of a start finds the operating point through gmin steps, 20 to 55 s of CPU;
    # later runs take its solution as a guess and find the same point in about a second.
    if not start.guess:
        start.guess = holdover.initial_solution(text, prelude.SOURCE_NODES)
    if not start.nodes:
        start.nodes = sorted(start.guess)
    state = holdover.read_state(folder / "holdover_state.txt", nodes, stop) if nodes else {}
    cost = {"frames": stop * start.fref, "steps": spice.printed(text, "Accepted timepoints"),
            "cpu": spice.LEDGER[-1]["cpu"], "wall": time.time() - started}
    say(f"run {name}: {cost['frames']:.1f} frames, {cost['steps']:.0f} time steps"
        f" ({cost['steps'] / cost['frames']:.0f} a frame), {cost['cpu']:.0f} s CPU, {cost['wall']:.0f} s wall")
    return folder, cost, state


def reference_text(rises, falls, vdd, high=False):
    """PWL reference with REFERENCE_EDGE edges centred on the given times, starting high or low."""
    edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    points = [(0.0, vdd if high else 0.0)]
    for moment, value in edges:
        points += [(moment - REFERENCE_EDGE / 2, vdd * (1 - value)), (moment + REFERENCE_EDGE / 2, vdd * value)]
    if np.any(np.diff([moment for moment, _ in points]) <= 0):
        raise BenchError("reference edges overlap or start before the run")
    text = " ".join(f"{moment:.9e} {value:.4g}" for moment, value in points)
    return f"vreference ref_source 0 pwl({text})\n"


def grid(first, period, stop, continued):
    """Rises from first every period up to stop and their falls half a period later; a run that
    continues another also has the fall of the rise a period before first, unless that fall is
    within an edge of the start, where the run starts low instead."""
    rises = list(first + period * np.arange(int(np.floor((stop - first) / period)) + 1))
    earlier = [first - period] if continued and first - period / 2 > REFERENCE_EDGE else []
    return rises, [rise + period / 2 for rise in earlier + rises if rise + period / 2 < stop]


def first_window(start, name, after, stop, probe=None):
    """Opening and fb rise of the first window after a time in a run without reference, or the
    reference's delay to rs in that window with one probe pulse rising at probe."""
    vdd = start.corner["vdd"]
    period = 1 / start.fref
    if probe is None:
        reference = "vreference ref_source 0 0\n"
    else:
        reference = reference_text([probe], [probe + period / 2], vdd)
    folder, cost, _ = run_deck(start, name, reference, FIRST_EARLIEST, stop)
    data = measure.read_wrdata(folder / "holdover.data")
    t = data["time"]
    windows = [pair for pair in measure.whole_windows(t, data["v(xdut.xring.win)"], vdd / 2) if pair[0] > after]
    if not windows:
        raise BenchError(f"{name}: no window opened after {after * 1e9:.2f} ns")
    opening, closing = windows[0]
    edge = measure.first_between(measure.crossings(t, data["v(xdut.fb)"], vdd / 2), opening, closing)
    if not np.isfinite(edge):
        raise BenchError(f"{name}: the first window holds no fb rise")
    found = {"opening": opening, "edge": edge, "cost": cost,
             "vctrl": float(np.interp(opening, t, data["v(xdut.vctrl)"]))}
    if probe is not None:
        rise = measure.first_between(measure.crossings(t, data["v(ref_in)"], vdd / 2), probe - period / 4,
                                     probe + period / 4)
        reached = measure.first_between(measure.crossings(t, data["v(xdut.xring.rs)"], vdd / 2), opening, closing)
        if not np.isfinite(reached):
            raise BenchError(f"{name}: the probe reference never reached rs in the first window")
        found["delay"] = reached - rise
    return found


def place(start):
    """The first window of a locked start and the reference's delay to rs, from two short runs."""
    period = 1 / start.fref
    stop = FREE_FRAMES * period
    free = first_window(start, "holdover_lock_free", 0.0, stop)
    probe = first_window(start, "holdover_lock_probe", 0.0, stop, free["edge"] - PROBE_GUESS * period)

    # The probe run starts from the first run's operating point as a guess, as every later run
    # does, so its own edge is the one that they meet.
    moved = probe["edge"] - free["edge"]
    if abs(moved) > EDGE_AGREEMENT:
        raise BenchError(f"the fb rise of the first window moved {moved * 1e12:.2f} ps in the probe run")
    say(f"first window opens at {probe['opening'] * 1e9:.3f} ns, fb rises in it at {probe['edge'] * 1e9:.3f} ns"
        f" ({moved * 1e12:+.2f} ps from the first run); reference to rs {probe['delay'] * 1e12:.1f} ps;"
        f" vctrl {free['vctrl']:.4f} V there")
    return probe["edge"], probe["delay"], [free["cost"], probe["cost"]]


def settle(start, first):
    """Locked frames with the logic's outputs held, in chunks until the loop has settled.

    Returns the start of the cases, a state a quarter period after a reference rise, and the costs.
    """
    vdd = start.corner["vdd"]
    period = 1 / start.fref
    costs = []
    for chunk in range(SETTLE_CHUNKS):
        stop = first + (SETTLE_CHUNK - 1 + CONTINUE_AT) * period
        rises, falls = grid(first, period, stop, chunk > 0)
        folder, cost, state = run_deck(start, f"holdover_settle{chunk}", reference_text(
            rises, falls, vdd, high=bool(falls) and falls[0] < rises[0]), first, stop, logic_from=2 * stop)
        costs.append(cost)

        # frames that end at an injected edge, their flags and vctrl
        data = measure.read_wrdata(folder / "holdover.data")
        t = data["time"]
        frames = settled_frames(data, vdd, start.fref, rises)
        vctrl = np.interp(rises, t, data["v(xdut.vctrl)"])
        say(f"settling {chunk}: frame error " + " ".join(f"{(8 * f['period'] - period) * 1e12:+.1f}" for f in frames)
            + " ps; injected period less the other seven " + " ".join(f"{f['residual'] * 1e12:+.1f}" for f in frames)
            + " ps; early " + "".join(str(f["early"]) for f in frames) + " late_first "
            + "".join(str(f["late_first"]) for f in frames) + "; vctrl " + " ".join(f"{v:.4f}" for v in vctrl) + " V")
        last = frames[-SETTLED_FRAMES:]
        clean = all(not f["early"] and not f["late_first"] for f in last)
        drift = float(np.ptp(vctrl[-SETTLED_FRAMES:]))
        spread = float(np.ptp([f["residual"] for f in last]))
        start = start.continued(state)
        first = rises[-1] + period - stop
        if clean and drift < SETTLED_VCTRL and spread < SETTLED_RESIDUAL:
            say(f"settled after {chunk + 1} chunks: vctrl {vctrl[-1]:.4f} V, moved {drift * 1e3:.2f} mV over the"
                f" last {SETTLED_FRAMES} frames")
            return start, first, costs
    raise BenchError(f"the loop had not settled after {SETTLE_CHUNKS * SETTLE_CHUNK} frames: last frames clean {clean},"
                     f" vctrl moved {drift * 1e3:.2f} mV, injected period spread {spread * 1e12:.1f} ps")


def settled_frames(data, vdd, fref, rises):
    """Each whole frame that ends at the injected edge of one of the rises: period, residual and flags."""
    return holdover.injected_frames(data["time"], data["v(clk_out)"], data["v(xdut.fb)"], data["v(xdut.xring.win)"],
                                    data["v(early)"], data["v(late_first)"], vdd, 1 / fref, rises)


def stop_case(start, case, first):
    """One stop case: the logic takes over, the last normal frames, the stop and the frames to the flag and after."""
    period = 1 / start.fref
    vdd = start.corner["vdd"]
    switch = start.switch(first)
    last = max(int(np.ceil((switch - first) / period)) + 1, LOCKED_FRAMES)
    stop = first + last * period
    end = stop + (FLAG_FRAMES + AFTER_FLAG + (1.5 if case == "mid" else 0)) * period
    rises, falls = grid(first, period, stop + period / 4, True)
    if case == "high":
        falls = falls[:-1]
    elif case == "mid":
        rises.append(rises[-1] + 1.5 * period)
    reference = reference_text(rises, falls, vdd, high=falls[0] < rises[0])
    folder, cost, state = run_deck(start, f"holdover_{case}", reference, first, end)
    figures = stop_figures(folder, start, case, first, last)
    figures.update(cost=cost, state=state, start=start)
    return figures


def stop_figures(folder, start, case, first, last):
    """Period error and runts of one stop case, from the last locked frame to the end."""
    vdd = start.corner["vdd"]
    fref = start.fref
    period = 1 / fref
    ring = period / TARGET_RATIO
    data = measure.read_wrdata(folder / "holdover.data")
    signals = measure.read_vcd(folder / "holdover.vcd")
    t = data["time"]
    stop = first + last * period
    lines = [f"{case}:"]

    # the logic in lock on the macro's own signals
    switch = logic_switch(signals, case)
    lock = {moment: measure.level_at(signals["lock_d"], moment) for moment in (switch, stop)}
    trim = measure.word_from_vcd(signals, prelude.TRIM_BITS, switch)
    lines.append(f"  logic on the macro's signals from {switch * 1e9:.2f} ns with trim code {trim}; lock {lock[switch]}"
                 f" then and {lock[stop]} at the last normal reference edge, {stop * 1e9:.2f} ns")
    if not all(lock.values()):
        raise BenchError(f"{case}: the logic was not locked when the reference stopped")

    # the last normal frames
    rises = first + np.arange(last - LOCKED_FRAMES, last + 1) * period
    frames = settled_frames(data, vdd, fref, rises)
    if len(frames) != LOCKED_FRAMES or any(f["early"] or f["late_first"] for f in frames):
        raise BenchError(f"{case}: the last normal frames are not {LOCKED_FRAMES} clean frames")
    errors = [(8 * f["period"] - period) / period for f in frames]
    lines.append("  last normal frames: " + ", ".join(f"{f['period'] * 1e12:.2f}" for f in frames)
                 + f" ps a period ({', '.join(f'{100 * e:+.2f}' for e in errors)} % against the reference),"
                 " injected period less the other seven "
                 + ", ".join(f"{f['residual'] * 1e12:+.1f}" for f in frames) + " ps")
    if max(abs(e) for e in errors) > LOCK_TOLERANCE:
        raise BenchError(f"{case}: the loop was not locked before the reference stopped")
    locked = frames[-1]["period"]

    # every period from the last locked frame on
    out = measure.crossings(t, data["v(clk_out)"], vdd / 2)
    begin = float(out[np.searchsorted(out, stop - period + ring / 2)])
    worst, signed, when = holdover.worst_period_error(out, begin, t[-1], locked)
    runts = holdover.runt_pulses(t, data["v(clk_out)"], vdd, begin, t[-1])
    times, errors = holdover.period_errors(out, begin, t[-1], locked)
    lines.append(f"  locked period {locked * 1e12:.2f} ps; worst period error {signed:+.2f} % at"
                 f" {when * 1e9:.2f} ns; runts {len(runts)}"
                 + (" at " + ", ".join(f"{moment * 1e9:.2f} ns {way}" for moment, way in runts) if runts else ""))
    slots = holdover.frame_worst(times, errors, begin, t[-1], period)
    lines.append("  worst period error in each frame from the last normal one (%): "
                 + " ".join(f"{100 * value:+.1f}" for value in slots))

    # flags and the held control voltage after the stop
    half = vdd / 2
    early = measure.crossings(t, data["v(early)"], half)
    late = measure.crossings(t, data["v(late_first)"], half)
    inj_off = measure.crossings(t, data["v(inj_en)"], half, rising=False)
    pump_off = measure.crossings(t, data["v(pump_on)"], half, rising=False)
    if inj_off.size != 1 or inj_off[0] < stop:
        raise BenchError(f"{case}: injection went off {inj_off.size} times, and not once after the stop")
    flag = float(inj_off[0])
    vctrl = data["v(xdut.vctrl)"]
    held = t > flag + period / 2
    lines.append(f"  after the stop: early rises {np.count_nonzero(early > stop + ring)},"
                 f" late_first rises {np.count_nonzero(late > stop + ring)}; pump held at"
                 f" {', '.join(f'{(x - stop) / period:.2f}' for x in pump_off[pump_off > stop]) or 'no time'}"
                 f" and injection off at {(flag - stop) / period:.2f} periods after the last edge;"
                 f" vctrl {np.interp(stop, t, vctrl):.4f} V at the stop, {vctrl[-1]:.4f} V at the end,"
                 f" moved {1e3 * np.ptp(vctrl[held]):.2f} mV while held")
    free = holdover.free_period(out, flag + period / 2, t[-1])
    lines.append(f"  free-running period after the flag {free * 1e12:.2f} ps ({100 * (free - locked) / locked:+.2f} %),"
                 f" {8 * (free - locked) * 1e12:+.1f} ps a frame")
    shortest = float(np.min(np.diff(out[out >= begin])))
    lol = measure.rises(signals["lol_d"])
    lines.append(f"  lock at the end {measure.level_at(signals['lock_d'], t[-1])},"
                 f" loss of lock at {', '.join(f'{x * 1e9:.2f}' for x in lol) or 'no time'} ns")
    return {"case": case, "worst": worst, "runts": len(runts), "lines": lines, "locked": locked,
            "free": free, "shortest": shortest, "end_trim": measure.word_from_vcd(signals, prelude.TRIM_BITS, t[-1]),
            "vctrl_end": float(vctrl[-1]), "early_held": int(np.count_nonzero((early > stop + ring) & (early < flag)))}


def return_cases(low, lead):
    """Runs from the end of the low case, where the loop is held and the ring runs free: the logic,
    carried by its prelude through lock, the loss, the return's 16 edges and one count, turns
    injection on again with the pump held while the reference has come back at a chosen phase."""
    period = 1 / low["start"].fref
    vdd = low["start"].corner["vdd"]
    start = low["start"].continued(low["state"], kind="return", code=low["end_trim"])
    switch = start.switch(FIRST_EARLIEST)
    logic = logic_at_switch(start.corner, start.fref, start.band, start.code, "return")
    if logic["step"] != 3 or not logic["inj_en"] or logic["pump_on"]:
        raise BenchError(f"the return prelude leaves the logic in step {logic['step']}, injection {logic['inj_en']},"
                         f" pump {logic['pump_on']}")
    say(f"return prelude on the logic alone: capture after a holdover at the switch, trim code {logic['trim']}"
        f" against {start.code} held in the macro")
    slip = 8 * (low["free"] - low["locked"])
    walk = lead - slip
    costs = []

    # the first window after injection comes on again, without reference
    free = first_window(start, "holdover_return_free", switch, switch + (FREE_FRAMES + 0.5) * period)
    costs.append(free["cost"])
    say(f"return: logic on the macro from {switch * 1e9:.2f} ns; the first window opens at"
        f" {free['opening'] * 1e9:.3f} ns"
        f" with the ring's own fb rise at {free['edge'] * 1e9:.3f} ns; lead {lead * 1e12:.1f} ps less the held"
        f" ring's slip {slip * 1e12:+.1f} ps leaves {walk * 1e12:.1f} ps a frame")

    # reference rising a share of a period before the opening, so that it is still high there, or
    # reaching rs a few walks before the own edge
    placed = {"far": free["opening"] - FAR_SHARE * period,
              "near": free["edge"] - low["delay"] - lead - NEAR_WALKS * max(walk, lead / 4)}
    results = []
    for case, arrival in placed.items():
        if case not in RETURN_FRAMES:
            continue
        rise = arrival - np.floor((arrival - FIRST_EARLIEST) / period) * period
        end = free["opening"] + RETURN_FRAMES[case] * period
        rises, falls = grid(rise, period, end, True)
        folder, cost, _ = run_deck(start, f"holdover_return_{case}", reference_text(
            rises, falls, vdd, high=falls[0] < rises[0]), FIRST_EARLIEST, end)
        costs.append(cost)
        result = return_figures(folder, start, case, free, low["locked"], lead, arrival)
        results.append(result)
    return results, costs


def return_figures(folder, start, case, free, locked, lead, arrival):
    """Periods, runts and the pump through one return, from the start of the run."""
    vdd = start.corner["vdd"]
    period = 1 / start.fref
    ring = period / TARGET_RATIO
    half = vdd / 2
    data = measure.read_wrdata(folder / "holdover.data")
    signals = measure.read_vcd(folder / "holdover.vcd")
    t = data["time"]
    switch = logic_switch(signals, case)
    step = measure.word_from_vcd(signals, STEP_BITS, switch + prelude.QUICK_PERIOD)
    lines = [f"return {case}: reference rises {(free['opening'] - arrival) * 1e12:.0f} ps"
             f" ({(free['opening'] - arrival) / period:.3f} of a period) before the opening of the first window and"
             f" {(free['edge'] - arrival) * 1e12:.0f} ps before the ring's own edge in it;"
             f" logic in step {step} ({registers.STEPS.get(step, '?')}) with injection"
             f" {measure.level_at(signals['inj_en_d'], switch + prelude.QUICK_PERIOD)} and pump"
             f" {measure.level_at(signals['pump_on_d'], switch + prelude.QUICK_PERIOD)} when it takes the macro's pins"]
    if step != 3 or not measure.level_at(signals["inj_en_d"], switch + prelude.QUICK_PERIOD) \
            or measure.level_at(signals["pump_on_d"], switch + prelude.QUICK_PERIOD):
        raise BenchError(f"return {case}: the logic was not in the capture after a holdover when it took the"
                         " macro's pins")

    # every frame from injection on: flags, pump and vctrl
    windows = [pair for pair in measure.whole_windows(t, data["v(xdut.xring.win)"], half) if pair[0] > switch]
    pump_on = measure.crossings(t, data["v(pump_on)"], half)
    held_until = float(pump_on[0]) if pump_on.size else t[-1]
    rows = []
    for opening, closing in windows:
        after = min(closing + ring, t[-1])
        rows.append((opening, int(np.interp(after, t, data["v(early)"]) > half),
                     int(np.interp(after, t, data["v(late_first)"]) > half),
                     int(np.interp(opening, t, data["v(pump_on)"]) > half),
                     np.interp(opening, t, data["v(xdut.vctrl)"])))
    lines.append("  frames from injection on (flags, pump at the opening, vctrl): " + "; ".join(
        f"{'early' if e else 'late' if l else 'clean'} {'on' if p else 'held'} {v:.4f}" for _, e, l, p, v in rows))
    vctrl = data["v(xdut.vctrl)"]
    held = (t > switch) & (t < held_until)
    early_pumped = sum(1 for _, e, _, p, _ in rows if e and p)

    # every period from the first whole output period of the run
    out = measure.crossings(t, data["v(clk_out)"], half)
    begin = float(out[0])
    worst, signed, when = holdover.worst_period_error(out, begin, t[-1], locked)
    runts = holdover.runt_pulses(t, data["v(clk_out)"], vdd, begin, t[-1])
    shortest = float(np.min(np.diff(out)))
    lines.append(f"  worst period error {signed:+.2f} % at {when * 1e9:.2f} ns; shortest period"
                 f" {(locked - shortest) * 1e12:.1f} ps short against a lead of {lead * 1e12:.1f} ps;"
                 f" runts {len(runts)}; pump held until {held_until * 1e9:.2f} ns, vctrl moved"
                 f" {1e3 * np.ptp(vctrl[held]):.2f} mV while held;"
                 f" early frames with the pump on {early_pumped}")
    return {"case": f"return_{case}", "worst": worst, "runts": len(runts), "lines": lines,
            "short": locked - shortest, "early_pumped": early_pumped}


def logic_switch(signals, name):
    moved = measure.rises(signals["sel"])
    if moved.size != 1:
        raise BenchError(f"{name}: the logic's inputs changed {moved.size} times")
    return float(moved[0])


def main():
    corner = spice.corner_from_environment()
    fref = REFERENCE[corner["name"]]
    period = 1 / fref
    say(f"holdover bench at {corner['name']}, reference {fref / 1e6:.0f} MHz")
    started = time.time()
    costs = []

    try:
        band, vlock, code = start_codes(corner, fref)
        say(f"block runs took {time.time() - started:.0f} s, {cpu_seconds():.0f} s of CPU")

        # The locked start holds the trim code that the logic's tracker has when the macro takes
        # over, one of the preset code and the code above it, so that sel changes no output.
        logic = logic_at_switch(corner, fref, band, code, "lock")
        if logic["step"] != 5 or not logic["lock"]:
            raise BenchError(f"the prelude leaves the logic in step {logic['step']}, lock {logic['lock']}")
        say(f"prelude on the logic alone: tracking and locked at the switch with trim code {logic['trim']}")

        # locked start: the reference placed on the ring's own edge in the first window, then settled
        start = Start(corner, fref, band, code, "lock", operating_point(corner, band, logic["trim"], vlock),
                      held_code=logic["trim"])
        edge, delay, placing = place(start)
        costs += placing
        first = edge - delay
        first -= np.floor((first - FIRST_EARLIEST) / period) * period
        locked, first, settling = settle(start, first)
        costs += settling

        results = []
        for case in STOP_CASES:
            result = stop_case(locked, case, first)
            for line in result["lines"]:
                say(line)
            results.append(result)
            costs.append(result["cost"])

        # returns from the end of the low case, with the lead that the mid case's early injection shows
        low = next(result for result in results if result["case"] == "low")
        mid = next(result for result in results if result["case"] == "mid")
        low["delay"] = delay
        returned, returning = return_cases(low, mid["locked"] - mid["shortest"])
        for result in returned:
            for line in result["lines"]:
                say(line)
        results += returned
        costs += returning
    except (spice.SimulationError, measure.MeasurementError, prelude.PreludeError, BenchError) as error:
        say(f"bench holdover failed: {error}")
        return 1

    held = next(result for result in results if result["case"] == "high")["early_held"]
    say(f"injections on a reference held high after the stop: {held}")
    say(f"runs: {sum(c['frames'] for c in costs):.1f} frames, {sum(c['steps'] for c in costs):.0f} time steps,"
        f" {sum(c['cpu'] for c in costs):.0f} s of CPU")
    say(f"period_error_pct = {max(result['worst'] for result in results):.3f}")
    say(f"runts = {sum(result['runts'] for result in results)}")
    report_runs()
    say(f"bench holdover took {time.time() - started:.0f} s, {cpu_seconds():.0f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
