#!/usr/bin/env python3
"""bromdll block and loop benches"""

import argparse
import math
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from mdll import jitter, logic_power, measure, prelude, pump, spice  # noqa: E402
from mdll import model as loop_model  # noqa: E402
from mdll import offset as offset_measure  # noqa: E402
from mdll import sampler as sampler_measure  # noqa: E402

DECKS = spice.ROOT / "benches" / "decks"
VCTRL_LEVELS = [0.5 + 0.1 * k for k in range(8)]
WINDOW_LEVELS = (0.5, 1.2)
MODEL_LEVELS = (0.5, 0.7333, 0.9667, 1.2)
BANDS = range(8)
TARGET_RATIO = 8
SEARCH_KEEP = 30 / 32
REFERENCE = {"typical": 85e6, "slow": 95e6, "fast": 75e6}
# One ngspice run a bench at a time by default, because sign-off counts a bench as one core
# and runs as many benches side by side as the machine has cores.
WORKERS = int(os.environ.get("MDLL_WORKERS", "1"))


class BenchError(RuntimeError):
    pass


class ShortPlateau(BenchError):
    pass


def say(text):
    # one write a line, so that lines from the worker threads never interleave
    sys.stdout.write(f"{text}\n")
    sys.stdout.flush()


def cpu_seconds():
    """User and system time of this process and its finished children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_folder(name):
    base = os.environ.get("SIGNOFF_DIR")
    if base:
        return Path(base) / name
    corner = os.environ.get("SIGNOFF_CORNER") or os.environ.get("MDLL_CORNER", "typical")
    return spice.ROOT / "build" / "runs" / f"bench-{corner}" / name


# ring speed guesses that size the time step and the plateaus; every run checks them afterwards
RING_NOMINAL = {"typical": (480e6, 1200e6), "slow": (440e6, 1020e6), "fast": (480e6, 1450e6)}
STEPS_PER_CYCLE = 50
PLATEAU_SETTLE_CYCLES = 1
MEASURE_CYCLES = 4
BIAS_SETTLE = 12e-9
BIAS_NODES = ("ibias0", "pg0", "ng0", "rs0", "st0", "vlow0", "vp0", "vn0", "source0")


def nominal_rate(corner, band, vctrl):
    """Rough ring rate from the nominal corner figures, log-linear in band and control voltage."""
    low, high = RING_NOMINAL[corner["name"]]
    share = (band / 7 + (vctrl - 0.5) / 0.7) / 2
    return low * (high / low) ** share


def ring_bias(corner):
    """Bias cell and control stage operating points over the control voltage."""
    folder = spice.prepare(run_folder("ring_bias"), corner)
    spice.run(DECKS / "ring_bias.sp", folder, {})
    data = measure.read_wrdata(folder / "ring_bias.data")
    names = [name for name in data if name != "v-sweep"]
    if len(names) != len(BIAS_NODES):
        raise BenchError(f"ring_bias.data holds {len(names)} node columns, {len(BIAS_NODES)} expected")
    sweep = data["v-sweep"]

    def at(vctrl):
        if not sweep[0] <= vctrl <= sweep[-1]:
            raise BenchError(f"control voltage {vctrl} V lies outside the bias sweep")
        values = [float(np.interp(vctrl, sweep, data[name])) for name in names]
        return ".param " + " ".join(f"{node}={value:.5f}" for node, value in zip(BIAS_NODES, values)) + "\n"

    return at


def ring_plateaus(corner, name, plateaus, bias, spread=(0.85, 1.1)):
    """One tuning run over (band, vctrl) plateaus; the ring rate on each, from its last cycles.

    spread bounds the rate against the nominal guess: the plateaus are long enough for the
    lower bound and the time step short enough for the upper one.
    """
    fastest = max(spread[1] * nominal_rate(corner, band, vctrl) for band, vctrl in plateaus)

    # Lengthen the plateaus when the ring runs slower than the guess allows, twice at most,
    # because a starved ring at the slow process runs slower still when cold.
    share = spread[0]
    for attempt in range(3):
        try:
            rates = plateau_run(corner, name, plateaus, bias, fastest, share)
            break
        except ShortPlateau as error:
            if attempt == 2:
                raise
            share /= 2
            say(f"{name}: {error}; running again with plateaus for {share:.2f} of the guessed rate")

    # Run again with the step sized from the measured rate when the guess was too slow,
    # because the guess is log-linear in band and vctrl alike and the ring is not.
    if np.any(rates > fastest):
        say(f"{name}: the ring ran at {rates.max() / 1e6:.0f} MHz, above the {fastest / 1e6:.0f} MHz"
            " that sized the time step; running again with the step sized from it")
        fastest = spread[1] * rates.max()
        rates = plateau_run(corner, name, plateaus, bias, fastest, share)
    for (band, vctrl), rate in zip(plateaus, rates):
        if rate > fastest:
            raise BenchError(f"band {band} at {vctrl} V ran at {rate / 1e6:.0f} MHz, above the"
                             f" {fastest / 1e6:.0f} MHz that sized the time step")
    return rates


def plateau_run(corner, name, plateaus, bias, fastest, slowest_share):
    """Ring rates of one tuning run with its time step sized for the fastest rate."""
    vdd = corner["vdd"]
    step = 1 / fastest / STEPS_PER_CYCLE

    # lay out plateaus long enough for their slowest expected rate
    rows = []
    start = 0.0
    previous = None
    for band, vctrl in plateaus:
        cycles = PLATEAU_SETTLE_CYCLES + MEASURE_CYCLES
        length = cycles / (slowest_share * nominal_rate(corner, band, vctrl))
        # The first plateau settles too, because the bias starts from its DC point, not from
        # the average that the switching ring pulls it to.
        if previous is None or previous[1] != vctrl:
            length += BIAS_SETTLE
        rows.append((start, start + length, band, vctrl))
        start += length
        previous = (band, vctrl)

    # write the schedule as stepped sources
    def stairs(values):
        points = [(0.0, values[0])]
        for (begin, _, _, _), value, prior in zip(rows[1:], values[1:], values[:-1]):
            points += [(begin - 50e-12, prior), (begin, value)]
        return " ".join(f"{time:.4e} {value}" for time, value in points)

    bits = {bit: [vdd * (band >> bit & 1) for _, _, band, _ in rows] for bit in (2, 1, 0)}
    lines = [f"vcontrol control 0 pwl({stairs([vctrl for _, _, _, vctrl in rows])})"]
    lines += [f"vbit{bit} bit{bit} 0 pwl({stairs(values)})" for bit, values in bits.items()]
    folder = spice.prepare(run_folder(name), corner)
    (folder / "schedule.spice").write_text("\n".join(lines) + "\n")
    (folder / "plateaus.txt").write_text("".join(f"{begin:.6e} {end:.6e} {band} {vctrl}\n" for begin, end, band, vctrl in rows))
    (folder / "bias.spice").write_text(bias(plateaus[0][1]))
    spice.run(DECKS / "ring_tune.sp", folder, {"vctrl": plateaus[0][1], "tstop": f"{start:.4e}", "tstep": f"{step:.4e}"})
    return plateau_rates(folder, vdd)


def plateau_rates(folder, vdd):
    """Ring rate over the last cycles of each plateau of a tuning run."""
    rows = np.loadtxt(Path(folder) / "plateaus.txt", ndmin=2)
    data = measure.read_wrdata(Path(folder) / "ring_tune.data")
    edges = measure.crossings(data["time"], data["v(fb)"], vdd / 2)
    rates = []
    for begin, end, band, vctrl in rows:
        inside = measure.edges_between(edges, begin, end)
        if inside.size < PLATEAU_SETTLE_CYCLES + MEASURE_CYCLES:
            raise ShortPlateau(f"band {band:.0f} at {vctrl} V ran only {inside.size} cycles on its plateau")
        last = inside[-(MEASURE_CYCLES + 1):]
        rates.append(MEASURE_CYCLES / (last[-1] - last[0]))
    return np.array(rates)


def tuning():
    """Full tuning curves at one corner, for the plots; not a signoff bench."""
    corner = spice.corner_from_environment()
    bias = ring_bias(corner)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        rows = list(pool.map(lambda band: ring_band(corner, band, VCTRL_LEVELS, bias), BANDS))
    for band, rates in zip(BANDS, rows):
        say(f"ring band {band}: {' '.join(f'{rate / 1e6:7.1f}' for rate in rates)} MHz at vctrl 0.5 to 1.2 V")


# ring tuning over one band's control window
def ring_band(corner, band, levels=VCTRL_LEVELS, bias=None):
    """Ring rate of one band at the given control voltages, in one run."""
    bias = bias or ring_bias(corner)
    return ring_plateaus(corner, f"ring_tune_b{band}", [(band, level) for level in levels], bias)


def ring_table(corner, bands=BANDS, levels=WINDOW_LEVELS, bias=None, spread=(0.85, 1.1)):
    """Ring rate of every band at each control level, one run a level, bands stepped inside it."""
    bias = bias or ring_bias(corner)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        columns = list(pool.map(lambda level: ring_plateaus(
            corner, f"ring_tune_v{level:.2f}", [(band, level) for band in bands], bias, spread), levels))
    table = {band: np.array([column[index] for column in columns]) for index, band in enumerate(bands)}
    for band in bands:
        cells = " ".join(f"{rate / 1e6:7.1f}" for rate in table[band])
        say(f"ring band {band}: {cells} MHz at vctrl {', '.join(f'{level:.2f}' for level in levels)} V")
    return table



def band_overlaps(table):
    """Overlap of each adjacent pair as a share of frequency, percent."""
    return [100 * (table[band][-1] / table[band + 1][0] - 1) for band in range(7)]


def lock_point(rates, target):
    """Control voltage and 8-period gain where one band runs at the target."""
    if not (rates[0] < target < rates[-1]):
        raise BenchError(f"target {target / 1e6:.1f} MHz is outside the band's {rates[0] / 1e6:.1f}"
                         f" to {rates[-1] / 1e6:.1f} MHz")
    if np.any(np.diff(rates) <= 0):
        raise BenchError("ring frequency does not rise with vctrl")
    vctrl = float(np.interp(target, rates, VCTRL_LEVELS))
    periods = TARGET_RATIO / rates
    gain = float(-np.interp(vctrl, VCTRL_LEVELS[:-1], np.diff(periods) / np.diff(VCTRL_LEVELS)))
    return vctrl, gain


# window and flag edges at one band: a run without reference, a probe of the reference path, and
# a run with reference edges placed inside, before and after the window
# the sampler must read every pair of edges farther apart than its offset budget
SAMPLER_MARGIN = 8e-12

EDGE_SIGNALS = {
    "fb": ("v(fb)", True), "ref": ("v(ref_in)", True), "open": ("v(xring.win)", True),
    "close": ("v(xring.win)", False), "n1": ("v(xring.n1)", False), "own1": ("v(xring.own1)", False),
    "rs": ("v(xring.rs)", True), "late": ("v(late)", True), "ref_g": ("v(ref_g)", True),
    "fb_g": ("v(fb_g)", True), "inj": ("v(inj)", True), "own": ("v(own)", True),
    "samp_rise": ("v(samp)", True), "samp_fall": ("v(samp)", False),
    "early_rise": ("v(early)", True), "early_fall": ("v(early)", False),
    "late_first_rise": ("v(late_first)", True), "late_first_fall": ("v(late_first)", False),
    "opening": ("v(xring.n3x)", False), "refan": ("v(xring.refan)", False),
}
SEQUENCE_KINDS = ("inside", "inside", "inside", "early", "late")

# reference times after the opening, at the shaper's inputs, that bracket the early flag's set-up
SETUP_OFFSETS = (-30e-12, -15e-12, 0.0, 15e-12, 30e-12)


def edge_run(corner, band, vctrl, bias, name, points, stop, step):
    """One edge run with reference edges at the given (time, level) points."""
    folder = spice.prepare(run_folder(name), corner)
    if points:
        text = " ".join(f"{time:.5e} {level}" for time, level in points)
        (folder / "reference.spice").write_text(f"vreference source 0 pwl({text})\n")
    else:
        (folder / "reference.spice").write_text("vreference source 0 0\n")
    (folder / "bias.spice").write_text(bias(vctrl))
    spice.run(DECKS / "ring_edges.sp", folder,
              {"band": band, "vctrl": f"{vctrl:.4f}", "tstop": f"{stop:.4e}", "tstep": f"{step:.4e}"})
    return measure.read_wrdata(folder / "ring_edges.data")


def pulse(rise, width, vdd):
    """Points of one reference pulse with 100 ps edges."""
    return [(rise - 50e-12, 0), (rise + 50e-12, vdd), (rise + width, vdd), (rise + width + 100e-12, 0)]


def ring_edges(corner, band, rates, fref, bias, setup=True):
    vdd = corner["vdd"]
    target = TARGET_RATIO * fref
    levels = np.array(WINDOW_LEVELS)
    vctrl = float(np.clip(np.interp(np.log(target), np.log(rates), levels), levels[0], levels[-1]))
    rate = float(np.exp(np.interp(vctrl, levels, np.log(rates))))
    step = 1 / (1.12 * rate) / STEPS_PER_CYCLE
    frame = TARGET_RATIO / rate

    # run without reference: windows, the own edge, the timeout
    free = edge_run(corner, band, vctrl, bias, f"ring_free_b{band}", [], 3.6 * frame, step)
    edges = window_edges(free, vdd)
    period = edges["period"]

    # take the frame rate from the last two windows, after the bias has settled from its DC point
    if len(edges["windows"]) >= 3 and np.isfinite(edges["timeout"]):
        period = (edges["windows"][2]["fb"] - edges["windows"][1]["fb"] - edges["timeout"]) / TARGET_RATIO
    if step > period / STEPS_PER_CYCLE:
        raise BenchError(f"band {band} ran at {1 / period / 1e6:.0f} MHz, faster than the {1.12 * rate / 1e6:.0f} MHz"
                         f" that sized the time step")
    stage = period / 10
    if len(edges["windows"]) < 2:
        raise BenchError(f"only {len(edges['windows'])} windows in the run without reference at band {band}")
    first = edges["windows"][1]["fb"]

    # probe the reference path: a reference that reaches the shaper late in the second window
    probe = edge_run(corner, band, vctrl, bias, f"ring_probe_b{band}",
                     pulse(first, 4 * period, vdd), first + 4 * stage, step)
    rise_ref = measure.first_between(measure.crossings(probe["time"], probe["v(ref_in)"], vdd / 2), first - stage, first + stage)
    rise_rs = measure.first_between(measure.crossings(probe["time"], probe["v(xring.rs)"], vdd / 2), rise_ref, first + 4 * stage)
    if not np.isfinite(rise_rs):
        raise BenchError(f"the probe reference never reached the shaper at band {band}")
    delay = rise_rs - rise_ref

    # place the sequence: each inside edge brings rs to the fb rise it replaces
    timeout = edges["timeout"]
    lead_guess = 0.5 * stage
    points = []
    rise = first - delay
    for kind in SEQUENCE_KINDS:
        shift = {"inside": 0.0, "early": -3.5 * stage, "late": timeout + 1.5 * stage}[kind]
        points += pulse(rise + shift, 4 * period, vdd)
        follow = {"inside": 0.0, "early": -lead_guess, "late": timeout}[kind]
        rise += TARGET_RATIO * period + follow
    placed = edge_run(corner, band, vctrl, bias, f"ring_placed_b{band}", points,
                      first + (len(SEQUENCE_KINDS) - 0.4) * TARGET_RATIO * period, step)
    placed = window_edges(placed, vdd)
    if not setup:
        return vctrl, delay, edges, placed, None

    # early flag's set-up from references placed about the opening
    rows = placed["windows"][1:1 + len(SEQUENCE_KINDS)]
    inside = [row for row, kind in zip(rows, SEQUENCE_KINDS) if kind == "inside"]
    runs = [later["fb"] - row["fb"] - row["n1"] for row, later, kind in zip(rows, rows[1:], SEQUENCE_KINDS) if kind == "inside"]
    rise_refan = measure.first_between(measure.crossings(probe["time"], probe["v(xring.refan)"], vdd / 2, False),
                                       rise_ref, first + 4 * stage)
    early_row = rows[SEQUENCE_KINDS.index("early")]
    nearest = min(inside, key=lambda row: abs(row["rs"]))
    plan = {"first": first, "delay": delay, "refan": rise_refan - rise_ref, "lead": -early_row["spe"],
            "opening": float(np.median([row["opening"] for row in edges["windows"]])),
            "ref_branch": nearest["n1"] - nearest["rs"], "fb_branch": nearest["own1"]}
    if len(runs) < 2 or not np.all(np.isfinite(list(plan.values()) + runs)):
        raise BenchError(f"band {band}: an edge that places the set-up run is missing")

    # The ring is still settling from its DC point over the first frames, so the first pass takes
    # the run from an injection to the next fb from the placed run and the second pass from the first.
    first_pass = setup_run(corner, band, vctrl, bias, f"ring_setup_b{band}", plan, SETUP_OFFSETS,
                           [runs[0]] + [runs[-1]] * (len(SETUP_OFFSETS) - 1), period, step)
    trials = first_pass[1::2]
    centre, _ = measure.flag_boundary([row["refan"] - row["opening"] for row in trials], [row["early"] for row in trials])
    runs = [trial["fb"] - sync["fb"] - sync["n1"] for sync, trial in zip(first_pass[0::2], trials)]
    second_pass = setup_run(corner, band, vctrl, bias, f"ring_setup2_b{band}", plan,
                            [centre + offset / 2 for offset in SETUP_OFFSETS], runs, period, step)
    return vctrl, delay, edges, placed, first_pass[1::2] + second_pass[1::2]


def setup_run(corner, band, vctrl, bias, name, plan, offsets, runs, period, step):
    """Pairs of windows: one whose reference puts the ring in step, one with refan an offset after the opening."""
    vdd = corner["vdd"]
    points = []
    rise = plan["first"] - plan["delay"]
    for offset, run in zip(offsets, runs):
        points += pulse(rise, 4 * period, vdd)
        trial = rise + plan["delay"] + plan["ref_branch"] + run
        points += pulse(trial + plan["opening"] + offset - plan["refan"], 4 * period, vdd)
        rise = trial + plan["fb_branch"] - plan["lead"] + max(offset, 0.0) + run - plan["delay"]
    data = edge_run(corner, band, vctrl, bias, name, points,
                    plan["first"] + (2 * len(offsets) - 0.4) * TARGET_RATIO * period, step)
    windows = window_edges(data, vdd)["windows"][1:1 + 2 * len(offsets)]
    if len(windows) < 2 * len(offsets) or not all(np.isfinite(row["refan"]) for row in windows[1::2]):
        raise BenchError(f"band {band}: {name} holds {len(windows)} whole windows with a reference,"
                         f" {2 * len(offsets)} expected")
    return windows


def window_edges(data, vdd):
    """Edge times of every whole window relative to its fb rise, flags after it, and the free-running figures."""
    t = data["time"]
    half = vdd / 2
    edges = {name: measure.crossings(t, data[column], half, rising) for name, (column, rising) in EDGE_SIGNALS.items()}
    fb = edges["fb"]
    if fb.size < 12:
        raise BenchError("the ring ran fewer than 12 cycles in the edge run")
    # the bias settles from its DC point over the first frames, so take the period late in the run
    period = float(np.median(np.diff(fb[fb.size // 2:])))
    stage = period / 10
    windows = measure.whole_windows(t, data["v(xring.win)"], half)

    # own edge outside the windows
    match = measure.replica_error(fb, edges["n1"], edges["own1"], windows, 3 * stage)

    # edges of each window that holds an fb rise
    rows = []
    for opening, closing in windows:
        rise = measure.first_between(fb, opening, closing)
        if not np.isfinite(rise):
            continue
        row = {"open": opening - rise, "close": closing - rise, "fb": rise,
               "opening": measure.first_between(edges["opening"], rise - 5 * stage, rise) - rise,
               "refan": measure.first_between(edges["refan"], rise - 8 * stage, closing + 2 * stage) - rise}
        for name in ("ref", "rs", "n1", "own1", "late", "ref_g", "fb_g", "inj", "own", "samp_rise", "samp_fall"):
            low = opening - (8 * stage if name in ("ref", "rs", "samp_rise") else 0)
            row[name] = measure.first_between(edges[name], low, closing + 2 * stage) - rise
        after = min(closing + 3 * stage, t[-1])
        row["early"] = int(np.interp(after, t, data["v(early)"]) > half)
        row["late_first"] = int(np.interp(after, t, data["v(late_first)"]) > half)
        row["bb"] = int(np.interp(after, t, data["v(bb)"]) > half)
        row["spe"] = row["n1"] - row["own1"]

        # flag changes inside this window cycle, and the last one against the reference
        changes = {flag: np.concatenate([measure.edges_between(edges[f"{flag}_{way}"], opening, closing + 3 * stage)
                                         for way in ("rise", "fall")]) for flag in ("early", "late_first")}
        row["flag_changes"] = max(times.size for times in changes.values())
        changes = np.concatenate(list(changes.values()))
        row["flag_settled"] = float(changes.max()) - rise if changes.size else float("nan")
        rows.append(row)
    if not rows:
        raise BenchError("no whole window with an fb rise in the edge run")

    # flag changes outside the window cycles
    cycles = [(opening, closing + 3 * stage) for opening, closing in windows]
    flag_edges = np.concatenate([edges[f"{flag}_{way}"] for flag in ("early", "late_first") for way in ("rise", "fall")])
    start = windows[0][0]
    stray = [edge for edge in flag_edges if edge > start and not any(a <= edge < b for a, b in cycles)]

    # late passes in windows without reference
    lates = [row["spe"] for row in rows if not np.isfinite(row["ref"]) and row["late_first"]]
    timeout = float(np.median(lates)) if lates else float("nan")

    # count runts on stage 1 from the second window on, after the select counter has started
    after = t >= windows[1][0] if len(windows) > 1 else t >= t[-1]
    runts = measure.runts(t[after], data["v(xring.n1)"][after], vdd) if np.any(after) else 0
    return {"period": period, "stage": stage, "match": match, "windows": rows, "timeout": timeout, "runts": runts,
            "stray_flags": len(stray)}


def report_edges(band, vctrl, delay, free, placed, ladder):
    """Print every window and the figures of one band; return them."""
    stage = free["stage"]
    say(f"ring edges at band {band}, vctrl {vctrl:.3f} V, {1 / free['period'] / 1e6:.1f} MHz: stage delay"
        f" {stage * 1e12:.1f} ps, reference to rs"
        f" {delay * 1e12:.1f} ps; times in ps from the fb rise of each window")
    names = ("open", "close", "ref", "rs", "n1", "own1", "late", "ref_g", "fb_g")
    for title, record, kinds in (("reference held low", free, None), ("reference placed", placed, SEQUENCE_KINDS)):
        say(f"  {title}:")
        rows = record["windows"]
        for index, row in enumerate(rows):
            label = f"{kinds[index - 1]:6s}" if kinds and 1 <= index <= len(kinds) else "      "
            cells = " ".join(f"{name} {row[name] * 1e12:7.1f}" for name in names)
            say(f"    {label} {cells} early {row['early']} late_first {row['late_first']} bb {row['bb']}")
        say(f"    runts on stage 1: {record['runts']}")

    # pick each kind of window by its intended placement, and check that it landed so
    rows = placed["windows"][1:1 + len(SEQUENCE_KINDS)]
    if len(rows) < len(SEQUENCE_KINDS):
        raise BenchError(f"band {band}: {len(rows)} placed windows, {len(SEQUENCE_KINDS)} expected")
    inside = [row for row, kind in zip(rows, SEQUENCE_KINDS) if kind == "inside"]
    early = [row for row, kind in zip(rows, SEQUENCE_KINDS) if kind == "early"]
    late = [row for row, kind in zip(rows, SEQUENCE_KINDS) if kind == "late"]
    landed = (all(not row["early"] and not row["late_first"] for row in inside)
              and all(row["early"] and not row["late_first"] for row in early)
              and all(row["late_first"] and not row["early"] for row in late))
    paths = [measure.path_term(row["n1"], row["ref_g"], row["own1"], row["fb_g"]) for row in inside]
    lead = -early[0]["spe"] / stage
    timeout = free["timeout"] / stage

    # lead floor: ref branch less fb branch at lock, plus the early flag's set-up
    floor = float("nan")
    if ladder is not None:
        offsets = [row["refan"] - row["opening"] for row in ladder]
        say(f"  early flag with the reference after the opening by "
            + ", ".join(f"{offset * 1e12:+.1f} ps: {row['early']}"
                        for offset, row in sorted(zip(offsets, ladder), key=lambda pair: pair[0])))
        boundary, resolution = measure.flag_boundary(offsets, [row["early"] for row in ladder])
        setup = -boundary
        # The reference branch speeds up once fbd has cut its pull-up, so take the window whose
        # reference reached rs nearest the fb rise, as at lock.
        nearest = min(inside, key=lambda row: abs(row["rs"]))
        ref_branch = nearest["n1"] - nearest["rs"]
        floor = measure.lead_floor([ref_branch], [nearest["own1"]], setup)
    order = all(row["samp_rise"] < 0 and row["samp_fall"] > max(row["inj"], row["own"]) for row in rows)
    once = all(row["flag_changes"] <= 1 for record in (free, placed) for row in record["windows"])
    stray = free["stray_flags"] + placed["stray_flags"]
    settled = max(row["flag_settled"] - row["ref"] for row in rows if np.isfinite(row["flag_settled"]))
    # sampler against the edge order, from the second window on
    judged = [row for record in (free, placed) for row in record["windows"][1:] if abs(row["spe"]) > SAMPLER_MARGIN]
    wrong = sum(row["bb"] != int(row["spe"] < 0) for row in judged)

    say(f"  path term P {np.median(paths) * 1e12:+.1f} ps (inside windows {', '.join(f'{p * 1e12:+.1f}' for p in paths)});"
        f" replica match {free['match'] * 1e12:+.2f} ps")
    if ladder is not None:
        say(f"  window lead {lead:.2f} stage delays ({lead * stage * 1e12:.1f} ps), at least {floor * 1e12:.1f} ps"
            f" ({floor / stage:.2f} stage delays): ref branch {ref_branch * 1e12:.1f} ps with rs"
            f" {nearest['rs'] * 1e12:+.1f} ps from fb, fb branch {nearest['own1'] * 1e12:.1f} ps,"
            f" early flag set-up {setup * 1e12:+.1f} ps (found within {resolution * 1e12:.1f} ps)")
    else:
        say(f"  window lead {lead:.2f} stage delays ({lead * stage * 1e12:.1f} ps)")
    say(f"  timeout {free['timeout'] * 1e12:.1f} ps ({timeout:.2f} stage delays);"
        f" late frame with reference {late[0]['spe'] * 1e12:.1f} ps")
    say(f"  flags as placed: {landed}; samp spans fb, inj and own in every window: {order}")
    say(f"  flags change at most once a window cycle: {once}; changes outside window cycles: {stray};"
        f" last change {settled * 1e9:.2f} ns after the reference")
    say(f"  sampler reads the edge order in {len(judged) - wrong} of {len(judged)} windows"
        f" with n1 and own1 more than {SAMPLER_MARGIN * 1e12:.0f} ps apart")
    if not landed:
        raise BenchError(f"band {band}: a placed reference did not give its window kind")
    if wrong:
        raise BenchError(f"band {band}: the sampler misread the edge order in {wrong} windows")
    # detector's charge time in early and late frames, for the model
    late_rows = [row for record in (free, placed) for row in record["windows"][1:] if row["late_first"]]
    early_pump = float(np.median([row["fb_g"] - row["ref_g"] for row in early])) / stage
    late_pump = float(np.median([row["ref_g"] - row["fb_g"] for row in late_rows])) / stage if late_rows else float("nan")
    say(f"  detector charge time: early frames {early_pump:+.2f}, late frames {-late_pump:+.2f} stage delays")
    return {"path_ps": np.median(paths) * 1e12, "match_ps": free["match"] * 1e12, "lead": lead, "timeout": timeout,
            "lead_ps": lead * stage * 1e12, "timeout_ps": free["timeout"] * 1e12, "lead_floor_ps": floor * 1e12,
            "runts": free["runts"] + placed["runts"], "early_pump": early_pump, "late_pump": late_pump}


# bang-bang sampler: offset sweep and frame train with the corner's reference
def sampler(corner):
    fref = REFERENCE[corner["name"]]
    folder = spice.prepare(run_folder("bbpd"), corner)
    say(f"sampler at {corner['name']}, {fref / 1e6:.0f} MHz reference")
    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(DECKS / "bbpd.sp", folder, {"fref": fref})
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    data = measure.read_wrdata(folder / "bbpd.data")
    figures = sampler_measure.summary(data, corner["vdd"], 1 / (TARGET_RATIO * fref))
    power = measure.average_power(data["time"], data["i(vsupply)"], corner["vdd"], data["time"][0], data["time"][-1])
    say(f"  {figures['frames']} frames in {time.time() - started:.0f} s wall, {cpu:.0f} s CPU")
    say(f"  flip at {figures['flip_rising'] * 1e12:+.3f} ps sweeping up and {figures['flip_falling'] * 1e12:+.3f} ps"
        f" sweeping down, mixed band {figures['mixed_band'] * 1e12:.3f} ps")
    say(f"  inputs {figures['inj_capacitance'] * 1e15:.3f} fF (inj) and {figures['own_capacitance'] * 1e15:.3f} fF (own),"
        f" 10 to 90% rise {figures['inj_rise'] * 1e12:.1f} and {figures['own_rise'] * 1e12:.1f} ps")
    say(f"  window opens {figures['lead']:.2f} stage delays before the first edge and closes {figures['lag']:.2f} after it")
    say(f"  supply power {power * 1e6:.1f} uW")
    say(f"  wrong decisions at +/-0.1 ps: {figures['tail_wrong']} of {figures['tail_frames']};"
        f" most bb changes in one window cycle: {figures['window_changes']}")
    say(f"bbpd_offset_ps = {figures['offset'] * 1e12:.3f}")
    say(f"bbpd_settle_ps = {figures['settle'] * 1e12:.1f}")
    say(f"bbpd_unresolved = {figures['unresolved']}")
    say(f"bbpd_outside_changes = {figures['outside_changes']}")
    return figures


# pump start-up and the detector's zero-charge delay over trim codes
START_CODES = {"from": 16, "to": 15}
START_TIMES = {"enable": 20e-9, "code": 200e-9, "stop": 280e-9, "final": 40e-9}
VCTRL_HOLD = 0.85
PUMP_TOLERANCE = 0.01
TRIM_TOLERANCE = 0.5e-12
TRIM_CODES = (0, 8, 16, 24, 31)
TRIM_LSB_GUESS = 4.7e-12 * 75e6
ZERO_BRACKET = 12e-12
ZERO_SETTLE_CYCLES = 1
ZERO_LEAD = 1e-9
ZERO_STEP = 10e-12


def settled_final(t, current, end, window):
    """Mean over the last half window before end, and how far it moved from the half before."""
    late = pump.window_mean(t, current, end - window / 2, end)
    early = pump.window_mean(t, current, end - window, end - window / 2)
    return late, abs(late - early)


def pump_start(corner):
    """Settling of the pump's currents from bias_en, every node starting at 0 V."""
    folder = spice.prepare(run_folder("pump_start"), corner)
    params = {"band": 0, "vc": VCTRL_HOLD, "ten": START_TIMES["enable"], "tcode": START_TIMES["code"],
              "tstop": START_TIMES["stop"], "code_from": START_CODES["from"], "code_to": START_CODES["to"]}
    started = time.time()
    spice.run(DECKS / "pump_start.sp", folder, params)
    data = measure.read_wrdata(folder / "pump_start.data")
    t = data["time"]
    enable = measure.crossings(t, data["v(bias_en)"], corner["vdd"] / 2)
    enable = enable[enable > START_TIMES["enable"] / 2]
    if enable.size == 0:
        raise BenchError("bias_en never rose in the start-up run")
    enable = enable[0]

    # settle against the value each case holds at the end of its window
    window = START_TIMES["final"]
    cases = {"up": ("v.xup_case.vsense#branch", t[-1]), "down": ("v.xdn_case.vsense#branch", t[-1]),
             "code 0": ("v.xcode0.vsense#branch", t[-1]), "code 31": ("v.xcode31.vsense#branch", t[-1]),
             f"code {START_CODES['from']}": ("v.xstep.vsense#branch", START_TIMES["code"])}
    finals = {}
    for name, (column, end) in cases.items():
        finals[name] = settled_final(t, data[column], end, window)
    icp = (abs(finals["up"][0]) + abs(finals["down"][0])) / 2
    fref = REFERENCE[corner["name"]]
    trim_tolerance = TRIM_TOLERANCE * icp * fref
    times = {}
    for name, (column, end) in cases.items():
        final, drift = finals[name]
        tolerance = PUMP_TOLERANCE * abs(final) if name in ("up", "down") else trim_tolerance
        if drift > tolerance / 4:
            raise BenchError(f"the {name} current still moves {drift * 1e9:.3f} nA at the end of its window")
        moving = t <= end
        times[name] = pump.settling_time(t[moving], data[column][moving], enable, final, tolerance)
        say(f"pump start, {name}: {final * 1e9:9.2f} nA, settled within {tolerance * 1e9:.2f} nA"
            f" {times[name] * 1e9:.1f} ns after bias_en")

    # one code step, from the settled code to the next one
    column = "v.xstep.vsense#branch"
    final, drift = settled_final(t, data[column], t[-1], window)
    if drift > trim_tolerance / 4:
        raise BenchError("the stepped trim current still moves at the end of the run")
    step = pump.settling_time(t, data[column], START_TIMES["code"], final, trim_tolerance)
    say(f"pump start, code {START_CODES['from']} to {START_CODES['to']}: {final * 1e9:.2f} nA,"
        f" settled {step * 1e9:.1f} ns after the change; run took {time.time() - started:.0f} s wall"
        f" and {t.size} time steps")
    return {
        "pump_settle_ns": max(times["up"], times["down"]) * 1e9,
        "trim_settle_ns": max(times[name] for name in times if name.startswith("code")) * 1e9,
        "trim_step_settle_ns": step * 1e9,
        "icp_ua": icp * 1e6,
    }


RESUME_TIMES = {"off": 200e-9, "on": 300e-9, "stop": 340e-9, "before": 20e-9}


def pump_resume(corner):
    """Return of the pump's currents after a hold, against their values before it."""
    folder = spice.prepare(run_folder("pump_resume"), corner)
    params = {"band": 0, "vc": VCTRL_HOLD, "ten": START_TIMES["enable"], "tcode": 2 * RESUME_TIMES["stop"],
              "tstop": RESUME_TIMES["stop"], "code_from": START_CODES["from"], "code_to": START_CODES["from"],
              "toff": RESUME_TIMES["off"], "ton": RESUME_TIMES["on"]}
    started = time.time()
    spice.run(DECKS / "pump_start.sp", folder, params)
    data = measure.read_wrdata(folder / "pump_start.data")
    t = data["time"]
    if t[-1] < RESUME_TIMES["stop"] * 0.99:
        raise BenchError("the pump resume run ended early")

    # compare each current after the hold with its mean before it
    cases = {"up": "v.xup_case.vsense#branch", "down": "v.xdn_case.vsense#branch",
             "code 0": "v.xcode0.vsense#branch", "code 31": "v.xcode31.vsense#branch"}
    before = {name: pump.window_mean(t, data[column], RESUME_TIMES["off"] - RESUME_TIMES["before"],
                                     RESUME_TIMES["off"]) for name, column in cases.items()}
    icp = (abs(before["up"]) + abs(before["down"])) / 2
    trim_tolerance = TRIM_TOLERANCE * icp * REFERENCE[corner["name"]]
    times = {}
    for name, column in cases.items():
        tolerance = PUMP_TOLERANCE * abs(before[name]) if name in ("up", "down") else trim_tolerance
        held = pump.window_mean(t, data[column], RESUME_TIMES["on"] - RESUME_TIMES["before"], RESUME_TIMES["on"])
        times[name] = pump.settling_time(t, data[column], RESUME_TIMES["on"], before[name], tolerance)
        say(f"pump resume, {name}: {before[name] * 1e9:9.2f} nA before the hold, {held * 1e9:9.2f} nA held,"
            f" back within {tolerance * 1e9:.2f} nA {times[name] * 1e9:.2f} ns after pump_on rose")
    say(f"pump resume run took {time.time() - started:.0f} s wall and {t.size} time steps")
    return {"pump_resume_ns": max(times["up"], times["down"]) * 1e9,
            "trim_resume_ns": max(times["code 0"], times["code 31"]) * 1e9}


HOLD_TIMES = {"pulse": 30e-9, "width": 10e-9, "stop": 70e-9}
HOLD_CURRENT = 10e-6


def pump_hold(corner):
    """C_int and the leakage out of vctrl with the pump held, from a known test charge."""
    folder = spice.prepare(run_folder("pump_hold"), corner)
    spice.run(DECKS / "pump_hold.sp", folder, {"vc": VCTRL_HOLD, "itest": HOLD_CURRENT, "tpulse": HOLD_TIMES["pulse"],
                                               "wpulse": HOLD_TIMES["width"], "tstop": HOLD_TIMES["stop"]})
    data = measure.read_wrdata(folder / "pump_hold.data")
    c_int, leak = loop_model.hold_figures(data["time"], data["v(vctrl)"], HOLD_TIMES["pulse"], HOLD_TIMES["width"],
                                          HOLD_CURRENT)
    say(f"pump held at {VCTRL_HOLD} V: C_int {c_int * 1e12:.3f} pF, leakage {leak * 1e12:+.1f} pA out of vctrl")
    return c_int, leak


def model_figures(corner, params):
    """Cold start and bandwidth of the model at this corner's parameters."""
    path = loop_model.write_params(params, run_folder("model") / "model_params.txt",
                                   [f"model parameters fitted by the blocks bench at {corner['name']}"])
    say(f"model parameters in {path}")
    for band in (0, 7):
        gains = [loop_model.beta(params, band, fref) for fref in (75e6, 85e6, 95e6)]
        cells = ", ".join("none" if gain is None else f"{gain:.3f}" for gain in gains)
        say(f"model beta at band {band}, 75, 85 and 95 MHz: {cells}")
    width, band, fref, gain = loop_model.loop_bandwidth(params)
    say(f"widest loop bandwidth at band {band}, {fref / 1e6:.1f} MHz: beta {gain:.3f} (model)")
    started = time.time()
    slowest = loop_model.lock_time(path, say=say)
    say(f"model cold starts took {time.time() - started:.1f} s wall")
    say(f"loop_bw_mhz = {width / 1e6:.3f}")
    if slowest is None:
        say("lock_time_us is not given: a model cold start never locked")
    else:
        say(f"lock_time_us = {slowest * 1e6:.3f}")


def code_stimulus(codes, guesses, fref, vdd):
    """PWL sources for the reference, feedback and trim levels, one settling and two measured cycles a code."""
    period = 1 / fref
    cycles = ZERO_SETTLE_CYCLES + 2
    first = ZERO_LEAD + period / 2
    reference, feedback = [(0, vdd)], [(0, vdd)]
    for index in range(len(codes) * cycles):
        slot = index % cycles
        guess = guesses[index // cycles]
        delay = guess + (ZERO_BRACKET if slot % 2 else -ZERO_BRACKET)
        edge = first + index * period

        # ref_g rises at the edge and fb_g a delay earlier, both through kit inverters
        for points, at in ((reference, edge), (feedback, edge - delay)):
            points += [(at, vdd), (at + 100e-12, 0), (at + 600e-12, 0), (at + 700e-12, vdd)]
    levels = {bit: [(0, vdd * (codes[0] >> bit & 1))] for bit in range(5)}
    for index, code in enumerate(codes[1:], 1):
        change = first + (index * cycles - 0.5) * period
        for bit, points in levels.items():
            points += [(change, points[-1][1]), (change + 100e-12, vdd * (code >> bit & 1))]

    def pwl(name, node, points):
        values = " ".join(f"{at:.6e} {level:.4g}" for at, level in points)
        return f"v{name} {node} 0 pwl({values})\n"

    text = pwl("ref_drive", "ref_n", reference) + pwl("fb_drive", "fb_n", feedback)
    for bit, points in levels.items():
        text += pwl(f"trim{bit}_level", f"trim{bit}_level", points)
    stop = first + (len(codes) * cycles + 0.5) * period
    return text, stop


def zero_charge_run(corner, band, fref, codes, guesses, vctrl):
    """Zero-charge delay for each code from one run of the detector and pump."""
    folder = spice.prepare(run_folder(f"zero_charge_b{band}_{fref / 1e6:.0f}"), corner)
    text, stop = code_stimulus(codes, guesses, fref, corner["vdd"])
    (folder / "stimulus.spice").write_text(text)
    spice.run(DECKS / "pfd_pump.sp", folder, {"fref": fref, "band": band, "vc": f"{vctrl:.4f}", "stop": stop,
                                              "tstep": ZERO_STEP})
    data = measure.read_wrdata(folder / "pfd_pump.data")
    t = data["time"]
    half = corner["vdd"] / 2
    ref_edges = measure.crossings(t, data["v(ref_g)"], half)
    fb_edges = measure.crossings(t, data["v(fb_g)"], half)
    cycles = ZERO_SETTLE_CYCLES + 2
    if ref_edges.size != len(codes) * cycles:
        raise BenchError(f"ref_g rose {ref_edges.size} times where {len(codes) * cycles} cycles were driven")
    charges = pump.cycle_charges(t, data["i(vc_source)"], ref_edges, 1 / fref)
    delays = {}
    for index, code in enumerate(codes):
        measured = range(index * cycles + ZERO_SETTLE_CYCLES, (index + 1) * cycles)
        points = [ref_edges[k] - fb_edges[np.argmin(np.abs(fb_edges - ref_edges[k]))] for k in measured]
        delays[code] = (pump.zero_crossing(points, charges[list(measured)]), min(points), max(points),
                        pump.charge_gain(points, charges[list(measured)]))
    return delays


def zero_charge_delays(corner, band, fref, codes, vctrl=VCTRL_HOLD, gains=None):
    """D = t(ref_g) - t(fb_g) at zero net pump charge a cycle, in seconds, for each trim code.

    gains, if given, receives each code's charge per second of delay (the pump's Icp) in A.
    """
    codes = list(codes)
    guesses = [(16 - code) * TRIM_LSB_GUESS / fref for code in codes]
    found = zero_charge_run(corner, band, fref, codes, guesses, vctrl)

    # rerun codes whose zero lay outside the two driven delays, centred on the first answer
    outside = [code for code in codes if not (found[code][1] - ZERO_BRACKET / 2 <= found[code][0]
                                              <= found[code][2] + ZERO_BRACKET / 2)]
    if outside:
        say(f"zero charge at band {band}, {fref / 1e6:.0f} MHz: codes {outside} fell outside their bracket,"
            f" running them again")
        again = zero_charge_run(corner, band, fref, outside, [found[code][0] for code in outside], vctrl)
        found.update(again)
    if gains is not None:
        gains.update({code: found[code][3] for code in codes})
    return {code: found[code][0] for code in codes}


def trim_figures(corner, table, levels=WINDOW_LEVELS, record=None):
    """Zero-charge delays at band 0 and 75 MHz (the LSB) and band 7 and 95 MHz (the reach), vctrl at lock.

    record, if given, receives (reference, delays, Icp) for each band.
    """
    jobs = [(0, 75e6), (7, 95e6)]

    def run(job):
        band, fref = job
        window = np.array(levels)
        vctrl = float(np.clip(np.interp(np.log(TARGET_RATIO * fref), np.log(table[band]), window),
                              window[0], window[-1]))
        started = time.time()
        gains = {}
        delays = zero_charge_delays(corner, band, fref, TRIM_CODES, vctrl, gains)
        if record is not None:
            record[band] = (fref, delays, float(np.median(list(gains.values()))))
        return job, vctrl, delays, time.time() - started

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(run, jobs))
    for (band, fref), vctrl, delays, wall in results:
        cells = " ".join(f"{delays[code] * 1e12:+7.2f}" for code in TRIM_CODES)
        say(f"zero-charge delay at band {band}, {fref / 1e6:.0f} MHz, vctrl {vctrl:.3f} V, codes"
            f" {', '.join(map(str, TRIM_CODES))}: {cells} ps ({wall:.0f} s wall)")
    summary = pump.trim_summary([(fref, delays) for (band, fref), vctrl, delays, wall in results])
    return {"trim_lsb_ps": summary["lsb"] * 1e12, "trim_reach_ps": summary["reach"] * 1e12,
            "trim_d16_ps": summary["centre"] * 1e12}


# random-jitter budget at the typical lock point
# Kicks of +0.5 and -1 fC gave the same sensitivity as 1 fC within 1.5%, so 1 fC is linear.
KICK_CHARGE = 1e-15
KICK_WIDTH = 10e-12
KICK_EDGE = 2e-12
KICK_COUNT = 24
KICK_SETTLE_CYCLES = 1.2
ISF_STEPS_PER_CYCLE = 200
NOISE_POINTS = 48
AVERAGE_CYCLES = 3
NOISE_SPAN = (1e3, 1e9)
JITTER_BAND = (10e3, 37.5e6)
# Stages 1 to 4 are taken as stage 3. Stage 5 is two stages in parallel on twice the load, so
# its sensitivity halves and its noise doubles, which counts as half a stage.
STAGE_EQUIVALENTS = 4.5
# The shaper's pull-up starve device is 23 of the stage's in parallel.
SHAPER_DRIVE = 23
# Both pump sources are on for the detector's reset delay each frame, 150 to 250 ps by design.
DETECTOR_OVERLAP = 250e-12
C_INT = 2e-12
PUMP_CODE = 16
LOCK_SPAN = 0.08


def kick_source(kicks, charge):
    """PWL current into stage 3's output, one trapezoid centred on each kick time."""
    level = charge / (KICK_WIDTH + KICK_EDGE)
    points = [(0.0, 0.0)]
    for centre in kicks:
        start = centre - KICK_WIDTH / 2 - KICK_EDGE
        points += [(start, 0.0), (start + KICK_EDGE, level), (start + KICK_EDGE + KICK_WIDTH, level),
                   (start + 2 * KICK_EDGE + KICK_WIDTH, 0.0)]
    text = " ".join(f"{time:.6e} {value:.6e}" for time, value in points)
    return f"ikick vss xring.n3 pwl({text})\n"


def isf_run(corner, band, vctrl, bias, name, kicks, charge, stop, step):
    folder = spice.prepare(run_folder(name), corner)
    (folder / "bias.spice").write_text(bias(vctrl))
    (folder / "kicks.spice").write_text(kick_source(kicks, charge))
    spice.run(DECKS / "ring_isf.sp", folder,
              {"band": band, "vctrl": f"{vctrl:.4f}", "tstop": f"{stop:.4e}", "tstep": f"{step:.4e}"})
    return measure.read_wrdata(folder / "ring_isf.data")


def stage_points(bias_points, span):
    """Control block that runs .noise at every bias point of stage 3."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, (vp, vn, vin, vout) in enumerate(bias_points):
        lines += [f"alter vbiasp dc={vp:.6f}", f"alter vbiasn dc={vn:.6f}", f"alter vinput dc={vin:.6f}",
                  f"alter vhold dc={vout:.6f}", f"noise v(sense) vinput dec 10 {span[0]:g} {span[1]:g}",
                  "setplot previous", f"wrdata stage_{index:02d}.data onoise_spectrum"]
    return "\n".join(lines + [".endc"]) + "\n"


def stage_noise(corner, bias_points):
    """One-sided current noise density at stage 3's held output, at each bias point."""
    folder = spice.prepare(run_folder("stage_noise"), corner)
    (folder / "points.spice").write_text(stage_points(bias_points, NOISE_SPAN))
    spice.run(DECKS / "stage_noise.sp", folder, {})
    spectra = [jitter.read_spectrum(folder / f"stage_{index:02d}.data") for index in range(len(bias_points))]
    frequency = spectra[0][0]
    if any(not np.array_equal(grid, frequency) for grid, _ in spectra):
        raise BenchError("the stage noise spectra differ in frequency grid")
    return frequency, np.array([density for _, density in spectra])


def bias_noise(corner, vctrl, frequency):
    """Starve bias noise referred to vctrl, with the V-to-I's correlation between vp and vn kept."""
    folder = spice.prepare(run_folder("vtoi_noise"), corner)
    text = spice.run(DECKS / "vtoi_noise.sp", folder,
                     {"vctrl": f"{vctrl:.4f}", "fstart": NOISE_SPAN[0], "fstop": NOISE_SPAN[1]})
    value = {name: spice.printed(text, name) for name in ("gm_p", "id_p", "gm_n", "id_n", "slope_p", "slope_n")}
    spectra = {}
    for name in ("p", "n", "pn"):
        grid, density = jitter.read_spectrum(folder / f"vtoi_{name}.data")
        spectra[name] = jitter.log_interp(frequency, grid, density)

    # The stages' pull-up current follows vp and their pull-down vn, each through a mirror of
    # the V-to-I's own device, so each side's fractional current change is gm/id there.
    weight_p = value["gm_p"] / abs(value["id_p"])
    weight_n = value["gm_n"] / abs(value["id_n"])
    cross = (spectra["p"] + spectra["n"] - spectra["pn"]) / 2
    current = (weight_p ** 2 * spectra["p"] + weight_n ** 2 * spectra["n"] - 2 * weight_p * weight_n * cross) / 4
    gain = (-weight_p * value["slope_p"] + weight_n * value["slope_n"]) / 2
    if gain <= 0:
        raise BenchError(f"the starve currents fall with vctrl (gain {gain:.3g} /V)")
    return np.maximum(current, 0) / gain ** 2


def pump_noise(corner, band, vctrl, frequency):
    """Pump current and its output noise with both sources on and both off, at the lock voltage."""
    folder = spice.prepare(run_folder("pump_noise"), corner)
    text = spice.run(DECKS / "pump_noise.sp", folder, {"band": band, "vc": f"{vctrl:.4f}", "code": PUMP_CODE,
                                                       "fstart": NOISE_SPAN[0], "fstop": NOISE_SPAN[1]})
    up, down = spice.printed(text, "current_up"), spice.printed(text, "current_down")
    if not (up > 0 > down):
        raise BenchError(f"pump currents up {up * 1e6:.2f} uA and down {down * 1e6:.2f} uA have the wrong sign")
    spectra = {}
    for name in ("on", "off"):
        grid, density = jitter.read_spectrum(folder / f"pump_{name}.data")
        spectra[name] = (jitter.log_interp(frequency, grid, density), density[-1])
    return (up - down) / 2, spectra


def local_lock_point(corner, band, rates, target, bias, levels=WINDOW_LEVELS):
    """Control voltage and 8-period gain at the target, from two plateaus astride the table's guess."""
    levels = np.array(levels)
    guess = float(np.interp(np.log(target), np.log(rates), levels))
    low = float(np.clip(guess - LOCK_SPAN / 2, levels[0], levels[-1] - LOCK_SPAN))
    pair = (low, low + LOCK_SPAN)
    periods = TARGET_RATIO / ring_plateaus(corner, f"ring_lock_b{band}", [(band, level) for level in pair], bias)
    gain = float(-(periods[1] - periods[0]) / LOCK_SPAN)
    if gain <= 0:
        raise BenchError(f"band {band}: the ring does not speed up from {pair[0]:.3f} to {pair[1]:.3f} V")
    vctrl = pair[0] + float(periods[0] - TARGET_RATIO / target) / gain
    if not pair[0] - LOCK_SPAN <= vctrl <= pair[1] + LOCK_SPAN:
        raise BenchError(f"band {band}: the target lies at {vctrl:.3f} V, far outside {pair[0]:.3f} to {pair[1]:.3f} V")
    return vctrl, gain


def jitter_budget(corner, table, bias, levels=WINDOW_LEVELS):
    """Random-jitter estimate from kit device noise, the ring's impulse sensitivity and the loop."""
    fref = REFERENCE[corner["name"]]
    target = TARGET_RATIO * fref
    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    say(f"random-jitter budget at {corner['name']}, {fref / 1e6:.0f} MHz reference (estimate)")

    # find the lock point of the band that the search keeps
    band = search_band({band: rates[0] for band, rates in table.items()}, target)
    vctrl, gain = local_lock_point(corner, band, table[band], target, bias, levels)
    say(f"  band {band}, lock near vctrl {vctrl:.3f} V, gain {gain * 1e9:.2f} ns/V over 8 periods")

    # run the ring kicked and free, injection off
    period = 1 / target
    kicks = jitter.kick_times(BIAS_SETTLE, period, KICK_COUNT)
    stop = kicks[-1] + 3 * period
    step = period / ISF_STEPS_PER_CYCLE
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = list(pool.map(lambda job: isf_run(corner, band, vctrl, bias, job[0], kicks, job[1], stop, step),
                             (("ring_isf_free", 0.0), ("ring_isf_kicked", KICK_CHARGE))))
    free, kicked = runs
    half = corner["vdd"] / 2
    free_edges = measure.crossings(free["time"], free["v(fb)"], half)
    kicked_edges = measure.crossings(kicked["time"], kicked["v(fb)"], half)
    phases, sensitivity, ring_period = jitter.kick_sensitivity(
        kicks, KICK_CHARGE, free_edges, kicked_edges, KICK_SETTLE_CYCLES * period)
    if abs(ring_period / period - 1) > 0.1:
        raise BenchError(f"the free ring ran at {1 / ring_period / 1e6:.1f} MHz, not near {target / 1e6:.1f} MHz")
    order = np.argsort(phases)
    say(f"  ring at {1 / ring_period / 1e6:.1f} MHz; edge delay per kick charge at stage 3 (ps/fC) by phase in"
        f" the cycle after the fb rise:")
    say("    " + " ".join(f"{phases[k]:.2f}:{sensitivity[k] * 1e-3:+.2f}" for k in order))

    # take bias points along the cycle, then stage 3's noise at each
    grid = (np.arange(NOISE_POINTS) + 0.5) / NOISE_POINTS
    tail = free_edges[free_edges > BIAS_SETTLE]
    waves = {name: jitter.cycle_average(free["time"], free[f"v(xring.{name})"], tail, grid, AVERAGE_CYCLES)
             for name in ("vp", "vn", "n2", "n3")}
    points = list(zip(waves["vp"], waves["vn"], waves["n2"], waves["n3"]))
    frequency = np.logspace(np.log10(JITTER_BAND[0]), np.log10(JITTER_BAND[1]), 400)
    noise_grid, noise = stage_noise(corner, points)
    white = noise[:, -1]
    flicker = np.array([np.maximum(jitter.log_interp(frequency, noise_grid, row) - level, 0)
                        for row, level in zip(noise, white)]).T
    on_grid = jitter.periodic_resample(phases, sensitivity, grid)
    rising = jitter.rising_segment(waves["n3"])
    stage = jitter.stage_sources(on_grid, white, flicker, rising, ring_period)
    at = {name: np.interp(1e5, frequency, stage[name]) for name in ("flicker", "flicker_rise", "flicker_fall")}
    say(f"  stage 3 per cycle: white {math.sqrt(stage['white']) * 1e15:.1f} fs rms; flicker rate density at"
        f" 100 kHz {at['flicker']:.3g} /Hz (rising {at['flicker_rise']:.3g}, falling {at['flicker_fall']:.3g})")

    # refer the bias to vctrl, then measure the pump and the loop gain
    bias_density = bias_noise(corner, vctrl, frequency)
    icp, pump = pump_noise(corner, band, vctrl, frequency)
    beta = gain * icp / C_INT
    duty = DETECTOR_OVERLAP * fref
    pump_density = duty ** 2 * pump["on"][0] + (duty - duty ** 2) * pump["on"][1] + pump["off"][0]
    if not 0 < beta < 1:
        raise BenchError(f"beta {beta:.3f} leaves the loop unstable")
    bandwidth = -math.log(1 - beta) * fref / 2 / math.pi
    say(f"  Icp {icp * 1e6:.2f} uA at band {band}, beta {beta:.3f}, bandwidth {bandwidth / 1e6:.2f} MHz;"
        f" pump with both sources on {math.sqrt(pump['on'][1]) * 1e12:.2f} pA/rtHz white")
    for offset in (1e5, 1e6, 1e7):
        say(f"  bias and V-to-I noise referred to vctrl at {offset / 1e6:g} MHz:"
            f" {math.sqrt(np.interp(offset, frequency, bias_density)) * 1e9:.1f} nV/rtHz")

    # form the two-sided frame-rate inputs and the output of each source
    # The reference path is stage 1's injected fall, taken as stage 3's fall, and the shaper's
    # rise. The unstarved buffers ahead of the shaper are left out.
    reference_white = stage["white_fall"] + stage["white_rise"] / SHAPER_DRIVE
    reference_flicker = ring_period ** 2 * (stage["flicker_fall"] + stage["flicker_rise"] / SHAPER_DRIVE)
    inputs = {
        "ring white": ("cycles", STAGE_EQUIVALENTS * stage["white"] / fref),
        "ring flicker": ("period", STAGE_EQUIVALENTS * stage["flicker"] / (2 * fref ** 2)),
        "bias and V-to-I": ("period", gain ** 2 * bias_density / 2),
        "pump": ("pump", (gain / C_INT) ** 2 * pump_density / (2 * fref ** 2)),
        "reference path": ("reference", reference_white / fref + reference_flicker / 2),
    }
    density = jitter.output_density(frequency, fref, beta, inputs)
    parts = {name: jitter.band_rms(frequency, value, *JITTER_BAND) for name, value in density.items()}
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    density["total"] = sum(density.values())

    # write the results for the phase noise plot
    folder = run_folder("jitter")
    folder.mkdir(parents=True, exist_ok=True)
    names = list(density)
    columns = np.column_stack([frequency] + [jitter.phase_noise_dbc(density[name], target) for name in names])
    header = "frequency " + " ".join(name.replace(" ", "_") for name in names)
    np.savetxt(folder / "phase_noise.data", columns, header=header, comments="", fmt="%.6e")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    say(f"  random jitter from {JITTER_BAND[0] / 1e3:.0f} kHz to {JITTER_BAND[1] / 1e6:.1f} MHz by source"
        f" (estimate from kit device noise and the schematic's impulse sensitivity):")
    for name, value in parts.items():
        say(f"    {name:15s} {value * 1e12:6.3f} ps rms")
    say(f"    {'total':15s} {total * 1e12:6.3f} ps rms")
    say("  stages 1 to 5 count as 4.5 times stage 3; the reference path is stage 1's injected fall and the"
        " shaper's rise, without the buffers ahead of the shaper")
    say(f"  jitter budget took {time.time() - started:.0f} s wall, {cpu:.0f} s of ngspice CPU")
    return total


def jitter_alone():
    """The jitter budget with the ring table it needs; not a signoff bench."""
    corner = spice.corner_from_environment()
    bias = ring_bias(corner)
    table = ring_table(corner, bias=bias)
    say(f"random jitter estimate {jitter_budget(corner, table, bias) * 1e12:.3f} ps rms")


def block_fit(corner, jitter=False):
    """Every block bench at the corner and the model fitted to them; the model's parameters and figures.

    The loop bench asks for the same runs as the blocks bench, so under one sign-off run they are
    made once and shared through the run cache.
    """
    fref = REFERENCE[corner["name"]]
    started = time.time()
    bias = ring_bias(corner)
    table = ring_table(corner, levels=MODEL_LEVELS, bias=bias)
    ends = {band: rates[[0, -1]] for band, rates in table.items()}
    overlaps = band_overlaps(table)
    for band, overlap in enumerate(overlaps):
        say(f"overlap of bands {band} and {band + 1}: {overlap:.1f} %")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda band: ring_edges(corner, band, ends[band], fref, bias), (0, 7)))
    figures = [report_edges(band, *result) for band, result in zip((0, 7), results)]
    say(f"stage 1 runts at bands 0 and 7: {sum(figure['runts'] for figure in figures)}")
    sampled = sampler(corner)
    say(f"ring part of the bench: {time.time() - started:.0f} s wall")
    printed = {"band_low_mhz": f"{table[0][0] / 1e6:.2f}", "band_high_mhz": f"{table[7][-1] / 1e6:.2f}",
               "band_overlap_pct": f"{min(overlaps):.2f}"}

    # pump start-up, hold and trim from block runs
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        start, hold = pool.submit(pump_start, corner), pool.submit(pump_hold, corner)
        resume = pool.submit(pump_resume, corner)
        start, hold = start.result(), hold.result()
        start.update(resume.result())
    zero = {}
    trim = trim_figures(corner, table, MODEL_LEVELS, zero)
    printed.update({name: f"{value:.2f}" for name, value in {**start, **trim}.items()})

    # estimate random jitter, a row at typical alone
    if jitter and corner["name"] == "typical":
        printed["rj_ps"] = f"{jitter_budget(corner, table, bias, MODEL_LEVELS) * 1e12:.3f}"

    # model fitted to this corner's block runs
    params = loop_model.fit(table, MODEL_LEVELS, dict(zip((0, 7), figures)), zero, hold, sampled["offset"],
                            max(start["pump_settle_ns"], start["trim_settle_ns"]) * 1e-9, corner["vdd"],
                            MODEL_LEVELS[0])
    delays = {band: result[1] for band, result in zip((0, 7), results)}
    return params, table, printed, delays


def blocks(jitter=True):
    """Every block bench at the corner and the model fitted to them; the model's parameters."""
    corner = spice.corner_from_environment()
    say(f"blocks bench at {corner['name']}")
    params, table, printed, _ = block_fit(corner, jitter)
    for name, value in printed.items():
        say(f"{name} = {value}")
    model_figures(corner, params)
    return params


# offset trim against the sampler under mismatch
# Frames cost about 11 s of ngspice each at 75 MHz with the step at a 200th of a ring cycle.
# A 50th left the pump charge off by up to 0.5 fC (10 ps) near zero delay.
OFFSET_REFERENCES = (75e6, 95e6)
OFFSET_LEAD = 3e-9
OFFSET_STEPS = 200
OFFSET_CURVE = (-125e-12, -55e-12, -15e-12, 10e-12, 45e-12, 120e-12)
OFFSET_CODES = (0, 1, 2, 4, 8)
OFFSET_MARGIN = 40e-12
OFFSET_ROUNDS = 4
STAGE5_DELAY = 120e-12
REFERENCE_LEAD = 260e-12
OFFSET_LEVELS = (0.5, 0.85)
# mismatch moved the ring's rate at v_low by -15 to +6 % in the first samples
OFFSET_SPREAD = (0.7, 1.25)


def offset_point(table, fref):
    """Band by the search rule and the control voltage at which it runs at 8 fref, log-linear in vctrl."""
    target = TARGET_RATIO * fref
    band = search_band({band: rates[0] for band, rates in table.items()}, target)
    rates = table[band]
    vctrl = float(np.interp(np.log(target), np.log(rates), OFFSET_LEVELS, left=np.nan, right=np.nan))
    if not np.isfinite(vctrl):
        slope = (OFFSET_LEVELS[1] - OFFSET_LEVELS[0]) / np.log(rates[1] / rates[0])
        vctrl = float(np.clip(OFFSET_LEVELS[0] + slope * np.log(target / rates[0]), *WINDOW_LEVELS))
    return band, vctrl


def offset_run(corner, fref, band, vctrl, name, frames):
    """Frames of the opened ring front end, detector, pump and sampler; frames hold (code, placement)."""
    folder = spice.prepare(run_folder(name), corner)
    frames = [frames[0]] + list(frames)
    text, starts, stop = offset_measure.schedule(frames, fref, corner["vdd"], OFFSET_LEAD, STAGE5_DELAY,
                                                 REFERENCE_LEAD)
    (folder / "stimulus.spice").write_text(text)
    step = 1 / (TARGET_RATIO * fref) / OFFSET_STEPS
    spice.run(DECKS / "offset.sp", folder, {"band": band, "vc": f"{vctrl:.4f}", "stop": f"{stop:.5e}",
                                            "tstep": f"{step:.4e}"})
    data = measure.read_wrdata(folder / "offset.data")

    # the first frame arms the reference path and is not used
    records = offset_measure.frame_records(data, corner["vdd"], fref, starts)[1:]
    for (code, placement), record in zip(frames[1:], records):
        record["code"] = code
        record["placement"] = placement
    return records


def offset_frequency(corner, fref, band, vctrl):
    """Zero-charge delay of every code, the trim search on the sampler and the error it leaves."""
    label = f"{fref / 1e6:.0f} MHz"
    started = time.time()
    say(f"{label}: band {band}, vctrl {vctrl:.3f} V")

    # charge against delay at code 16, then each bit code after a settling frame
    frames = [(offset_measure.MID_CODE, placement) for placement in OFFSET_CURVE]
    for code in OFFSET_CODES:
        frames += [(code, 0.0)] * 2
    records = offset_run(corner, fref, band, vctrl, f"offset_curve_{fref / 1e6:.0f}", frames)
    curve = records[:len(OFFSET_CURVE)]
    for record in curve:
        flags = [name for name in ("early", "late_first", "at_opening") if record[name]]
        say(f"{label}: code 16, delay {record['delay'] * 1e12:+7.2f} ps, charge {record['charge'] * 1e15:+.3f} fC,"
            f" error at n1 {record['error'] * 1e12:+7.2f} ps, bb {record['bb']} {' '.join(flags)}")
    delays, charges = offset_measure.charge_curve(curve)

    # error at n1 against delay, and where each delay is placed
    good = [record for record in records if offset_measure.usable(record)]
    slope, intercept = np.polyfit([record["delay"] for record in good], [record["error"] for record in good], 1)
    replica = [record["replica"] for record in good]
    say(f"{label}: error at n1 {slope:.3f} ps per ps of delay, {intercept * 1e12:+.2f} ps at zero delay;"
        f" replica against stage 1's own edge {min(replica) * 1e12:+.2f} to {max(replica) * 1e12:+.2f} ps")
    pairs = sorted((record["delay"], record["placement"]) for record in curve if offset_measure.usable(record))
    known = np.array(pairs)

    def placement(delay):
        if known[0, 0] <= delay <= known[-1, 0]:
            return float(np.interp(delay, known[:, 0], known[:, 1]))
        end = known[:2] if delay < known[0, 0] else known[-2:]
        return float(end[0, 1] + (delay - end[0, 0]) * (end[1, 1] - end[0, 1]) / (end[1, 0] - end[0, 0]))

    # zero-charge delay of every code by superposition of the bits
    measured = {}
    for index, code in enumerate(OFFSET_CODES):
        record = records[len(OFFSET_CURVE) + 2 * index + 1]
        if not offset_measure.usable(record):
            raise BenchError(f"{label}: the frame of code {code} did not inject from the reference")
        measured[code] = (record["delay"], record["charge"])
    shifts, misfit, weights = offset_measure.code_charges(delays, charges, measured)
    zeros = offset_measure.zero_delays(delays, charges, shifts)
    lsb = (shifts[0] - shifts[31]) / 31
    checks = [code for code in OFFSET_CODES if code & (code - 1)]
    say(f"{label}: bit charges " + ", ".join(f"{-weight / lsb:.3f}" for weight in weights) + " LSB"
        + ("; measured codes less the sum of their bits " + ", ".join(f"{code}: {misfit[code] / lsb:+.3f}" for code in checks)
           + " LSB" if checks else ""))
    say(f"{label}: zero-charge delay of codes 0 to 31: "
        + " ".join(f"{zeros[code] * 1e12:+.1f}" for code in offset_measure.CODES) + " ps")

    # sampler decisions of the loop settled at each trial code, predicted from the curve's
    # decisions and then simulated until the trials hold still
    ones = [record["delay"] for record in good if record["bb"] == 1]
    zeros_bb = [record["delay"] for record in good if record["bb"] == 0]
    flip = (max(ones) + min(zeros_bb)) / 2 if ones and zeros_bb else (delays[-1] if ones else delays[0])

    def settled(code):
        zero = zeros[code]
        if zero == -np.inf:
            return delays[0] - OFFSET_MARGIN
        if zero == np.inf:
            return delays[-1] + OFFSET_MARGIN
        return zero

    decisions, placed = {}, {}

    def predicted(code):
        if code in decisions:
            return decisions[code]
        return int(settled(code) < flip), int(zeros[code] == -np.inf), int(zeros[code] == np.inf)

    for round_index in range(OFFSET_ROUNDS):
        final, trials = offset_measure.search(predicted)
        wanted = [trial for trial, *_ in trials if trial not in decisions]
        if final not in decisions and final not in wanted:
            wanted.append(final)
        if not wanted:
            break
        frames = [(offset_measure.MID_CODE, placement(settled(code))) for code in wanted]
        for code, record in zip(wanted, offset_run(corner, fref, band, vctrl,
                                                   f"offset_search_{fref / 1e6:.0f}_{round_index}", frames)):
            decisions[code] = (record["bb"], record["early"], record["late_first"])
            placed[code] = record
    else:
        raise BenchError(f"{label}: the search's trials still moved after {OFFSET_ROUNDS} rounds")
    final, trials = offset_measure.search(lambda code: decisions[code])
    say(f"{label}: search trials " + ", ".join(f"{trial} (bb {bb}, early {early}, late_first {late_first})"
                                                for trial, bb, early, late_first in trials)
        + f"; final code {final}")

    # error at n1 with the loop settled at the final code
    record = placed[final]
    error = record["error"]
    if np.isfinite(zeros[final]):
        error += slope * (zeros[final] - record["delay"])
    say(f"{label}: code {final} placed at {record['delay'] * 1e12:+.2f} ps reads error {record['error'] * 1e12:+.2f} ps"
        f" and bb {record['bb']}; error at its zero-charge delay {error * 1e12:+.2f} ps;"
        f" sampler flip near {flip * 1e12:+.1f} ps of delay; {time.time() - started:.0f} s wall")
    return {"zeros": zeros, "error": error, "final": final}


def offset():
    corner = spice.corner_from_environment()
    say(f"offset bench at {corner['name']}, mismatch seed {os.environ.get('SIGNOFF_SEED', 'none')}")
    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    bias = ring_bias(corner)
    table = ring_table(corner, levels=OFFSET_LEVELS, bias=bias, spread=OFFSET_SPREAD)
    points = [offset_point(table, fref) for fref in OFFSET_REFERENCES]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda job: offset_frequency(corner, job[0], *job[1]),
                                zip(OFFSET_REFERENCES, points)))
    summary = dict(zip(OFFSET_REFERENCES, results))

    # trim figures: LSB, largest step and order at 75 MHz, reach at both
    for fref, result in summary.items():
        near = result["zeros"]
        codes = [code for code in offset_measure.CODES if np.isfinite(near[code])]
        beyond = [code for code in offset_measure.CODES if code not in codes]
        say(f"trim at {fref / 1e6:.0f} MHz: reach {(near[codes[0]] - near[16]) * 1e12:.1f} ps from code 16 to"
            f" code {codes[0]} and {(near[16] - near[codes[-1]]) * 1e12:.1f} ps to code {codes[-1]}, zero-charge"
            f" delay at code 16 {near[16] * 1e12:+.2f} ps"
            + (f"; codes {beyond} lie past the frames that injected" if beyond else ""))
        if fref == 75e6:
            steps = offset_measure.trim_steps(near, range(codes[0], codes[-1] + 1))
            largest = int(np.argmax(steps))
            smallest = int(np.argmin(steps))
            say(f"trim at 75 MHz: LSB {(near[codes[0]] - near[codes[-1]]) / (codes[-1] - codes[0]) * 1e12:.2f} ps,"
                f" largest step {steps[largest] * 1e12:.2f} ps from code {codes[0] + largest} to"
                f" {codes[0] + largest + 1}, smallest {steps[smallest] * 1e12:+.2f} ps from code"
                f" {codes[0] + smallest} to {codes[0] + smallest + 1}, monotonic {bool(np.all(steps > 0))}")
    errors = [result["error"] for result in summary.values()]
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    say(f"offset bench: {time.time() - started:.0f} s wall, {cpu:.0f} s ngspice CPU")
    say(f"spe_ps = {abs(offset_measure.worst(errors)) * 1e12:.3f}")


# loop bench in two runs: the settling run, then the loop on transistors started in lock
def ring_step(fref):
    """Largest time step: a fiftieth of a ring cycle."""
    return 1 / (TARGET_RATIO * fref) / 50


def search_band(lows, target):
    """Band that the three-bit search keeps: each trial bit stays while its band at v_low is slow enough."""
    band = 0
    for bit in (4, 2, 1):
        trial = band | bit
        kept = lows[trial] <= SEARCH_KEEP * target
        say(f"search trial band {trial}: {lows[trial] / 1e6:.1f} MHz at v_low, {'kept' if kept else 'dropped'}")
        if kept:
            band = trial
    return band


# start helpers that the holdover bench takes from here
PRESET_CODES = prelude.PRESET_CODES
preset_code = prelude.preset_code
first_own_edge = prelude.first_own_edge


def operating_start(corner, band, code, vpre):
    """Initial conditions: bias, ring control stage and pump from one operating point."""
    folder = spice.prepare(run_folder("holdover_bias"), corner)
    start, values = prelude.operating_start(folder, band, code, vpre, corner["vdd"])
    say(f"operating point: ibias node {values['xdut.ibias']:.3f} V, v_low {values['xdut.v_low']:.3f} V,"
        f" vp {values['xdut.xring.vp']:.3f} V, vn {values['xdut.xring.vn']:.3f} V; {len(values)} nodes preset")
    return start


def loop():
    # mdll.loop reads the block runs from this script, so it is imported here and not at the top
    from mdll import loop as runs

    corner = spice.corner_from_environment()
    fref = REFERENCE[corner["name"]]
    say(f"loop bench at {corner['name']}, reference {fref / 1e6:.0f} MHz, in two runs")
    started = time.time()

    # settling run: lock, band, trim code and vctrl
    settled = runs.settling_run(corner, fref)
    band, code, params = settled["band"], settled["code"], settled["params"]
    if not settled["locked"]:
        say("locked = 0")
        raise BenchError("the settling run did not lock and hold, so no transistor run follows")

    # window capture at the kept band, and the step that stays inside it
    window = runs.capture(corner, fref, band, params)
    step = window["step"]

    # start of the transistor runs: the settling run's vctrl, the first reference placed a little
    # early of the model's settled detector error, and the frames that the start takes to settle
    vstart = settled["vctrl"]
    rest = runs.model_step(params, band, {"vctrl": vstart, "trim": code}, fref, 0.0)
    target = float(np.mean([rest[frame] for frame in sorted(rest)[-4:]])) + runs.START_ERROR
    beta = loop_model.beta(params, band, fref)
    settle = runs.settle_frames(beta, runs.SETTLE_ERROR, runs.SETTLE_TOLERANCE)
    say(f"transistor runs start at the settling run's vctrl {vstart:.4f} V with the first reference placed for a"
        f" detector error {runs.START_ERROR * 1e12:.0f} ps over the model's settled {target * 1e12 - runs.START_ERROR * 1e12:+.1f}"
        f" ps; at the model's beta of {beta:.3f} an error of {runs.SETTLE_ERROR * 1e12:.0f} ps falls under"
        f" {runs.SETTLE_TOLERANCE * 1e12:.0f} ps in {settle} frames")
    start = runs.transistor_start(corner, fref, band, vstart, window, target)
    costs = [("loop_free", start["cost"])]

    # transistor run at the settled code, then the step later
    folder, marks, cost = runs.held_run(corner, fref, "loop_held", band, code, vstart, start, settle,
                                        runs.SETTLED_FRAMES, step)
    trimmed = runs.held_figures(folder, corner, fref, marks, "loop_held")
    costs.append(("loop_held", cost))

    # transistor run at code 16, then the step earlier
    folder, marks, cost = runs.held_run(corner, fref, "loop_held_16", band, 16, vstart, start, settle,
                                        runs.UNTRIMMED_FRAMES, -step)
    untrimmed = runs.held_figures(folder, corner, fref, marks, "loop_held_16")
    costs.append(("loop_held_16", cost))

    # model's answer to both steps
    steps = []
    for run, figures, shift in (("loop_held", trimmed, step), ("loop_held_16", untrimmed, -step)):
        measured, state = figures["response"]
        steps.append((measured, runs.model_step(params, band, state, fref, shift), shift))
        say(f"model against {run}: {runs.worst_step_error(steps[-1:]):.2f} % of the {shift * 1e12:+.1f} ps step")

    # lock: the settling run's lock bit, and the transistor run's count and sign
    say(f"loop_held: div32 rose {trimmed['count'][0]} times, {trimmed['count'][1]} expected; correction of the right"
        f" sign {trimmed['correction']['ok']} with the logic locked at code {code} throughout {trimmed['status']['ok']};"
        f" loop_held_16: correction of the right sign {untrimmed['correction']['ok']}; settling run locked"
        f" {settled['locked']} ({settled['source']})")
    held = trimmed["response"][1]["vctrl"]
    say(f"vctrl: {vstart:.4f} V from the settling run ({settled['source']}), {held:.4f} V in loop_held before its"
        f" step, {(held - vstart) * 1e3:+.2f} mV")
    for run, cost in costs:
        say(f"{run}: {cost['frames']:.1f} frames, {cost['steps']:.0f} time steps, {cost['cpu']:.0f} s CPU")
    say(f"transistor runs: {sum(cost['frames'] for _, cost in costs):.1f} frames,"
        f" {sum(cost['cpu'] for _, cost in costs):.0f} s CPU; bench {time.time() - started:.0f} s wall")

    # figures, with the logic core's share of power from OpenSTA
    core = logic_power.core_power(corner["name"], fref)
    say(f"power {(trimmed['power'] + core) * 1e3:.3f} mW from loop_held: macro and the logic's output cells"
        f" {trimmed['power'] * 1e3:.3f} mW from the supply currents, logic core {core * 1e3:.3f} mW as an OpenSTA"
        f" estimate with {logic_power.liberty(corner['name']).name} at ref_clk {fref / 1e6:.0f} MHz")
    figures, left_out = runs.loop_figures(settled["locked"], trimmed, untrimmed, steps, core)
    if left_out:
        say(f"{', '.join(left_out)} left out: a transistor run had not settled by its settled frames from the"
            f" settling run's vctrl, so those figures would hold the tail of its start")
    sources = {
        "locked": f"the settling run ({settled['source']}) and loop_held (schematic)",
        "spe_ps": f"loop_held at code {code} (schematic)", "spe_untrimmed_ps": "loop_held_16 at code 16 (schematic)",
        "count_error": "loop_held (schematic)", "spur_dbc": "loop_held (schematic)",
        "power_mw": "loop_held (schematic) with the logic core's OpenSTA estimate",
        "model_error_pct": "the model against loop_held and loop_held_16 (schematic)",
    }
    for name, value in figures.items():
        say(f"{name} from {sources[name]}: {value}")
    for name, value in figures.items():
        say(f"{name} = {value}")


def sequence():
    from mdll import sequence as whole

    whole.sequence()


def trim_search():
    from mdll import sequence as whole

    whole.trim_search()


# logic bench: the real logic closed around the model at the typical corner's parameters
LOGIC_PARAMETERS = spice.ROOT / "tests" / "cases" / "model_typical.txt"
ACQUISITION_RATES = (75e6, 80e6, 85e6, 90e6, 95e6)
ACQUISITION_SHIFTS = (0.0, 3.3, 6.7, 10.0)
# Cases that need lock before their event run at 75 MHz. The sweep's cold starts cover the
# whole reference range, so a rate that never locks fails there once.
LOCKED_REFERENCE = 75e6
LOGIC_CASES = (
    [(f"acquire_{rate / 1e6:.0f}_{shift:.1f}ns", "cold", rate, (f"+ring_shift={shift}",))
     for rate in ACQUISITION_RATES for shift in ACQUISITION_SHIFTS]
    + [(name, name, None, ()) for name in ("too_fast", "too_slow", "return_slower", "count_reads")]
    + [(name, name, LOCKED_REFERENCE, ()) for name in (
        "gap_in_trim", "never_returns", "residual_plus", "residual_minus", "return_phases",
        "monitor_up_2", "monitor_down_2", "monitor_up_half", "monitor_down_half")]
    + [(name, name, None, ()) for name in ("lor_high_75", "lor_low_75", "lor_high_95", "lor_low_95")]
)


def logic():
    say(f"logic bench with the model at {LOGIC_PARAMETERS.relative_to(spice.ROOT)}")
    if not LOGIC_PARAMETERS.exists():
        raise BenchError(f"{LOGIC_PARAMETERS} is missing")
    loop_model.read_params(LOGIC_PARAMETERS)

    def run(entry):
        label, case, fref, options = entry
        started = time.time()
        try:
            record = loop_model.run_case(LOGIC_PARAMETERS, case, fref, options)
        except loop_model.ModelError as error:
            return label, None, str(error), time.time() - started
        return label, record, "", time.time() - started

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(run, LOGIC_CASES))

    # count failed checks, and every case that did not finish as one more
    failures = 0
    crashed = []
    latencies = []
    missed = false = 0
    for label, record, error, wall in results:
        if record is None:
            say(f"case {label}: did not finish ({error})")
            failures += 1
            crashed.append(label)
            continue
        for name, ok, detail in record["checks"]:
            say(f"case {label}: {name} {'pass' if ok else 'FAIL'}, {detail}")
            failures += 0 if ok else 1
        for note in record["notes"]:
            say(f"case {label}: {note}")
        latencies += record["figures"].get("lor_periods", [])
        missed += int(sum(record["figures"].get("monitor_missed", [0])))
        false += int(sum(record["figures"].get("monitor_false", [0])))
        say(f"case {label}: {wall:.1f} s wall")

    # A monitor case that did not finish counts against its own figure.
    missed += sum(label.endswith("_2") for label in crashed if label.startswith("monitor"))
    false += sum(label.endswith("_half") for label in crashed if label.startswith("monitor"))
    say(f"failures = {failures}")
    say(f"monitor_missed = {missed}")
    say(f"monitor_false = {false}")
    lor_cases = [label for label, case, fref, options in LOGIC_CASES if case.startswith("lor_")]
    if any(label in crashed for label in lor_cases) or len(latencies) != len(lor_cases):
        say("lor_periods is not given: a loss-of-reference case did not return its latency")
    else:
        say(f"lor_periods = {max(latencies):.3f}")
    if crashed:
        raise BenchError(f"{len(crashed)} cases did not finish: {', '.join(crashed)}")


def main():
    parser = argparse.ArgumentParser(description="bromdll benches")
    parser.add_argument("bench", choices=["blocks", "loop", "sequence", "logic", "offset", "sampler", "trim_search", "tuning",
                                          "jitter", "pump_resume"])
    args = parser.parse_args()
    started = time.time()
    benches = {"blocks": blocks, "loop": loop, "sequence": sequence, "logic": logic, "offset": offset, "trim_search": trim_search,
               "tuning": tuning, "sampler": lambda: sampler(spice.corner_from_environment()), "jitter": jitter_alone,
               "pump_resume": lambda: pump_resume(spice.corner_from_environment())}
    try:
        benches[args.bench]()
    except (spice.SimulationError, measure.MeasurementError, loop_model.ModelError, BenchError) as error:
        say(f"bench {args.bench} failed: {error}")
        return 1
    say(f"bench {args.bench} took {time.time() - started:.0f} s, {cpu_seconds():.0f} s of CPU")
    return 0


if __name__ == "__main__":
    # python/mdll modules import this script by name for its block runs; give them this copy, so
    # that its error classes are the ones main() catches
    sys.modules.setdefault("mdll_bench", sys.modules[__name__])
    sys.exit(main())
