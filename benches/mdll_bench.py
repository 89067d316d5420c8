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

from mdll import held, logic_power, measure, registers, spice  # noqa: E402
from mdll import model as loop_model  # noqa: E402
from mdll import offset as offset_measure  # noqa: E402
from mdll.fit import block_fit, model_figures  # noqa: E402
from mdll.gain import kept_band_bandwidth  # noqa: E402
from mdll.jitter import jitter_budget  # noqa: E402
from mdll.offset import OFFSET_LEVELS, OFFSET_REFERENCES, OFFSET_SPREAD, offset_frequency, offset_point  # noqa: E402
from mdll.pump import pump_hold, pump_resume, zero_charge_delays  # noqa: E402
from mdll.ring import (MODEL_LEVELS, VCTRL_LEVELS, lock_point, low_edge, ring_band, ring_bias,  # noqa: E402
                       ring_table, search_band, tuning_curves)
from mdll.runs import (DECKS, REFERENCE, TARGET_RATIO, WORKERS, BenchError, cpu_seconds, report_runs,  # noqa: E402
                       run_folder, say)
from mdll.sampler import sampler_run  # noqa: E402

# names that the holdover bench and the plots still take from here
from mdll.edges import edge_run, pulse, report_edges, ring_edges, window_edges  # noqa: E402, F401
from mdll.ring import BANDS, WINDOW_LEVELS, plateau_rates  # noqa: E402, F401
from mdll.runs import STEPS_PER_CYCLE  # noqa: E402, F401


def tuning():
    """Full tuning curves at one corner, for the plots; not a signoff bench."""
    corner = spice.corner_from_environment()
    curves = tuning_curves(corner)
    for band, rates in curves.items():
        say(f"ring band {band}: {' '.join(f'{rate / 1e6:7.1f}' for rate in rates)} MHz at vctrl 0.5 to 1.2 V")


def jitter_alone():
    """The jitter budget with the ring table it needs; not a signoff bench."""
    corner = spice.corner_from_environment()
    bias = ring_bias(corner)
    table = ring_table(corner, bias=bias)
    c_int, _ = pump_hold(corner)
    say(f"random jitter estimate {jitter_budget(corner, table, bias, c_int) * 1e12:.3f} ps rms")


def edge_figures():
    """Ring edge runs at bands 0 and 7 with the early flag's set-up and the lead's floor; not a signoff bench."""
    corner = spice.corner_from_environment()
    fref = REFERENCE[corner["name"]]
    bias = ring_bias(corner)
    table = ring_table(corner, levels=WINDOW_LEVELS, bias=bias)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda band: ring_edges(corner, band, table[band], fref, bias), (0, 7)))
    for band, result in zip((0, 7), results):
        report_edges(band, *result)
    report_runs()


def gain_bench():
    """Loop bandwidth at the kept band from C_int, Icp and the ring's gain."""
    corner = spice.corner_from_environment()
    say(f"gain bench at {corner['name']}")
    width = kept_band_bandwidth(corner)
    report_runs()
    say(f"bandwidth_mhz = {width / 1e6:.3f}")


def low_edge_bench():
    """Band 0 at the bottom of the control window."""
    corner = spice.corner_from_environment()
    say(f"low edge bench at {corner['name']}")
    rate = low_edge(corner)
    report_runs()
    say(f"band0_mhz = {rate / 1e6:.2f}")


def blocks(jitter=True):
    """Every block bench at the corner and the model fitted to them; the model's parameters."""
    corner = spice.corner_from_environment()
    say(f"blocks bench at {corner['name']}")
    params, table, printed, _ = block_fit(corner, jitter)
    for name, value in printed.items():
        say(f"{name} = {value}")
    model_figures(corner, params)
    report_runs()
    return params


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


# loop run in reference frames from reset
# Lock came between frames 175 and 208 in typical runs before the 40 uA bias core, which ends
# acquisition about 13 frames later, so the typical run keeps 30 frames beyond the sequence and
# one tracker cycle, and the phase step follows. A whole sequence at slow or fast takes longer
# than half of the bench's limit, so those corners run the start of it only.
RESET = 5e-9
REFERENCE_DELAY = 2e-9
REGISTER_PERIOD = 10e-9
SEQUENCE_FRAMES = {"typical": 275, "slow": 60, "fast": 60}
STEP_PHASE = 100e-12
STEP_BEFORE = 4
STEP_AFTER = 16
UNTRIMMED_FRAMES = 16
TRACK_FRAMES = {True: 16, False: 64}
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


def ring_path(corner, band, rates, fref, bias):
    """The ring's path term at one band, from its edge runs with the reference placed."""
    window = np.array([rates[0], rates[-1]])
    figures = report_edges(band, *ring_edges(corner, band, window, fref, bias, setup=False))
    return figures["path_ps"] * 1e-12


def preset_code(delays, path):
    """Trim code whose zero-charge delay cancels the ring's path term, kept off the end codes."""
    codes = np.array(sorted(delays))
    values = np.array([delays[code] for code in codes])
    if np.any(np.diff(values) >= 0):
        raise BenchError("the zero-charge delay does not fall with the trim code")
    every = np.arange(32)
    errors = np.abs(np.interp(every, codes, values) + path)
    return int(np.clip(every[np.argmin(errors)], 1, 30))


def loop_start(corner, fref):
    """Band by the search's rule, the lock point of that band and the preset control voltage."""
    target = TARGET_RATIO * fref
    bias = ring_bias(corner)
    lows = ring_table(corner, levels=MODEL_LEVELS, bias=bias)
    band = search_band({band: rates[0] for band, rates in lows.items()}, target)
    rates = ring_band(corner, band, VCTRL_LEVELS, bias)
    vlock, gain = lock_point(rates, target)
    vpre = vlock - PHASE_ERROR / gain
    say(f"band {band}: {' '.join(f'{rate / 1e6:.1f}' for rate in rates)} MHz at vctrl 0.5 to 1.2 V;"
        f" lock near vctrl {vlock:.3f} V, gain {gain * 1e9:.2f} ns/V over 8 periods;"
        f" preset {vpre:.3f} V for a {PHASE_ERROR * 1e12:.0f} ps error a frame")
    return bias, band, rates, vlock, vpre


def reference_source(fref, vdd, edges, step_at=None, step=0.0, first=REFERENCE_DELAY):
    """PWL reference with 100 ps edges, as pulse() gives them, whose edges from step_at on come step later."""
    period = 1 / fref
    points = [(0.0, 0.0)]
    for index in range(edges):
        rise = first + index * period + (step if step_at is not None and index >= step_at else 0.0)
        points += [(rise, 0.0), (rise + 100e-12, vdd), (rise + period / 2, vdd), (rise + period / 2 + 100e-12, 0.0)]
    # Edge times keep 1 fs of resolution; six digits would round them by up to 0.5 ps.
    text = " ".join(f"{at:.9e} {level:g}" for at, level in points)
    return f"vref ref_source 0 pwl({text})\n"


def loop_run(corner, fref, name, band, code, vpre, frames, manual=True, short=True, step_at=None):
    """Closed loop on transistors with the logic co-simulated; the run folder and its figures.

    With step_at, the reference edges from that one on come STEP_PHASE later.
    """
    period = 1 / fref
    tstop = RESET + frames * period
    folder = spice.prepare(run_folder(name), corner)
    (folder / "reference.spice").write_text(
        reference_source(fref, corner["vdd"], frames + 1, step_at, STEP_PHASE))
    library = spice.ROOT / "build" / "cosim" / "mdll_logic.so"
    if not library.exists():
        raise BenchError(f"{library} is missing; run make cosim")
    registers.write_source(folder / "registers.txt", registers.preset_writes(band, code, short, manual),
                           REGISTER_PERIOD, RESET + REGISTER_PERIOD)
    params = {
        "fref": fref, "tstop": tstop, "tstep": ring_step(fref), "vpre": f"{vpre:.4f}",
        "reset": RESET, "cosim_lib": f'"{library}"',
    }
    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    text = spice.run(DECKS / "loop.sp", folder, params)
    wall = time.time() - started
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    # solver counts from ngspice's own statistics
    points = spice.printed(text, "Transient timepoints")
    accepted = spice.printed(text, "Accepted timepoints")
    rejected = spice.printed(text, "Rejected timepoints")
    iterations = spice.printed(text, "Total iterations")
    say(f"loop run {name}: {frames} frames, {accepted:.0f} time steps ({accepted / frames:.1f} a frame),"
        f" {rejected:.0f} rejected, {iterations / points:.2f} Newton iterations a point;"
        f" {wall:.0f} s wall, {cpu:.0f} s CPU, {1e3 * cpu / accepted:.1f} ms CPU a step")
    step_time = REFERENCE_DELAY + step_at * period if step_at is not None else None
    figures = loop_figures(folder, corner, fref, code, step_time, short)
    figures.pop("steps")
    return folder, figures


def operating_start(corner, band, code, vpre):
    """Initial conditions: bias, ring control stage and pump from one operating point."""
    folder = spice.prepare(run_folder("holdover_bias"), corner)
    spice.run(DECKS / "holdover_bias.sp", folder, {"vpre": f"{vpre:.4f}", "band": band, "code": code})
    path = folder / "holdover_bias.txt"
    if not path.exists():
        raise BenchError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not name.startswith("xdut.") or "#" in name:
            continue
        try:
            values[name] = float(value)
        except ValueError:
            raise BenchError(f"operating point line cannot be read: {line}") from None
    for needed in ("xdut.ibias", "xdut.v_low", "xdut.xring.vp", "xdut.xring.vn"):
        if needed not in values:
            raise BenchError(f"the operating point holds no value for {needed}")
    vdd = corner["vdd"]
    ring = {"xdut.xring.n1": 0, "xdut.xring.n2": vdd, "xdut.xring.n3": 0, "xdut.xring.n4": vdd, "xdut.fb": vdd}
    values.update(ring)
    say(f"operating point: ibias node {values['xdut.ibias']:.3f} V, v_low {values['xdut.v_low']:.3f} V,"
        f" vp {values['xdut.xring.vp']:.3f} V, vn {values['xdut.xring.vn']:.3f} V; {len(values)} nodes preset")
    return "".join(f".ic v({name})={value:.6g}\n" for name, value in values.items())


# loop in two runs: the sequence on the model, then the loop on transistors with the codes held
# The whole sequence on transistors took 2445 s at typical in CI (275 frames, see the note on the
# loop run's length), over the 30 minutes a corner that the single run may take, so the model runs
# the sequence and the transistors run from its codes.
HELD_FRAMES = {"start": 8, "settle": 20, "untrimmed": 12, "trimmed": 17}
HELD_ERROR = 30e-12
HELD_LAG = 150e-12
COUNT_FRAMES = 48
CORRECTION_PS = 5
SETTLING_LIMIT = 1000


def control_sources(vdd, band, codes, times, enable_at, bias_at):
    """PWL sources on the logic's output cells: band, trim codes from each time on, enables."""
    edge = 80e-12

    def source(node, steps):
        points = [(0.0, steps[0][1])]
        for at, level in steps[1:]:
            points += [(at, points[-1][1]), (at + edge, level)]
        text = " ".join(f"{at:.9e} {level:g}" for at, level in points)
        return f"v{node} {node} 0 pwl({text})\n"

    lines = []
    for bit in range(3):
        lines.append(source(f"band{bit}_a", [(0.0, vdd * ((band >> bit) & 1))]))
    for bit in range(5):
        lines.append(source(f"trim{bit}_a", [(at, vdd * ((code >> bit) & 1)) for at, code in zip(times, codes)]))
    for node in ("inj_en_a", "pump_on_a"):
        lines.append(source(node, [(0.0, 0.0), (enable_at, vdd)]))
    lines.append(source("bias_en_a", [(0.0, vdd)] if bias_at <= 0 else [(0.0, 0.0), (bias_at, vdd)]))
    lines.append(source("clamp_a", [(0.0, 0.0)]))
    return "".join(lines)


def first_own_edge(data, vdd):
    """Injection's turn-on, and the opening, closing and fb rise of the first window after it, from a run without reference."""
    t = data["time"]
    on = measure.crossings(t, data["v(inj_en)"], vdd / 2)
    if on.size != 1:
        raise BenchError(f"injection came on {on.size} times in the run without reference")
    windows = [pair for pair in measure.whole_windows(t, data["v(xdut.xring.win)"], vdd / 2) if pair[0] > on[0]]
    if not windows:
        raise BenchError("no window opened after injection came on in the run without reference")
    opening, closing = windows[0]
    edge = measure.first_between(measure.crossings(t, data["v(xdut.fb)"], vdd / 2), opening, closing)
    if not np.isfinite(edge):
        raise BenchError("the first window after injection holds no fb rise")
    return on[0], opening, edge


def detector_step(data, corner, fref, step_time):
    """Detector error fb_g - ref_g of each frame around a reference step, and the mean vctrl before it."""
    period = 1 / fref
    t = data["time"]
    half = corner["vdd"] / 2
    edges = {name: measure.crossings(t, data[f"v({node})"], half)
             for name, node in (("ref", "ref_in"), ("ref_g", "xdut.ref_g"), ("fb_g", "xdut.fb_g"))}
    response = measure.step_response(edges["ref"], edges["ref_g"], edges["fb_g"], step_time, STEP_BEFORE,
                                     STEP_AFTER, period / 2, period / TARGET_RATIO / 2)
    before = (t > step_time - STEP_BEFORE * period) & (t < step_time)
    return response, float(np.mean(data["v(xdut.vctrl)"][before]))


def held_deck(corner, fref, name, start, reference, controls, tstop, vstart):
    """One run of the held-code loop deck; its folder."""
    folder = spice.prepare(run_folder(name), corner)
    (folder / "reference.spice").write_text(reference)
    (folder / "controls.spice").write_text(controls)
    (folder / "start.spice").write_text(start)
    params = {"fref": fref, "tstop": f"{tstop:.9e}", "tstep": ring_step(fref), "vpre": f"{vstart:.4f}"}
    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    text = spice.run(DECKS / "loop_held.sp", folder, params)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    accepted = spice.printed(text, "Accepted timepoints")
    say(f"{name}: {tstop * fref:.1f} frames, {accepted:.0f} time steps ({accepted / (tstop * fref):.1f} a frame);"
        f" {time.time() - started:.0f} s wall, {cpu:.0f} s CPU")
    return folder


def held_run(corner, fref, band, code, vstart, delay):
    """Loop on transistors with the codes held: code 16, then the settled code, then a phase step.

    The run starts from the operating point of the bias and the pump. A first run without a
    reference finds the ring's own edge in the first window after injection starts, and the
    reference of the second run reaches the multiplexer there, so the loop starts in lock
    except for its control voltage.
    """
    period = 1 / fref
    vdd = corner["vdd"]
    frames = HELD_FRAMES
    start = operating_start(corner, band, 16, vstart)
    enable = RESET + frames["start"] * period

    # the ring's own edge in the first window with injection on
    controls = control_sources(vdd, band, (16,), (0.0,), enable, 0.0)
    free = held_deck(corner, fref, "loop_held_free", start, "vref ref_source 0 0\n", controls,
                     enable + 2.5 * period, vstart)
    on, _, own = first_own_edge(measure.read_wrdata(free / "loop.data"), vdd)

    # reference placed on that edge, its rises before it kept a whole period apart
    first = own - delay
    zero = first - np.floor((first - REFERENCE_DELAY) / period) * period
    rise = lambda index: zero + index * period
    injected = int(round((first - zero) / period))
    switch = injected + frames["settle"] + frames["untrimmed"]
    measured = switch + frames["settle"]
    step_at = measured + frames["trimmed"]
    total = step_at + STEP_AFTER + 1
    say(f"run without reference: injection on at {on * 1e9:.3f} ns, own fb edge at {own * 1e9:.3f} ns;"
        f" reference {delay * 1e12:.1f} ps ahead of it, frame {injected} of {total}")
    controls = control_sources(vdd, band, (16, code), (0.0, rise(switch) + HELD_LAG), enable, 0.0)
    folder = held_deck(corner, fref, "loop_held", start, reference_source(fref, vdd, total + 1, step_at, STEP_PHASE, zero),
                       controls, rise(total), vstart)
    marks = {"first": rise(injected), "switch": rise(switch), "measured": rise(measured), "step": rise(step_at)}
    return folder, marks


def held_figures(data, corner, fref, marks):
    """Figures of the held run: both errors, settling, count, spur and power."""
    period = 1 / fref
    ring_period = period / TARGET_RATIO
    t = data["time"]
    half = corner["vdd"] / 2
    out_edges = measure.crossings(t, data["v(clk_out)"], half)
    ref_edges = measure.crossings(t, data["v(ref_in)"], half)
    injected = ref_edges[(ref_edges > marks["first"] - period / 4) & (ref_edges < marks["step"])]
    inject = measure.injected_edges(out_edges, injected + ring_period / 2, ring_period)
    figures = {}

    # correction from the slow start, code 16
    errors = measure.frame_errors(out_edges, inject, marks["first"], marks["switch"])
    starts = out_edges[inject[:errors.size]]
    vctrl = np.interp(starts, t, data["v(xdut.vctrl)"])
    settle = HELD_FRAMES["settle"]
    corrected = held.correction(errors, vctrl, settle, CORRECTION_PS * 1e-12, SETTLED_PS * 1e-12)
    say(f"code 16, vctrl started {HELD_ERROR * 1e12:.0f} ps a frame below the free-running lock point: first error {corrected['first'] * 1e12:+.1f} ps"
        f" from the settled {corrected['settled'] * 1e12:+.1f} ps, {corrected['last'] * 1e12:.1f} ps left after"
        f" {settle} frames, spread after them {corrected['spread'] * 1e12:.1f} ps, vctrl moved"
        f" {corrected['moved'] * 1e3:+.2f} mV; correction of the right sign {corrected['ok']}")
    say("  frame errors (ps): " + " ".join(f"{value * 1e12:+.1f}" for value in errors))

    # errors at code 16 and at the settled code
    untrimmed, count_untrimmed = measure.static_phase_error(
        out_edges, inject, marks["switch"] - HELD_FRAMES["untrimmed"] * period, marks["switch"])
    spe, count_trimmed = measure.static_phase_error(out_edges, inject, marks["measured"], marks["step"])
    settled = measure.phase_settled(out_edges, inject, marks["measured"], marks["step"], SETTLED_PS * 1e-12)
    say(f"static phase error {untrimmed * 1e12:+.2f} ps at code 16 over {count_untrimmed} frames,"
        f" {spe * 1e12:+.2f} ps at the settled code over {count_trimmed} frames, settled within {SETTLED_PS} ps {settled}")
    figures["spe_untrimmed_ps"] = f"{abs(untrimmed) * 1e12:.3f}"
    figures["spe_ps"] = f"{abs(spe) * 1e12:.3f}"

    # frame flags and sampler votes as the logic would sample them
    window = ref_edges[(ref_edges > marks["measured"]) & (ref_edges < marks["step"])]
    flags = {name: int(np.count_nonzero(np.interp(window, t, data[f"v({name})"]) > half))
             for name in ("early", "late_first", "bb")}
    say(f"over {window.size} frames at the settled code: early {flags['early']}, late_first {flags['late_first']},"
        f" bb high {flags['bb']}")

    # ring cycles counted on div32
    div32 = measure.crossings(t, data["v(div32)"], half)
    start = marks["first"] + period / 2
    counted = held.edge_count(div32, start, start + COUNT_FRAMES * period)
    expected = COUNT_FRAMES * TARGET_RATIO // 32
    figures["count_error"] = abs(counted - expected)
    say(f"div32 rose {counted} times in {COUNT_FRAMES} frames from injection on, {expected} expected")

    # spur and power over the settled frames
    try:
        figures["spur_dbc"] = f"{measure.reference_spur_dbc(out_edges, period, marks['measured'], marks['step']):.2f}"
    except measure.MeasurementError as error:
        say(f"spur_dbc is not measured: {error}")
    supply = data["i(vdda)"] + data["i(vddl)"]
    measured = measure.average_power(t, supply, corner["vdd"], marks["measured"], marks["step"])
    core = logic_power.core_power(corner["name"], fref)
    figures["power_mw"] = f"{(measured + core) * 1e3:.3f}"
    say(f"power {(measured + core) * 1e3:.3f} mW: macro and the logic's output cells {measured * 1e3:.3f} mW from"
        f" the supply currents, logic core {core * 1e3:.3f} mW as an OpenSTA estimate on the mapped netlist"
        f" with {logic_power.liberty(corner['name']).name} at ref_clk {fref / 1e6:.0f} MHz")

    held_ok = corrected["ok"] and settled and flags["early"] == 0 and flags["late_first"] == 0 and counted == expected
    return figures, held_ok


def held_step(data, corner, fref, marks):
    """Detector error by frame around the reference phase step, and vctrl before it."""
    step_time = marks["step"] - 0.5 / fref
    response, vctrl = detector_step(data, corner, fref, step_time)
    say(f"reference phase step of {STEP_PHASE * 1e12:.0f} ps (later) at {step_time * 1e6:.3f} us, vctrl {vctrl:.4f} V;"
        " detector error fb_g - ref_g by frame (ps):")
    say("  " + " ".join(f"{frame}:{value * 1e12:+.1f}" for frame, value in response.items()))
    return response, vctrl


def loop():
    corner = spice.corner_from_environment()
    fref = REFERENCE[corner["name"]]
    say(f"loop bench at {corner['name']}, reference {fref / 1e6:.0f} MHz, in two runs")

    # model fitted to this corner's block runs, shared with the blocks bench
    params, table, _, delays = block_fit(corner)
    band = search_band({band: rates[0] for band, rates in table.items()}, TARGET_RATIO * fref)

    # settling run on the model from the preset band and a slow control voltage
    vpre = loop_model.preset_vctrl(params, band, fref, PHASE_ERROR)
    settled, checks = loop_model.settling_run(params, band, vpre, fref, frames=SETTLING_LIMIT,
                                              hold=2 * TRACK_FRAMES[True])
    for name, ok, detail in checks:
        say(f"settling run on the model: {name} {'pass' if ok else 'FAIL'}, {detail}")
    model_locked = all(ok for _, ok, _ in checks) and "final_trim" in settled
    if not model_locked:
        say("locked = 0")
        raise BenchError("the settling run on the model did not lock and hold, so no transistor run follows")
    code = int(settled["final_trim"])
    say(f"settling run on the model: band {band}, preset vctrl {vpre:.4f} V, {PHASE_ERROR * 1e12:.0f} ps a frame slow;"
        f" lock after {settled['lock_frame']:.0f} frames ({settled['lock_us']:.3f} us), held"
        f" {2 * TRACK_FRAMES[True]} frames; trim code {code}, vctrl {settled['final_vctrl']:.4f} V")

    # loop on transistors from the band's own lock point, a little slow
    bias = ring_bias(corner)
    rates = ring_band(corner, band, VCTRL_LEVELS, bias)
    vlock, gain = lock_point(rates, TARGET_RATIO * fref)
    vstart = vlock - HELD_ERROR / gain
    say(f"band {band} on transistors: lock near vctrl {vlock:.4f} V, gain {gain * 1e9:.2f} ns/V over 8 periods;"
        f" start at {vstart:.4f} V")
    delay = float(np.interp(band, (0, 7), (delays[0], delays[7])))
    folder, marks = held_run(corner, fref, band, code, vstart, delay)
    data = measure.read_wrdata(folder / "loop.data")
    figures, held_ok = held_figures(data, corner, fref, marks)

    # the model's answer to the same phase step
    measured, vctrl = held_step(data, corner, fref, marks)
    model = model_step(params, fref, band, {"vctrl": vctrl, "trim": code})
    figures["model_error_pct"] = f"{measure.response_error_pct(measured, model, STEP_PHASE):.2f}"

    figures["locked"] = int(model_locked and held_ok)
    say(f"locked: the model's sequence locked and held {model_locked}; the transistor loop at its codes corrected,"
        f" settled and counted right {held_ok}")
    for name, value in figures.items():
        say(f"{name} = {value}")


def sequence():
    """The whole sequence on transistors from the preset start, with the logic co-simulated; outside CI."""
    corner = spice.corner_from_environment()
    fref = REFERENCE[corner["name"]]
    say(f"sequence run at {corner['name']}, reference {fref / 1e6:.0f} MHz")

    # The model's phase step needs the whole blocks bench fitted in this run, which CI cannot
    # afford beside the other benches, so the comparison runs only with MDLL_MODEL_STEP=1.
    whole = corner["name"] == "typical"
    compare = whole and os.environ.get("MDLL_MODEL_STEP") == "1"
    params = blocks(jitter=False) if compare else None

    # preset band, control voltage and trim code, from block runs
    bias, band, rates, vlock, vpre = loop_start(corner, fref)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        edges = pool.submit(ring_path, corner, band, rates, fref, bias)
        delays = pool.submit(zero_charge_delays, corner, band, fref, PRESET_CODES, vlock)
        path, delays = edges.result(), delays.result()
    code = preset_code(delays, path)
    say("zero-charge delay " + ", ".join(f"{c}: {d * 1e12:+.1f} ps" for c, d in delays.items())
        + f"; ring path term {path * 1e12:+.1f} ps; preset trim code {code}")

    # closed loop on transistors with the logic co-simulated, then a reference phase step
    frames = SEQUENCE_FRAMES[corner["name"]]
    if not whole:
        say(f"the run stops after {frames} frames, before the sequence ends, so it gives neither lock nor the phase step")
        folder, figures = loop_run(corner, fref, "loop", band, code, vpre, frames)
    elif not compare:
        say("the run ends after the sequence, with no phase step and no comparison with the model")
        folder, figures = loop_run(corner, fref, "loop", band, code, vpre, frames)
    else:
        step_at = frames
        folder, figures = loop_run(corner, fref, "loop", band, code, vpre, step_at + STEP_AFTER + 1, step_at=step_at)
        measured, state = step_figures(folder, corner, fref, step_at)
        model = model_step(params, fref, band, state)
        figures["model_error_pct"] = f"{measure.response_error_pct(measured, model, STEP_PHASE):.2f}"
    for name, value in figures.items():
        say(f"{name} = {value}")


def step_figures(folder, corner, fref, step_at):
    """Detector error of each frame around the reference phase step, and the loop's state before it."""
    period = 1 / fref
    signals = measure.read_vcd(folder / "loop.vcd")
    step_time = REFERENCE_DELAY + (step_at - 0.5) * period
    response, vctrl = detector_step(measure.read_wrdata(folder / "loop.data"), corner, fref, step_time)

    # state of the loop over the frames before the step
    state = {"vctrl": vctrl,
             "trim": measure.word_from_vcd(signals, BITS["trim"], step_time),
             "lock": measure.level_at(signals["lock_d"], step_time)}
    say(f"reference phase step of {STEP_PHASE * 1e12:.0f} ps (later) at {step_time * 1e6:.3f} us, lock {state['lock']},"
        f" vctrl {state['vctrl']:.4f} V, trim code {state['trim']}; detector error fb_g - ref_g by frame (ps):")
    say("  " + " ".join(f"{frame}:{value * 1e12:+.1f}" for frame, value in response.items()))
    late = late_first_frames(signals, step_time, step_time + STEP_AFTER * period)
    say(f"  late_first frames after the step: {late}")
    return response, state


def model_step(params, fref, band, state):
    """The model's detector error by frame for the same step from the same band, trim and vctrl."""
    response = loop_model.phase_step(params, band, state["vctrl"], state["trim"], fref, STEP_PHASE, STEP_AFTER)
    say("model detector error by frame (ps):")
    say("  " + " ".join(f"{frame}:{value * 1e12:+.1f}" for frame, value in response.items()))
    return response


# whole trim search on transistors, outside CI
SEARCH_FRAMES = {True: 370, False: 860}


def trim_search():
    """The sequencer's own five-bit search from code 16, then the tracker to lock."""
    corner = spice.corner_from_environment()
    fref = REFERENCE[corner["name"]]
    short = os.environ.get("TRIM_STEP", "1") == "1"
    frames = int(os.environ.get("SEARCH_FRAMES", SEARCH_FRAMES[short]))
    say(f"trim search at {corner['name']}, reference {fref / 1e6:.0f} MHz,"
        f" {'short' if short else 'full'} trim counts, {frames} frames")
    bias, band, rates, vlock, vpre = loop_start(corner, fref)
    folder, figures = loop_run(corner, fref, "trim_search", band, 16, vpre, frames, manual=False, short=short)
    for name, value in figures.items():
        say(f"{name} = {value}")


def late_first_frames(signals, start, stop):
    """Frames in which late passed instead of the reference, from the logic's input."""
    rises = measure.rises(signals["late_first_d"])
    count = int(np.count_nonzero((rises > start) & (rises <= stop)))
    return count + measure.level_at(signals["late_first_d"], start)


def step_start(signals, step):
    """Time at which the sequencer first enters a step, or None."""
    for moment, value in code_changes(signals, BITS["step"]):
        if value == step:
            return moment
    return None


def loop_figures(folder, corner, fref, preset, step_time=None, short=True):
    """Figures of one closed-loop run from its analog record and the logic's status.

    A figure that the run cannot give (no trim step, no count word) is left out and said so,
    so that its row fails.
    """
    period = 1 / fref
    data = measure.read_wrdata(folder / "loop.data")
    signals = measure.read_vcd(folder / "loop.vcd")
    figures = {"steps": data["time"].size, "locked": 0}

    # edges at the output
    half = corner["vdd"] / 2
    t = data["time"]
    end = t[-1] if step_time is None else step_time
    cycle = 2 * TRACK_FRAMES[short] * period
    out_edges = measure.crossings(t, data["v(clk_out)"], half)
    ref_edges = measure.crossings(t, data["v(ref_in)"], half)
    ref_edges = ref_edges[ref_edges < end]
    ring_period = period / TARGET_RATIO
    trim_start = step_start(signals, STEP["trim"])
    start, stop = end - cycle - 2 * period, end - 2 * period

    if trim_start is None:
        final = measure.word_from_vcd(signals, BITS["step"], end)
        late = late_first_frames(signals, start, stop)
        say(f"the sequencer is still in step {final} at the end of the run and never started the trim,"
            f" so neither static phase error is measured and lock is 0; late_first frames in the last"
            f" {round(cycle / period)} frames: {late}")
    else:
        # injected edges from the untrimmed frames on
        first = trim_start - (UNTRIMMED_FRAMES + 1) * period
        ref_edges = ref_edges[(ref_edges > first) & (ref_edges + 1.5 * ring_period < out_edges[-1])]
        inject = measure.injected_edges(out_edges, ref_edges + ring_period / 2, ring_period)

        # untrimmed error over the last frames of acquisition, at mid-scale
        untrimmed = trim_start - UNTRIMMED_FRAMES * period
        if measure.word_from_vcd(signals, BITS["trim"], untrimmed) != 16:
            raise BenchError("the trim was not at mid-scale before the trim step")
        spe_untrimmed, frames_untrimmed = measure.static_phase_error(out_edges, inject, untrimmed, trim_start)
        say(f"untrimmed static phase error {spe_untrimmed * 1e12:+.2f} ps over {frames_untrimmed} frames,"
            f" late_first frames {late_first_frames(signals, untrimmed, trim_start)}")
        figures["spe_untrimmed_ps"] = f"{abs(spe_untrimmed) * 1e12:.3f}"

        # lock and the trimmed error over whole tracker cycles
        trims = code_changes(signals, BITS["trim"])
        codes = " ".join(f"{code}@{moment * 1e6:.3f}us" for moment, code in trims if moment < end)
        say(f"trim step at {trim_start * 1e6:.3f} us; trim codes {codes}")
        lock_rises = measure.rises(signals["lock_d"])
        lock_rises = lock_rises[lock_rises < end]
        lol_rises = measure.rises(signals["lol_d"])
        lol_rises = lol_rises[lol_rises < end]
        if lock_rises.size == 0:
            say("the logic never set lock")
        else:
            start = float(lock_rises[0])
            whole = int((end - 2 * period - start) // cycle)
            if whole < 1:
                raise BenchError(f"lock at {start * 1e6:.3f} us, less than one tracker cycle before the run's"
                                 f" end at {end * 1e6:.3f} us")
            stop = start + whole * cycle
            held = measure.level_at(signals["lock_d"], end) == 1 and lock_rises.size == 1
            settled = measure.phase_settled(out_edges, inject, start, stop, SETTLED_PS * 1e-12)
            late_frames = late_first_frames(signals, start, stop)
            figures["locked"] = int(held and settled and lol_rises.size == 0 and late_frames == 0)
            say(f"lock at {start * 1e6:.3f} us; held {held}, phase settled within {SETTLED_PS} ps {settled},"
                f" loss of lock {lol_rises.size > 0}, late_first frames {late_frames};"
                f" measured over {whole} tracker cycles")
        spe, frames_trimmed = measure.static_phase_error(out_edges, inject, start, stop)
        say(f"trimmed static phase error {spe * 1e12:+.2f} ps over {frames_trimmed} frames; preset code {preset}")
        figures["spe_ps"] = f"{abs(spe) * 1e12:.3f}"

    # last count word
    valid = measure.rises(signals["count_valid_d"])
    valid = valid[valid < end]
    if valid.size == 0:
        say("the counter never returned a word in the run, so count_error is not measured")
    else:
        count = measure.word_from_vcd(signals, BITS["count"], float(valid[-1]) + period / 2)
        say(f"last count {count} of 32")
        figures["count_error"] = abs(count - 32)

    # spur and power over the same frames
    try:
        figures["spur_dbc"] = f"{measure.reference_spur_dbc(out_edges, period, start, stop):.2f}"
    except measure.MeasurementError as error:
        say(f"spur_dbc is not measured: {error}")
    # The logic's output cells alone draw next to nothing while no code changes, so both
    # supplies are summed before the power is taken.
    supply = data["i(vdda)"] + data["i(vddl)"]
    measured = measure.average_power(t, supply, corner["vdd"], start, stop)
    say(f"spur and power from {start * 1e6:.3f} to {stop * 1e6:.3f} us")

    # add the logic core's share from OpenSTA
    core = logic_power.core_power(corner["name"], fref)
    power = measured + core
    say(f"power {power * 1e3:.3f} mW: macro and the logic's output cells {measured * 1e3:.3f} mW from the"
        f" supply currents, logic core {core * 1e3:.3f} mW as an OpenSTA estimate on the mapped netlist"
        f" with {logic_power.liberty(corner['name']).name} at ref_clk {fref / 1e6:.0f} MHz"
        f" and div32 {fref / 4e6:.2f} MHz")
    figures["power_mw"] = f"{power * 1e3:.3f}"
    return figures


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
                                          "jitter", "pump_resume", "edges", "gain", "low_edge"])
    args = parser.parse_args()
    started = time.time()
    benches = {"blocks": blocks, "loop": loop, "sequence": sequence, "logic": logic, "offset": offset, "trim_search": trim_search,
               "tuning": tuning, "sampler": lambda: sampler_run(spice.corner_from_environment()), "jitter": jitter_alone,
               "pump_resume": lambda: pump_resume(spice.corner_from_environment()), "edges": edge_figures,
               "gain": gain_bench, "low_edge": low_edge_bench}
    try:
        benches[args.bench]()
    except (spice.SimulationError, measure.MeasurementError, loop_model.ModelError, BenchError) as error:
        say(f"bench {args.bench} failed: {error}")
        return 1
    say(f"bench {args.bench} took {time.time() - started:.0f} s, {cpu_seconds():.0f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
