"""Offset trim against the sampler"""

import time

import numpy as np

from mdll import measure, spice
from mdll.measure import MeasurementError, crossings
from mdll.pump import window_mean
from mdll.ring import WINDOW_LEVELS, search_band
from mdll.runs import DECKS, TARGET_RATIO, BenchError, run_folder, say

CODES = range(32)
MID_CODE = 16
BITS = 5
EDGE = 100e-12
CODE_DELAY = 300e-12


def pwl(name, node, points):
    values = " ".join(f"{at:.6e} {level:.4g}" for at, level in points)
    return f"v{name} {node} 0 pwl({values})\n"


def schedule(frames, fref, vdd, lead, stage5_delay, reference_lead):
    """PWL sources for a train of frames, and the frame boundaries.

    frames holds (code, delay) pairs. Each frame drives three ring cycles of fb, the third of
    which is the window cycle, and a reference edge placed so that ref_g would follow fb_g by
    about delay. The code changes just after a frame starts, so the whole frame before it
    holds the previous code.
    """
    if not frames:
        raise MeasurementError("no frames to schedule")
    period = 1 / fref
    cycle = period / 8
    ramp = EDGE / 0.8
    stage5 = [(0, vdd)]
    count8 = [(0, 0)]
    reference = [(0, 0)]
    levels = {bit: [(0, vdd * (frames[0][0] >> bit & 1))] for bit in range(BITS)}
    starts = []
    for index, (code, delay) in enumerate(frames):
        start = lead + index * period
        window = start + period / 2
        starts.append(start)

        # fb rises stage5_delay after stage 5's input falls
        for offset in (-2, -1, 0):
            fall = window + offset * cycle - stage5_delay
            rise = fall + cycle / 2
            stage5 += [(fall - ramp / 2, vdd), (fall + ramp / 2, 0), (rise - ramp / 2, 0), (rise + ramp / 2, vdd)]

        # count8 follows the fb fall before the window cycle and the one after it, through buf_2
        # about as late as the select counter's clock-to-q
        for at, before, after in ((window - cycle / 2, 0, vdd), (window + cycle / 2, vdd, 0)):
            count8 += [(at, before), (at + ramp, after)]

        # reference edge, high for half a reference period
        rise = window + delay - reference_lead
        reference += [(rise - ramp / 2, 0), (rise + ramp / 2, vdd), (rise + period / 2 - ramp / 2, vdd),
                      (rise + period / 2 + ramp / 2, 0)]

        # trim code
        if index:
            change = start + CODE_DELAY
            for bit, points in levels.items():
                points += [(change, points[-1][1]), (change + ramp, vdd * (code >> bit & 1))]

    text = pwl("reference", "ref_source", reference) + pwl("stage5", "n4_source", stage5)
    text += pwl("count8_level", "count8_level", count8)
    for bit, points in levels.items():
        text += pwl(f"trim{bit}_level", f"trim{bit}_level", points)
    stop = lead + len(frames) * period + cycle
    return text, starts, stop


def _column(data, name):
    if name not in data:
        raise MeasurementError(f"the offset record has no column {name}")
    return np.asarray(data[name], dtype=float)


def _one(edges, low, high, name, start):
    inside = edges[(edges > low) & (edges < high)]
    if inside.size != 1:
        raise MeasurementError(f"the frame at {start:.6e} s holds {inside.size} {name} edges, not one")
    return float(inside[0])


def frame_records(data, vdd, fref, starts):
    """Edges, flags, decision and pump charge of every frame."""
    time = _column(data, "time")
    half = vdd / 2
    period = 1 / fref
    cycle = period / 8
    rising = {name: crossings(time, _column(data, f"v({name})"), half, True)
              for name in ("fb", "ref_g", "fb_g", "win", "rs", "inj", "own")}
    falling = {name: crossings(time, _column(data, f"v({name})"), half, False) for name in ("n1", "own1")}
    current = _column(data, "i(vc_source)")
    if time[-1] < starts[-1] + period:
        raise MeasurementError("the record ends before the last frame")

    records = []
    for start in starts:
        stop = start + period
        opening = _one(rising["win"], start, stop, "window", start)
        fb = _one(rising["fb"], opening - cycle / 2, opening + cycle / 2, "window fb", start)
        before = _one(rising["fb"], fb - 1.5 * cycle, fb - 0.5 * cycle, "earlier fb", start)
        n1_before = _one(falling["n1"], before, before + cycle / 2, "earlier n1", start)
        n1 = _one(falling["n1"], opening, fb + cycle / 2, "window n1", start)
        own1 = _one(falling["own1"], fb, fb + cycle / 2, "replica", start)
        ref_g = _one(rising["ref_g"], opening - cycle / 2, fb + cycle, "ref_g", start)
        fb_g = _one(rising["fb_g"], opening - cycle / 2, fb + cycle, "fb_g", start)
        shaped = rising["rs"][(rising["rs"] > start) & (rising["rs"] < fb + cycle)]

        # flags and decision are held until the next frame
        held = stop - cycle
        level = {name: float(np.interp(held, time, _column(data, f"v({name})")))
                 for name in ("bb", "early", "late_first")}
        for name, value in level.items():
            if min(value, vdd - value) > 0.1 * vdd:
                raise MeasurementError(f"{name} sits at {value:.3f} V at the end of the frame at {start:.6e} s")
        records.append({
            "start": start,
            "delay": ref_g - fb_g,
            "error": (n1 - fb) - (n1_before - before),
            "replica": (own1 - fb) - (n1_before - before),
            "charge": window_mean(time, current, start, stop) * period,
            "bb": int(level["bb"] > half),
            "early": int(level["early"] > half),
            "at_opening": int(shaped.size > 0 and shaped[0] <= opening),
            "late_first": int(level["late_first"] > half),
        })
    return records


def usable(record):
    """A frame in which the reference itself injected, after the window opened."""
    return not (record["early"] or record["late_first"] or record["at_opening"])


def charge_curve(records):
    """(delay, charge) points of frames that injected, sorted by delay, with charge falling."""
    points = sorted((record["delay"], record["charge"]) for record in records if usable(record))
    if len(points) < 3:
        raise MeasurementError(f"only {len(points)} curve frames injected without early or late_first")
    delays = np.array([point[0] for point in points])
    charges = np.array([point[1] for point in points])
    if np.any(np.diff(delays) <= 0):
        raise MeasurementError("two curve frames have the same delay")
    if np.any(np.diff(charges) >= 0):
        raise MeasurementError("the pump charge does not fall as the reference comes later")
    return delays, charges


def on_curve(delays, charges, delay):
    """Charge at a delay inside the curve."""
    if not delays[0] <= delay <= delays[-1]:
        raise MeasurementError(f"delay {delay * 1e12:+.1f} ps lies outside the curve's"
                               f" {delays[0] * 1e12:+.1f} to {delays[-1] * 1e12:+.1f} ps")
    return float(np.interp(delay, delays, charges))


def zero_of(delays, charges, shift):
    """Delay at which the curve plus shift crosses zero.

    A zero earlier than every injecting frame is -inf (the loop would sit in early frames), and
    one later than every injecting frame is +inf (late would win).
    """
    values = charges + shift
    if values[0] < 0:
        return -np.inf
    if values[-1] > 0:
        return np.inf
    return float(np.interp(0.0, values[::-1], delays[::-1]))


def code_charges(delays, charges, measured):
    """Trim charge of every code against the curve's code, from the bit codes by superposition.

    measured maps a code to the (delay, charge) of one of its frames. The codes 0 and 2^i give
    the bits; the others only check the sum.
    """
    needed = [0] + [1 << bit for bit in range(BITS)]
    missing = [code for code in needed if code not in measured and code != MID_CODE]
    if missing:
        raise MeasurementError(f"no frame for codes {missing}")
    shift = {MID_CODE: 0.0}
    for code, (delay, charge) in measured.items():
        shift[code] = charge - on_curve(delays, charges, delay)
    weights = [shift[1 << bit] - shift[0] for bit in range(BITS)]
    total = {code: shift[0] + sum(weights[bit] for bit in range(BITS) if code >> bit & 1) for code in CODES}
    misfit = {code: shift[code] - total[code] for code in measured}
    return total, misfit, weights


def zero_delays(delays, charges, shifts):
    """Zero-charge delay of every code."""
    return {code: zero_of(delays, charges, shift) for code, shift in shifts.items()}


def search(decide):
    """The logic's five-bit search: each trial bit stays unless the trial frame votes lower.

    decide(code) gives (bb, early, late_first) of the loop settled at that code. An early
    frame casts no vote, and a tie keeps the trial bit. A late_first frame votes higher.
    """
    decided = 0
    trials = []
    for bit in range(BITS - 1, -1, -1):
        trial = decided | 1 << bit
        bb, early, late_first = decide(trial)
        lower = bool(bb) and not late_first
        trials.append((trial, bb, early, late_first))
        if early or not lower:
            decided = trial
    return decided, trials


def trim_steps(zeros, codes=CODES):
    """Zero-charge delay lost at each code step, over every pair of neighbouring codes."""
    codes = list(codes)
    missing = [code for code in codes if code not in zeros or not np.isfinite(zeros[code])]
    if missing:
        raise MeasurementError(f"no finite zero-charge delay for codes {missing}")
    return np.array([zeros[low] - zeros[high] for low, high in zip(codes[:-1], codes[1:])])


def worst(values):
    """Largest magnitude of a list of signed values, with its sign."""
    values = list(values)
    if not values:
        raise MeasurementError("nothing to take the worst of")
    if not all(np.isfinite(value) for value in values):
        raise MeasurementError("a value is not finite")
    return max(values, key=abs)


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
    text, starts, stop = schedule(frames, fref, corner["vdd"], OFFSET_LEAD, STAGE5_DELAY,
                                                 REFERENCE_LEAD)
    (folder / "stimulus.spice").write_text(text)
    step = 1 / (TARGET_RATIO * fref) / OFFSET_STEPS
    spice.run(DECKS / "offset.sp", folder, {"band": band, "vc": f"{vctrl:.4f}", "stop": f"{stop:.5e}",
                                            "tstep": f"{step:.4e}"})
    data = measure.read_wrdata(folder / "offset.data")

    # the first frame arms the reference path and is not used
    records = frame_records(data, corner["vdd"], fref, starts)[1:]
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
    frames = [(MID_CODE, placement) for placement in OFFSET_CURVE]
    for code in OFFSET_CODES:
        frames += [(code, 0.0)] * 2
    records = offset_run(corner, fref, band, vctrl, f"offset_curve_{fref / 1e6:.0f}", frames)
    curve = records[:len(OFFSET_CURVE)]
    for record in curve:
        flags = [name for name in ("early", "late_first", "at_opening") if record[name]]
        say(f"{label}: code 16, delay {record['delay'] * 1e12:+7.2f} ps, charge {record['charge'] * 1e15:+.3f} fC,"
            f" error at n1 {record['error'] * 1e12:+7.2f} ps, bb {record['bb']} {' '.join(flags)}")
    delays, charges = charge_curve(curve)

    # error at n1 against delay, and where each delay is placed
    good = [record for record in records if usable(record)]
    slope, intercept = np.polyfit([record["delay"] for record in good], [record["error"] for record in good], 1)
    replica = [record["replica"] for record in good]
    say(f"{label}: error at n1 {slope:.3f} ps per ps of delay, {intercept * 1e12:+.2f} ps at zero delay;"
        f" replica against stage 1's own edge {min(replica) * 1e12:+.2f} to {max(replica) * 1e12:+.2f} ps")
    pairs = sorted((record["delay"], record["placement"]) for record in curve if usable(record))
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
        if not usable(record):
            raise BenchError(f"{label}: the frame of code {code} did not inject from the reference")
        measured[code] = (record["delay"], record["charge"])
    shifts, misfit, weights = code_charges(delays, charges, measured)
    zeros = zero_delays(delays, charges, shifts)
    lsb = (shifts[0] - shifts[31]) / 31
    checks = [code for code in OFFSET_CODES if code & (code - 1)]
    say(f"{label}: bit charges " + ", ".join(f"{-weight / lsb:.3f}" for weight in weights) + " LSB"
        + ("; measured codes less the sum of their bits " + ", ".join(f"{code}: {misfit[code] / lsb:+.3f}" for code in checks)
           + " LSB" if checks else ""))
    say(f"{label}: zero-charge delay of codes 0 to 31: "
        + " ".join(f"{zeros[code] * 1e12:+.1f}" for code in CODES) + " ps")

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
        final, trials = search(predicted)
        wanted = [trial for trial, *_ in trials if trial not in decisions]
        if final not in decisions and final not in wanted:
            wanted.append(final)
        if not wanted:
            break
        frames = [(MID_CODE, placement(settled(code))) for code in wanted]
        for code, record in zip(wanted, offset_run(corner, fref, band, vctrl,
                                                   f"offset_search_{fref / 1e6:.0f}_{round_index}", frames)):
            decisions[code] = (record["bb"], record["early"], record["late_first"])
            placed[code] = record
    else:
        raise BenchError(f"{label}: the search's trials still moved after {OFFSET_ROUNDS} rounds")
    final, trials = search(lambda code: decisions[code])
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
