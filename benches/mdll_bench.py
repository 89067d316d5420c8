#!/usr/bin/env python3
"""bromdll block and loop benches"""

import argparse
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from mdll import logic_power, measure, pump, registers, spice  # noqa: E402
from mdll import sampler as sampler_measure  # noqa: E402

DECKS = spice.ROOT / "benches" / "decks"
VCTRL_LEVELS = [0.5 + 0.1 * k for k in range(8)]
PLATEAU = 30e-9
BANDS = range(8)
TARGET_RATIO = 8
SEARCH_KEEP = 30 / 32
REFERENCE = {"typical": 85e6, "slow": 95e6, "fast": 75e6}
WORKERS = int(os.environ.get("MDLL_WORKERS", "2"))


class BenchError(RuntimeError):
    pass


def say(text):
    print(text, flush=True)


def run_folder(name):
    base = os.environ.get("SIGNOFF_DIR")
    if base:
        return Path(base) / name
    corner = os.environ.get("SIGNOFF_CORNER") or os.environ.get("MDLL_CORNER", "typical")
    return spice.ROOT / "build" / "runs" / f"bench-{corner}" / name


# ring tuning over one band's control window
def ring_band(corner, band):
    folder = spice.prepare(run_folder(f"ring_tune_b{band}"), corner)
    spice.run(DECKS / "ring_tune.sp", folder, {"band": band, "plateau": PLATEAU})
    return plateau_rates(measure.read_wrdata(folder / "ring_tune.data"), corner["vdd"])


def plateau_rates(data, vdd):
    """Ring frequency on each vctrl plateau, over its second half."""
    rates = []
    for index in range(len(VCTRL_LEVELS)):
        start = index * PLATEAU + PLATEAU / 2
        stop = (index + 1) * PLATEAU
        rates.append(measure.frequency(data["time"], data["v(fb)"], vdd / 2, start, stop))
    return np.array(rates)


def ring_table(corner, bands=BANDS):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        rows = list(pool.map(lambda band: ring_band(corner, band), bands))
    table = dict(zip(bands, rows))
    for band in bands:
        cells = " ".join(f"{rate / 1e6:7.1f}" for rate in table[band])
        say(f"ring band {band}: {cells} MHz at vctrl 0.5 to 1.2 V")
    return table


def band_overlaps(table):
    """Overlap of each adjacent pair as a share of frequency, percent."""
    return [100 * (table[band][-1] / table[band + 1][0] - 1) for band in range(7)]


def search_band_runs(corner, target):
    """The band search on ring runs: the bands that the binary search would try, in its order."""
    band = 0
    measured = {}
    for bit in (4, 2, 1):
        trial = band | bit
        measured[trial] = ring_band(corner, trial)
        kept = measured[trial][0] <= SEARCH_KEEP * target
        say(f"search trial band {trial}: {measured[trial][0] / 1e6:.1f} MHz at v_low, {'kept' if kept else 'dropped'}")
        if kept:
            band = trial
    if band not in measured:
        measured[band] = ring_band(corner, band)
    return band, measured[band]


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


# window and flag edges at one band, from an injected run and a run without reference
def ring_edges(corner, band, rates, fref):
    target = TARGET_RATIO * fref
    vctrl = float(np.clip(np.interp(target, rates, VCTRL_LEVELS), VCTRL_LEVELS[0], VCTRL_LEVELS[-1]))
    records = {}
    for deck, periods in (("ring_edges.sp", 6), ("ring_noref.sp", 5)):
        folder = spice.prepare(run_folder(f"{deck[:-3]}_b{band}"), corner)
        spice.run(DECKS / deck, folder, {"band": band, "vctrl": f"{vctrl:.4f}", "fref": fref, "periods": periods})
        records[deck] = measure.read_wrdata(folder / "ring_edges.data")
    return vctrl, window_edges(records["ring_edges.sp"], corner["vdd"]), window_edges(records["ring_noref.sp"], corner["vdd"])


def window_edges(data, vdd):
    """Edges of each whole window relative to the fb rise inside it, and runts on stage 1."""
    t = data["time"]
    half = vdd / 2
    edges = {
        "open": measure.crossings(t, data["v(xring.win)"], half, True),
        "close": measure.crossings(t, data["v(xring.win)"], half, False),
        "fb": measure.crossings(t, data["v(fb)"], half, True),
        "n1": measure.crossings(t, data["v(xring.n1)"], half, False),
        "ref": measure.crossings(t, data["v(ref_in)"], half, True),
        "late": measure.crossings(t, data["v(late)"], half, True),
        "ref_g": measure.crossings(t, data["v(ref_g)"], half, True),
        "fb_g": measure.crossings(t, data["v(fb_g)"], half, True),
    }
    fb = edges["fb"]
    if fb.size < 12:
        raise BenchError("the ring ran fewer than 12 cycles in the edge run")
    stage = np.median(np.diff(fb)) / 10

    # own delay from fb to n1 outside the windows
    own = [edges["n1"][edges["n1"] > rise][0] - rise for rise in fb[2:-1]
           if not np.any(np.abs(edges["open"] - rise) < 4 * stage)]
    own = float(np.median(own))

    rows = []
    for opening in edges["open"][2:]:
        closing = edges["close"][edges["close"] > opening]
        rise = fb[fb > opening]
        if not closing.size or not rise.size or closing[0] > t[-1] - stage:
            continue
        rise = rise[0]
        row = {"open": opening - rise, "close": closing[0] - rise}
        for name in ("n1", "ref", "late", "ref_g", "fb_g"):
            near = edges[name][(edges[name] > opening - 4 * stage) & (edges[name] < closing[0])]
            row[name] = near[0] - rise if near.size else np.nan
        row["shift"] = row["n1"] - own
        rows.append(row)
    if not rows:
        raise BenchError("no whole window in the edge run")
    # count runts from the third window on, after the select counter has left its start-up states
    if edges["open"].size < 4:
        raise BenchError("fewer than four windows in the edge run")
    after = t >= edges["open"][2]
    runts = measure.runts(t[after], data["v(xring.n1)"][after], vdd)
    return {"stage": stage, "own": own, "rows": rows, "runts": runts}


def report_edges(band, vctrl, injected, free):
    say(f"ring edges at band {band}, vctrl {vctrl:.3f} V: stage delay {injected['stage'] * 1e12:.1f} ps,"
        f" fb to n1 {injected['own'] * 1e12:.1f} ps; times in ps from the fb rise in each window")
    for title, record in (("reference running", injected), ("reference held low", free)):
        say(f"  {title}:")
        for row in record["rows"]:
            say("    " + " ".join(f"{name} {row[name] * 1e12:7.1f}" for name in
                                  ("open", "close", "ref", "n1", "late", "ref_g", "fb_g", "shift")))
        say(f"    runts on stage 1: {record['runts']}")
    lead = -np.median([row["open"] for row in injected["rows"]]) / injected["stage"]
    timeout = np.median([row["shift"] for row in free["rows"]])
    order = all(row["late"] > row["fb_g"] for row in free["rows"])
    say(f"  window lead {lead:.2f} stage delays; timeout {timeout * 1e12:.1f} ps"
        f" ({timeout / free['stage']:.2f} stage delays); late after fb_g in every window: {order}")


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
SETTLE_CYCLES = 1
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


def code_stimulus(codes, guesses, fref, vdd):
    """PWL sources for the reference, feedback and trim levels, one settling and two measured cycles a code."""
    period = 1 / fref
    cycles = SETTLE_CYCLES + 2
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
    cycles = SETTLE_CYCLES + 2
    if ref_edges.size != len(codes) * cycles:
        raise BenchError(f"ref_g rose {ref_edges.size} times where {len(codes) * cycles} cycles were driven")
    charges = pump.cycle_charges(t, data["i(vc_source)"], ref_edges, 1 / fref)
    delays = {}
    for index, code in enumerate(codes):
        measured = range(index * cycles + SETTLE_CYCLES, (index + 1) * cycles)
        points = [ref_edges[k] - fb_edges[np.argmin(np.abs(fb_edges - ref_edges[k]))] for k in measured]
        delays[code] = (pump.zero_crossing(points, charges[list(measured)]), min(points), max(points))
    return delays


def zero_charge_delays(corner, band, fref, codes, vctrl=VCTRL_HOLD):
    """D = t(ref_g) - t(fb_g) at zero net pump charge a cycle, in seconds, for each trim code."""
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
    return {code: found[code][0] for code in codes}


def trim_figures(corner, table):
    """Zero-charge delays at bands 0 and 7, 75 and 95 MHz, with vctrl at each band's lock value."""
    jobs = [(band, fref) for band in (0, 7) for fref in (75e6, 95e6)]

    def run(job):
        band, fref = job
        rates = table[band]
        vctrl = float(np.clip(np.interp(TARGET_RATIO * fref, rates, VCTRL_LEVELS), VCTRL_LEVELS[0], VCTRL_LEVELS[-1]))
        started = time.time()
        delays = zero_charge_delays(corner, band, fref, TRIM_CODES, vctrl)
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


def blocks():
    corner = spice.corner_from_environment()
    fref = REFERENCE[corner["name"]]
    say(f"blocks bench at {corner['name']}")
    table = ring_table(corner)
    overlaps = band_overlaps(table)
    for band, overlap in enumerate(overlaps):
        say(f"overlap of bands {band} and {band + 1}: {overlap:.1f} %")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda band: ring_edges(corner, band, table[band], fref), (0, 7)))
    runts = 0
    for band, (vctrl, injected, free) in zip((0, 7), results):
        report_edges(band, vctrl, injected, free)
        runts += injected["runts"] + free["runts"]
    say(f"stage 1 runts at bands 0 and 7: {runts}")
    sampler(corner)
    say(f"band_low_mhz = {table[0][0] / 1e6:.2f}")
    say(f"band_high_mhz = {table[7][-1] / 1e6:.2f}")
    say(f"band_overlap_pct = {min(overlaps):.2f}")

    # pump start-up and trim from block runs
    start = pump_start(corner)
    trim = trim_figures(corner, table)
    for name, value in {**start, **trim}.items():
        say(f"{name} = {value:.2f}")


# loop run in reference frames from reset
RESET = 5e-9
REGISTER_PERIOD = 10e-9
LOOP_FRAMES = 200
UNTRIMMED_FRAMES = 16
TRACK_FRAMES = 16
PHASE_ERROR = 200e-12
SETTLED_PS = 15
PRESET_CODES = (0, 8, 16, 24, 31)
STEP = {"acquisition": 3, "trim": 4, "track": 5}
BITS = {
    "trim": [f"trim{bit}_d" for bit in range(4, -1, -1)],
    "count": [f"count{bit}_d" for bit in range(12, -1, -1)],
    "step": [f"step{bit}_d" for bit in range(2, -1, -1)],
}


def ring_step(fref):
    """Largest time step: a fiftieth of a ring cycle."""
    return 1 / (TARGET_RATIO * fref) / 50


def code_changes(signals, names):
    """Times at which a multi-bit code changes, with the new code."""
    times = sorted({float(t) for name in names for t in signals[name][0]})
    codes = [measure.word_from_vcd(signals, names, t) for t in times]
    changes = [(t, c) for index, (t, c) in enumerate(zip(times, codes)) if index == 0 or c != codes[index - 1]]
    return changes


def preset_code(delays, path):
    """Trim code whose zero-charge delay cancels the ring's path term, kept off the end codes."""
    codes = np.array(sorted(delays))
    values = np.array([delays[code] for code in codes])
    if np.any(np.diff(values) >= 0):
        raise BenchError("the zero-charge delay does not fall with the trim code")
    every = np.arange(32)
    errors = np.abs(np.interp(every, codes, values) + path)
    return int(np.clip(every[np.argmin(errors)], 1, 30))


def loop():
    corner = spice.corner_from_environment()
    fref = REFERENCE[corner["name"]]
    target = TARGET_RATIO * fref
    say(f"loop bench at {corner['name']}, reference {fref / 1e6:.0f} MHz")

    # band, preset control voltage and trim code from the blocks at this corner
    band, rates = search_band_runs(corner, target)
    vlock, gain = lock_point(rates, target)
    vpre = vlock - PHASE_ERROR / gain
    say(f"band {band}: lock near vctrl {vlock:.3f} V, gain {gain * 1e9:.2f} ns/V over 8 periods;"
        f" preset {vpre:.3f} V for a {PHASE_ERROR * 1e12:.0f} ps error a frame")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        edges = pool.submit(ring_path, corner, band, rates, fref)
        delays = pool.submit(zero_charge_delays, corner, band, fref, PRESET_CODES)
        path, delays = edges.result(), delays.result()
    code = preset_code(dict(zip(PRESET_CODES, delays)), path)
    say("zero-charge delay " + ", ".join(f"{c}: {d * 1e12:+.1f} ps" for c, d in zip(PRESET_CODES, delays))
        + f"; ring path term {path * 1e12:+.1f} ps; preset trim code {code}")

    # closed loop on transistors with the logic co-simulated
    period = 1 / fref
    tstop = RESET + LOOP_FRAMES * period
    folder = spice.prepare(run_folder("loop"), corner)
    library = spice.ROOT / "build" / "cosim" / "mdll_logic.so"
    if not library.exists():
        raise BenchError(f"{library} is missing; run make cosim")
    registers.write_source(folder / "registers.txt", registers.preset_writes(band, code),
                           REGISTER_PERIOD, RESET + REGISTER_PERIOD)
    params = {
        "fref": fref, "tstop": tstop, "tstep": ring_step(fref), "vpre": f"{vpre:.4f}",
        "reset": RESET, "cosim_lib": f'"{library}"',
    }
    started = time.time()
    spice.run(DECKS / "loop.sp", folder, params)
    wall = time.time() - started
    figures = loop_figures(folder, corner, fref, code)
    say(f"loop run: {LOOP_FRAMES} frames, {figures.pop('steps')} time steps, {wall:.0f} s wall")
    for name, value in figures.items():
        say(f"{name} = {value}")


def late_first_frames(signals, start, stop):
    """Frames in which late passed instead of the reference, from the logic's input."""
    rises = measure.rises(signals["late_first_d"])
    count = int(np.count_nonzero((rises > start) & (rises <= stop)))
    return count + measure.level_at(signals["late_first_d"], start)


def step_start(signals, step):
    """Time at which the sequencer first enters a step."""
    for moment, value in code_changes(signals, BITS["step"]):
        if value == step:
            return moment
    raise BenchError(f"the sequencer never entered step {step}")


def loop_figures(folder, corner, fref, preset):
    """Figures of one closed-loop run from its analog record and the logic's status."""
    period = 1 / fref
    data = measure.read_wrdata(folder / "loop.data")
    signals = measure.read_vcd(folder / "loop.vcd")

    # edges at the output and the injected ones
    half = corner["vdd"] / 2
    t = data["time"]
    out_edges = measure.crossings(t, data["v(clk_out)"], half)
    ref_edges = measure.crossings(t, data["v(ref_in)"], half)
    ring_period = period / TARGET_RATIO
    first = step_start(signals, STEP["acquisition"]) + 4 * period
    ref_edges = ref_edges[(ref_edges > first) & (ref_edges + 1.5 * ring_period < out_edges[-1])]
    inject = measure.injected_edges(out_edges, ref_edges + ring_period / 2, ring_period)

    # untrimmed error over the last frames of acquisition, at mid-scale
    stop = step_start(signals, STEP["trim"])
    start = stop - UNTRIMMED_FRAMES * period
    if measure.word_from_vcd(signals, BITS["trim"], start) != 16:
        raise BenchError("the trim was not at mid-scale before the trim step")
    spe_untrimmed, frames_untrimmed = measure.static_phase_error(out_edges, inject, start, stop)
    say(f"untrimmed static phase error {spe_untrimmed * 1e12:+.2f} ps over {frames_untrimmed} frames,"
        f" late_first frames {late_first_frames(signals, start, stop)}")

    # lock and the trimmed error over whole tracker cycles
    trims = code_changes(signals, BITS["trim"])
    lock_rises = measure.rises(signals["lock_d"])
    lol_rises = measure.rises(signals["lol_d"])
    end = t[-1]
    cycle = 2 * TRACK_FRAMES * period
    if lock_rises.size == 0:
        locked = 0
        start = end - cycle - 2 * period
        stop = end - 2 * period
        say("the logic never set lock")
    else:
        start = float(lock_rises[0])
        whole = int((end - 2 * period - start) // cycle)
        if whole < 1:
            raise BenchError("the run ends less than one tracker cycle after lock")
        stop = start + whole * cycle
        held = measure.level_at(signals["lock_d"], end) == 1 and lock_rises.size == 1
        settled = measure.phase_settled(out_edges, inject, start, stop, SETTLED_PS * 1e-12)
        late_frames = late_first_frames(signals, start, stop)
        locked = int(held and settled and lol_rises.size == 0 and late_frames == 0)
        say(f"lock at {start * 1e6:.3f} us; held {held}, phase settled within {SETTLED_PS} ps {settled},"
            f" loss of lock {lol_rises.size > 0}, late_first frames {late_frames};"
            f" measured over {whole} tracker cycles")
    spe, frames_trimmed = measure.static_phase_error(out_edges, inject, start, stop)
    codes = " ".join(f"{code}@{moment * 1e6:.3f}us" for moment, code in trims)
    say(f"trimmed static phase error {spe * 1e12:+.2f} ps over {frames_trimmed} frames;"
        f" preset code {preset}, trim codes {codes}")

    # count word, spur and power
    valid = measure.rises(signals["count_valid_d"])
    if valid.size == 0:
        raise BenchError("the counter never returned a word")
    count = measure.word_from_vcd(signals, BITS["count"], float(valid[-1]) + period / 2)
    spur = measure.reference_spur_dbc(out_edges, period, start, stop)
    measured = (measure.average_power(t, data["i(vdda)"], corner["vdd"], start, stop)
                + measure.average_power(t, data["i(vddl)"], corner["vdd"], start, stop))
    say(f"last count {count} of 32")

    # add the logic core's share from OpenSTA
    core = logic_power.core_power(corner["name"], fref)
    power = measured + core
    say(f"power {power * 1e3:.3f} mW: macro and the logic's output cells {measured * 1e3:.3f} mW from the"
        f" supply currents, logic core {core * 1e3:.3f} mW as an OpenSTA estimate on the mapped netlist"
        f" with {logic_power.liberty(corner['name']).name} at ref_clk {fref / 1e6:.0f} MHz"
        f" and div32 {fref / 4e6:.2f} MHz")

    return {
        "steps": t.size,
        "locked": locked,
        "spe_untrimmed_ps": f"{abs(spe_untrimmed) * 1e12:.3f}",
        "spe_ps": f"{abs(spe) * 1e12:.3f}",
        "count_error": abs(count - 32),
        "spur_dbc": f"{spur:.2f}",
        "power_mw": f"{power * 1e3:.3f}",
    }


def main():
    parser = argparse.ArgumentParser(description="bromdll benches")
    parser.add_argument("bench", choices=["blocks", "loop", "sampler"])
    args = parser.parse_args()
    started = time.time()
    try:
        {"blocks": blocks, "loop": loop, "sampler": lambda: sampler(spice.corner_from_environment())}[args.bench]()
    except (spice.SimulationError, measure.MeasurementError, BenchError) as error:
        say(f"bench {args.bench} failed: {error}")
        return 1
    say(f"bench {args.bench} took {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
