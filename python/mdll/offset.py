"""Offset trim against the sampler"""

import numpy as np

from mdll.measure import MeasurementError, crossings
from mdll.pump import window_mean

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
