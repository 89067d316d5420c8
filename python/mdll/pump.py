"""Charge pump measurements"""

import numpy as np

from mdll.measure import MeasurementError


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
