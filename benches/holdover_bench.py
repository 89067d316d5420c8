#!/usr/bin/env python3
"""bromdll holdover bench"""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import mdll_bench as bench  # noqa: E402
from mdll import holdover, measure, prelude, registers, spice  # noqa: E402

DECKS = bench.DECKS
BenchError = bench.BenchError
say = bench.say

# reference frames: the last normal rise, the frames held, the frames after a return
REFERENCE_EDGE = 100e-12
HOLD_FRAMES = 5
RETURN_FRAMES = 2
FREE_STOP = 46e-9
LOCKED_FRAMES = 3
LOCK_TOLERANCE = 0.01

# Each case is (level while held, phase of the returning reference in frames or None).
# The return phases are fixed and far from a window opening and from each other.
CASES = {
    "high": ("high", 0.37),
    "low": ("low", 0.61),
    "mid": ("mid", None),
}

def reference_points(fref, vdd, case, first):
    """PWL points of one case's reference and the time at which the case ends."""
    level, phase = CASES[case]
    period = 1 / fref
    rises = [first + k * period for k in range(stop_frame(fref, first) + 1)]
    falls = [rise + period / 2 for rise in rises]

    # held part
    last = rises[-1]
    if level == "high":
        falls = falls[:-1]
    elif level == "mid":
        rises.append(last + 1.5 * period)
    end = last + (1.5 if level == "mid" else 1) * period + HOLD_FRAMES * period

    # return at the case's phase
    if phase is not None:
        back = last + (HOLD_FRAMES + phase) * period
        if level == "high":
            falls.append(back - period / 2)
        rises += [back + k * period for k in range(RETURN_FRAMES + 1)]
        falls += [back + (k + 0.5) * period for k in range(RETURN_FRAMES + 1)]
        end = back + (RETURN_FRAMES + 0.25) * period

    # edges as points
    edges = sorted([(t, 1) for t in rises if t < end] + [(t, 0) for t in falls if t < end])
    points = [(0.0, 0.0)]
    for moment, value in edges:
        points += [(moment - REFERENCE_EDGE / 2, vdd * (1 - value)), (moment + REFERENCE_EDGE / 2, vdd * value)]
    return points, end


def stop_frame(fref, first):
    """Index of the last normal reference rise, a whole frame after the logic changes inputs."""
    period = 1 / fref
    return int(np.ceil((prelude.switch_time(fref, first) + period - first) / period))


def reference_delay(corner, band, rates, fref, bias):
    """Delay from ref_in to the multiplexer's rs, from a ring edge run and a probe, as in the blocks bench."""
    vdd = corner["vdd"]
    levels = np.array(bench.WINDOW_LEVELS)
    vctrl = float(np.clip(np.interp(np.log(bench.TARGET_RATIO * fref), np.log(rates), levels),
                          levels[0], levels[-1]))
    rate = float(np.exp(np.interp(vctrl, levels, np.log(rates))))
    step = 1 / (1.12 * rate) / bench.STEPS_PER_CYCLE
    frame = bench.TARGET_RATIO / rate

    # the second window of a run without reference
    free = bench.window_edges(bench.edge_run(corner, band, vctrl, bias, f"ring_free_b{band}", [], 3.6 * frame, step),
                              vdd)
    if len(free["windows"]) < 2:
        raise BenchError(f"only {len(free['windows'])} windows in the ring run without reference at band {band}")
    first = free["windows"][1]["fb"]
    stage = free["stage"]

    # a reference rising at that window's fb edge
    probe = bench.edge_run(corner, band, vctrl, bias, f"ring_probe_b{band}",
                           bench.pulse(first, 4 * frame, vdd), first + 4 * stage, step)
    rise_ref = measure.first_between(measure.crossings(probe["time"], probe["v(ref_in)"], vdd / 2),
                                     first - stage, first + stage)
    rise_rs = measure.first_between(measure.crossings(probe["time"], probe["v(xring.rs)"], vdd / 2),
                                    rise_ref, first + 4 * stage)
    if not np.isfinite(rise_rs):
        raise BenchError(f"the probe reference never reached rs at band {band}")
    return rise_rs - rise_ref


def run_deck(corner, name, fref, band, code, vpre, start, first, reference, end):
    """One run of the holdover deck; returns its folder and wall time."""
    folder = spice.prepare(bench.run_folder(name), corner)
    (folder / "reference.spice").write_text(reference)
    (folder / "prelude.txt").write_text(prelude.prelude_text(fref, first))
    registers.write_source(folder / "registers.txt", registers.preset_writes(band, code),
                           prelude.REGISTER_PERIOD, prelude.REGISTER_START)
    logic, outputs = prelude.logic_text(code)
    (folder / "logic.spice").write_text(logic)
    (folder / "start.spice").write_text(start)
    (folder / "record.spice").write_text("eprvcd " + " ".join(outputs + ["sel"]) + " > holdover.vcd\n")
    library = spice.ROOT / "build" / "cosim" / "mdll_logic.so"
    if not library.exists():
        raise BenchError(f"{library} is missing; run make cosim")

    started = time.time()
    spice.run(DECKS / "holdover.sp", folder, {
        "tstop": f"{end:.6e}", "tstep": f"{bench.ring_step(fref):.4e}", "vpre": f"{vpre:.4f}",
        "cosim_lib": f'"{library}"'})
    return folder, time.time() - started


def first_window(corner, fref, band, code, vpre, start):
    """The ring's own edge in the first window after injection starts, from a run without reference.

    Until that window the run is the same as every case's run, whose reference only reaches the
    ring once injection is on, so the edge tells where the cases' reference must rise.
    """
    folder, wall = run_deck(corner, "holdover_free", fref, band, code, vpre, start, 2e-9,
                            "vreference ref_source 0 0\n", FREE_STOP)
    enable, opening, edge = bench.first_own_edge(measure.read_wrdata(folder / "holdover.data"), corner["vdd"])
    say(f"run without reference: injection on at {enable * 1e9:.3f} ns, first window opens at"
        f" {opening * 1e9:.3f} ns, fb rises in it at {edge * 1e9:.3f} ns ({wall:.0f} s wall)")
    return edge


def run_case(corner, case, fref, band, code, vpre, start, first):
    """One case's run; returns its figures."""
    points, end = reference_points(fref, corner["vdd"], case, first)
    text = " ".join(f"{moment:.6e} {value:.4g}" for moment, value in points)
    folder, wall = run_deck(corner, f"holdover_{case}", fref, band, code, vpre, start, first,
                            f"vreference ref_source 0 pwl({text})\n", end)
    return case_figures(folder, corner, case, fref, first, wall)


def case_figures(folder, corner, case, fref, first, wall):
    """Period error and runts of one case, from the last locked frame to the end."""
    vdd = corner["vdd"]
    period = 1 / fref
    ring = period / bench.TARGET_RATIO
    data = measure.read_wrdata(folder / "holdover.data")
    signals = measure.read_vcd(folder / "holdover.vcd")
    t = data["time"]
    out = measure.crossings(t, data["v(clk_out)"], vdd / 2)
    last = stop_frame(fref, first)
    stop = first + last * period
    lines = [f"{case}: {t.size} time steps, {wall:.0f} s wall"]

    # the logic in lock on the macro's own signals
    moved = measure.rises(signals["sel"])
    if moved.size != 1:
        raise BenchError(f"{case}: the logic's inputs changed over {moved.size} times")
    moved = float(moved[0])
    lock = {moment: measure.level_at(signals["lock_d"], moment) for moment in (moved, stop)}
    lines.append(f"  logic on the macro's signals from {moved * 1e9:.2f} ns; lock {lock[moved]} then and"
                 f" {lock[stop]} at the last normal reference edge, {stop * 1e9:.2f} ns")
    if not all(lock.values()):
        raise BenchError(f"{case}: the logic was not locked when the reference stopped")

    # injected edges of the last normal frames
    rises = first + np.arange(last - LOCKED_FRAMES, last + 1) * period
    fb = measure.crossings(t, data["v(xdut.fb)"], vdd / 2)
    windows = measure.crossings(t, data["v(xdut.xring.win)"], vdd / 2)
    openings = [measure.first_between(windows, rise - ring / 2, rise + ring) for rise in rises]
    if not np.all(np.isfinite(openings)):
        raise BenchError(f"{case}: a window is missing near the last normal reference edges")
    inject = holdover.injected_outputs(out, fb, openings)
    spans = np.diff(inject)
    if np.any(spans != bench.TARGET_RATIO):
        raise BenchError(f"{case}: the last normal frames hold {spans.tolist()} output periods, not 8")
    frames = [holdover.frame_period(out, a, b) for a, b in zip(inject[:-1], inject[1:])]
    errors = [(8 * value - period) / period for value in frames]
    lengths = np.diff(out)
    phase = [float(lengths[b - 1] - np.mean(lengths[a:b - 1])) for a, b in zip(inject[:-1], inject[1:])]
    lines.append("  last normal frames: " + ", ".join(f"{value * 1e12:.2f}" for value in frames)
                 + f" ps a period ({', '.join(f'{100 * e:+.2f}' for e in errors)} % against the reference),"
                 f" injected period less the other seven {', '.join(f'{p * 1e12:+.1f}' for p in phase)} ps")
    if max(abs(e) for e in errors) > LOCK_TOLERANCE:
        raise BenchError(f"{case}: the loop was not locked before the reference stopped")
    locked = frames[-1]

    # every period from the last locked frame on
    first = float(out[inject[-2]])
    worst, signed, when = holdover.worst_period_error(out, first, t[-1], locked)
    runts = holdover.runt_pulses(t, data["v(clk_out)"], vdd, first, t[-1])
    times, period_errors = holdover.period_errors(out, first, t[-1], locked)
    after = times > stop
    lines.append(f"  locked period {locked * 1e12:.2f} ps; worst period error {signed:+.2f} % at"
                 f" {when * 1e9:.2f} ns; runts {len(runts)}"
                 + (" at " + ", ".join(f"{moment * 1e9:.2f} ns {way}" for moment, way in runts) if runts else ""))
    per_frame = []
    for index in range(int(np.ceil((t[-1] - stop) / period))):
        inside = after & (times > stop + index * period) & (times <= stop + (index + 1) * period)
        if np.any(inside):
            per_frame.append(f"{100 * period_errors[inside][np.argmax(np.abs(period_errors[inside]))]:+.1f}")
    lines.append(f"  worst period error in each frame after the stop (%): {' '.join(per_frame)}")

    # flags after the stop
    half = vdd / 2
    early = measure.crossings(t, data["v(early)"], half)
    late = measure.crossings(t, data["v(late_first)"], half)
    inj_off = (measure.crossings(t, data["v(inj_en)"], half, rising=False) - stop) / period
    lines.append(f"  after the stop: early rises {np.count_nonzero(early > stop + ring)},"
                 f" late_first rises {np.count_nonzero(late > stop + ring)},"
                 f" injection off {', '.join(f'{x:.2f}' for x in inj_off) or 'never'} periods after the last edge;"
                 f" vctrl {np.interp(stop, t, data['v(xdut.vctrl)']):.4f} V at the stop,"
                 f" {data['v(xdut.vctrl)'][-1]:.4f} V at the end")
    lol = measure.rises(signals["lol_d"])
    lines.append(f"  lock at the end {measure.level_at(signals['lock_d'], t[-1])},"
                 f" loss of lock at {', '.join(f'{x * 1e9:.2f}' for x in lol) or 'no time'} ns")
    return {"case": case, "worst": worst, "runts": len(runts), "early_held": int(np.count_nonzero(
        (early > stop + ring) & (early < stop + HOLD_FRAMES * period))), "lines": lines, "steps": t.size,
        "wall": wall}


def main():
    corner = spice.corner_from_environment()
    fref = bench.REFERENCE[corner["name"]]
    target = bench.TARGET_RATIO * fref
    say(f"holdover bench at {corner['name']}, reference {fref / 1e6:.0f} MHz")
    started = time.time()

    try:
        # band, lock point and trim code from block runs
        bias = bench.ring_bias(corner)
        # the blocks bench's own table, so that one sign-off run makes it once
        lows = bench.ring_table(corner, levels=bench.MODEL_LEVELS, bias=bias)
        band = bench.search_band({band: rates[0] for band, rates in lows.items()}, target)
        rates = bench.ring_band(corner, band, bench.VCTRL_LEVELS, bias)
        vlock, gain = bench.lock_point(rates, target)
        say(f"band {band}: lock near vctrl {vlock:.4f} V, gain {gain * 1e9:.2f} ns/V over 8 periods")
        with ThreadPoolExecutor(max_workers=bench.WORKERS) as pool:
            delays = pool.submit(bench.zero_charge_delays, corner, band, fref, bench.PRESET_CODES, vlock)
            path = pool.submit(reference_delay, corner, band, np.array([rates[0], rates[-1]]), fref, bias)
            delays, delay = delays.result(), path.result()
        code = bench.preset_code(delays, 0.0)
        say("zero-charge delay " + ", ".join(f"{c}: {d * 1e12:+.1f} ps" for c, d in delays.items())
            + f"; trim code {code}")
        start = bench.operating_start(corner, band, code, vlock)

        # place the reference so that its first injected edge replaces the ring's own edge
        edge = first_window(corner, fref, band, code, vlock, start)
        period = 1 / fref
        first = edge - delay - np.floor((edge - delay - 1e-9) / period) * period
        say(f"reference to rs {delay * 1e12:.1f} ps; first reference rise at {first * 1e9:.3f} ns,"
            f" {(edge - delay - first) / period:.0f} periods before the first window")
        say(f"block runs took {time.time() - started:.0f} s")

        # the cases, two at a time
        with ThreadPoolExecutor(max_workers=bench.WORKERS) as pool:
            results = list(pool.map(lambda case: run_case(corner, case, fref, band, code, vlock, start, first),
                                    CASES))
    except (spice.SimulationError, measure.MeasurementError, BenchError) as error:
        say(f"bench holdover failed: {error}")
        return 1

    for result in results:
        for line in result["lines"]:
            say(line)
    held = next(result for result in results if result["case"] == "high")["early_held"]
    say(f"injections on a reference held high after the stop: {held}")
    say(f"cases: {sum(r['steps'] for r in results)} time steps, {sum(r['wall'] for r in results):.0f} s of ngspice")
    say(f"period_error_pct = {max(result['worst'] for result in results):.3f}")
    say(f"runts = {sum(result['runts'] for result in results)}")
    say(f"bench holdover took {time.time() - started:.0f} s, {bench.cpu_seconds():.0f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
