"""Charge pump measurements"""

import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from mdll import measure, spice
from mdll import model as loop_model
from mdll.measure import MeasurementError
from mdll.ring import WINDOW_LEVELS
from mdll.runs import DECKS, REFERENCE, TARGET_RATIO, WORKERS, BenchError, run_folder, say


def _vectors(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be vectors of one length, two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("time or value holds a sample that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not rise at every sample")
    return time, value


def window_mean(time, value, start, stop):
    """Time average of value between start and stop."""
    time, value = _vectors(time, value)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is not inside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, value)
    return float(np.trapezoid(v, t) / (stop - start))


def settling_time(time, value, start, final, tolerance):
    """Time from start until value last leaves final +/- tolerance; zero if it never does."""
    time, value = _vectors(time, value)
    if tolerance <= 0:
        raise MeasurementError("the tolerance must be positive")
    if not (time[0] <= start < time[-1]):
        raise MeasurementError(f"start {start:.4g} s is not inside the record")
    after = time >= start
    outside = after & (np.abs(value - final) > tolerance)
    if not np.any(outside):
        return 0.0
    index = np.nonzero(outside)[0][-1]
    if index == time.size - 1:
        raise MeasurementError("the value is still outside its tolerance at the end of the record")

    # interpolate the last crossing back into the band
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index] - final, value[index + 1] - final
    edge = tolerance if v0 > 0 else -tolerance
    fraction = (v0 - edge) / (v0 - v1) if v0 != v1 else 0.0
    return float(t0 + fraction * (t1 - t0) - start)


def cycle_charges(time, current, edges, period):
    """Charge that current carries over one period centred on each edge."""
    time, current = _vectors(time, current)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise MeasurementError("no edges to centre the cycles on")
    if period <= 0:
        raise MeasurementError("the period must be positive")
    charges = []
    for edge in edges:
        start, stop = edge - period / 2, edge + period / 2
        charges.append(window_mean(time, current, start, stop) * period)
    return np.array(charges)


def zero_crossing(delays, charges):
    """Delay at zero charge on the straight line fitted to (delay, charge) points."""
    delays = np.asarray(delays, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if delays.ndim != 1 or delays.shape != charges.shape or delays.size < 2:
        raise MeasurementError("need two or more (delay, charge) points of one length")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(charges))):
        raise MeasurementError("a delay or charge is not finite")
    if np.ptp(delays) <= 0:
        raise MeasurementError("the delays must differ")
    slope, offset = np.polyfit(delays, charges, 1)
    if slope >= 0:
        raise MeasurementError("charge does not fall as the reference edge comes later")
    return float(-offset / slope)


def charge_gain(delays, charges):
    """Charge lost per second of reference delay on the straight line through (delay, charge), in A."""
    delays = np.asarray(delays, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if delays.ndim != 1 or delays.shape != charges.shape or delays.size < 2:
        raise MeasurementError("need two or more (delay, charge) points of one length")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(charges))) or np.ptp(delays) <= 0:
        raise MeasurementError("the delays must be finite and differ")
    slope = float(np.polyfit(delays, charges, 1)[0])
    if slope >= 0:
        raise MeasurementError("charge does not fall as the reference edge comes later")
    return -slope


def trim_steps(codes, delays):
    """Zero-charge delay lost per code between neighbouring measured codes; every step must be positive."""
    codes = list(codes)
    if len(codes) < 2 or codes != sorted(set(codes)):
        raise MeasurementError("need two or more distinct codes in rising order")
    missing = [code for code in codes if code not in delays]
    if missing:
        raise MeasurementError(f"no delay for codes {missing}")
    steps = [(delays[low] - delays[high]) / (high - low) for low, high in zip(codes[:-1], codes[1:])]
    if not np.all(np.isfinite(steps)):
        raise MeasurementError("a delay is not finite")
    if min(steps) <= 0:
        raise MeasurementError("the zero-charge delay does not fall as the code rises")
    return steps


def trim_summary(runs, lsb_reference=75e6, reach_reference=95e6, centre=16, ends=(0, 31)):
    """Worst LSB at one reference, worst reach from the centre code at another, and the worst centre delay.

    runs holds (reference frequency, {code: delay}) pairs, one for each band measured.
    """
    lsb, reach, centres = [], [], []
    for reference, delays in runs:
        codes = sorted(delays)
        steps = trim_steps(codes, delays)
        if reference == lsb_reference:
            lsb.append(max(steps))
        if reference == reach_reference:
            reach.append(min(delays[ends[0]] - delays[centre], delays[centre] - delays[ends[1]]))
        centres.append(delays[centre])
    if not lsb or not reach:
        raise MeasurementError("the runs miss the LSB or the reach reference")
    return {"lsb": max(lsb), "reach": min(reach), "centre": max(centres, key=abs)}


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
    late = window_mean(t, current, end - window / 2, end)
    early = window_mean(t, current, end - window, end - window / 2)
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
        times[name] = settling_time(t[moving], data[column][moving], enable, final, tolerance)
        say(f"pump start, {name}: {final * 1e9:9.2f} nA, settled within {tolerance * 1e9:.2f} nA"
            f" {times[name] * 1e9:.1f} ns after bias_en")

    # one code step, from the settled code to the next one
    column = "v.xstep.vsense#branch"
    final, drift = settled_final(t, data[column], t[-1], window)
    if drift > trim_tolerance / 4:
        raise BenchError("the stepped trim current still moves at the end of the run")
    step = settling_time(t, data[column], START_TIMES["code"], final, trim_tolerance)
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
    before = {name: window_mean(t, data[column], RESUME_TIMES["off"] - RESUME_TIMES["before"],
                                     RESUME_TIMES["off"]) for name, column in cases.items()}
    icp = (abs(before["up"]) + abs(before["down"])) / 2
    trim_tolerance = TRIM_TOLERANCE * icp * REFERENCE[corner["name"]]
    times = {}
    for name, column in cases.items():
        tolerance = PUMP_TOLERANCE * abs(before[name]) if name in ("up", "down") else trim_tolerance
        held = window_mean(t, data[column], RESUME_TIMES["on"] - RESUME_TIMES["before"], RESUME_TIMES["on"])
        times[name] = settling_time(t, data[column], RESUME_TIMES["on"], before[name], tolerance)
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
    charges = cycle_charges(t, data["i(vc_source)"], ref_edges, 1 / fref)
    delays = {}
    for index, code in enumerate(codes):
        measured = range(index * cycles + ZERO_SETTLE_CYCLES, (index + 1) * cycles)
        points = [ref_edges[k] - fb_edges[np.argmin(np.abs(fb_edges - ref_edges[k]))] for k in measured]
        delays[code] = (zero_crossing(points, charges[list(measured)]), min(points), max(points),
                        charge_gain(points, charges[list(measured)]))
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
    summary = trim_summary([(fref, delays) for (band, fref), vctrl, delays, wall in results])
    return {"trim_lsb_ps": summary["lsb"] * 1e12, "trim_reach_ps": summary["reach"] * 1e12,
            "trim_d16_ps": summary["centre"] * 1e12}
