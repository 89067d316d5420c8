"""Held-code loop run figures"""

import numpy as np

from mdll.measure import MeasurementError


def correction(errors, vctrl, settle_frames, threshold, spread_limit):
    """Whether the loop corrected its starting phase error with the right sign.

    errors holds the output phase error of each frame after injection starts (positive when the
    injected period is long, so the ring runs fast) and vctrl the control voltage at the start of
    each frame. The error must move towards its settled mean over settle_frames and vctrl must
    move against the first error: a fast ring slows down. The frames from settle_frames on must
    lie within spread_limit of each other. A start within threshold of the settled error asks for
    no correction.
    """
    errors = np.asarray(errors, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if errors.ndim != 1 or errors.shape != vctrl.shape:
        raise MeasurementError("errors and vctrl must be vectors of one length")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(vctrl))):
        raise MeasurementError("errors or vctrl hold a value that is not finite")
    if not 4 <= settle_frames < errors.size - 4:
        raise MeasurementError(f"{errors.size} frames leave no settled stretch after {settle_frames}")
    if not (threshold > 0 and spread_limit > 0):
        raise MeasurementError(f"threshold {threshold} and spread_limit {spread_limit} must be positive")

    settled = float(errors[settle_frames:].mean())
    first = float(errors[0] - settled)
    last = float(np.abs(errors[settle_frames - 2:settle_frames] - settled).max())
    spread = float(np.ptp(errors[settle_frames:]))
    moved = float(vctrl[settle_frames] - vctrl[0])
    ok = spread < spread_limit
    if abs(first) >= threshold:
        ok = ok and bool(np.sign(moved) == -np.sign(first) and last < abs(first) / 2)
    return {"ok": ok, "first": first, "settled": settled, "last": last, "moved": moved, "spread": spread}


def edge_count(edges, start, stop):
    """Rising edges of a divided clock inside a window."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasurementError("edges must be a vector of finite times")
    if not stop > start:
        raise MeasurementError(f"window {start} to {stop} s is empty")
    return int(np.count_nonzero((edges >= start) & (edges < stop)))
