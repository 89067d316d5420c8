"""Holdover measurements"""

import fnmatch
from pathlib import Path

import numpy as np

from mdll.measure import MeasurementError, crossings


def _edges(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasurementError("edges must be a vector of times")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError("an edge time is not finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("edge times do not increase")
    return edges


def frame_period(edges, first, last):
    """Mean period between two edges given by index, last after first."""
    edges = _edges(edges)
    if not (0 <= first < last < edges.size):
        raise MeasurementError(f"edges {first} to {last} are not inside the {edges.size} edges")
    return float((edges[last] - edges[first]) / (last - first))


def period_errors(edges, start, stop, locked):
    """Error of every period from the edge at start to stop, against locked, as (times, errors).

    Each period is given at the edge that ends it. The interval from the last edge to stop
    counts as one more period when it is already longer than locked, so an output that stops
    gives a large error instead of nothing.
    """
    edges = _edges(edges)
    if not locked > 0:
        raise MeasurementError(f"locked period {locked} must be positive")
    if not start < stop:
        raise MeasurementError(f"window {start} to {stop} s is empty")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2:
        raise MeasurementError(f"only {inside.size} edges between {start:.4e} and {stop:.4e} s")
    if not np.isclose(inside[0], start, rtol=0, atol=1e-15):
        raise MeasurementError(f"no edge at the start {start:.6e} s of the window")

    # whole periods, then the open tail
    times = inside[1:]
    lengths = np.diff(inside)
    tail = stop - inside[-1]
    if tail > locked:
        times = np.append(times, stop)
        lengths = np.append(lengths, tail)
    return times, (lengths - locked) / locked


def worst_period_error(edges, start, stop, locked):
    """Largest period error magnitude in percent, its signed value and its time."""
    times, errors = period_errors(edges, start, stop, locked)
    index = int(np.argmax(np.abs(errors)))
    return float(100 * abs(errors[index])), float(100 * errors[index]), float(times[index])


def runt_pulses(time, value, vdd, start=None, stop=None):
    """Pulses that cross 20% of the swing but not 80%, in either direction.

    Returns a list of (time, direction): the 20% crossing that starts a high-going runt, or
    the 80% crossing that starts a low-going one.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be vectors of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("time or value holds a sample that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    if not vdd > 0:
        raise MeasurementError(f"swing {vdd} V must be positive")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start} to {stop} s does not lie inside the record")

    # cut the record to the window
    keep = (time >= start) & (time <= stop)
    time, value = time[keep], value[keep]
    low, high = 0.2 * vdd, 0.8 * vdd
    events = sorted(
        [(t, "low", +1) for t in crossings(time, value, low, True)]
        + [(t, "low", -1) for t in crossings(time, value, low, False)]
        + [(t, "high", +1) for t in crossings(time, value, high, True)]
        + [(t, "high", -1) for t in crossings(time, value, high, False)]
    )

    # follow the level through the crossings
    state = "low" if value[0] <= low else "high" if value[0] >= high else "middle"
    began = None
    found = []
    for moment, threshold, way in events:
        if threshold == "low" and way > 0:
            if state == "low":
                state, began = "rising", moment
        elif threshold == "low" and way < 0:
            if state == "rising":
                found.append((began, "high-going"))
            state = "low"
        elif threshold == "high" and way < 0:
            if state == "high":
                state, began = "falling", moment
        else:
            if state == "falling":
                found.append((began, "low-going"))
            state = "high"
    return found


def injected_outputs(out_edges, fb_rises, openings):
    """Index of the output edge that carries each window's injected edge.

    In a window the first fb rise is the ring's own edge, which the multiplexer discards, and
    the next fb rise is the injected edge after it has gone once round the ring. The output
    edge is the first one after that fb rise, so the output buffer's delay must stay under a
    ring period.
    """
    out_edges = _edges(out_edges)
    fb_rises = _edges(fb_rises)
    openings = _edges(openings)
    if out_edges.size == 0 or fb_rises.size == 0 or openings.size == 0:
        raise MeasurementError("no output edges, fb rises or window openings")
    indices = []
    for opening in openings:
        after = np.searchsorted(fb_rises, opening, side="right")
        if after + 1 >= fb_rises.size:
            raise MeasurementError(f"the window at {opening:.6e} s has no injected fb rise after it")
        injected = fb_rises[after + 1]
        index = int(np.searchsorted(out_edges, injected, side="right"))
        if index >= out_edges.size:
            raise MeasurementError(f"no output edge follows the injected fb rise at {injected:.6e} s")
        indices.append(index)
    if np.any(np.diff(indices) <= 0):
        raise MeasurementError("two windows map to one output edge")
    return np.array(indices)


def frame_worst(times, errors, start, stop, period):
    """Signed error of largest magnitude in each slot of one period from start to stop; nan where a slot is empty."""
    times = _edges(times)
    errors = np.asarray(errors, dtype=float)
    if errors.shape != times.shape or not np.all(np.isfinite(errors)):
        raise MeasurementError("errors must be finite and match the times")
    if not period > 0 or not start < stop:
        raise MeasurementError(f"slots of {period} s from {start} to {stop} s are empty")
    worst = []
    for index in range(int(np.ceil((stop - start) / period))):
        inside = (times > start + index * period) & (times <= start + (index + 1) * period)
        worst.append(float(errors[inside][np.argmax(np.abs(errors[inside]))]) if np.any(inside) else float("nan"))
    return np.array(worst)


def free_period(edges, start, stop):
    """Mean period of the edges from start to stop, which must hold at least two periods."""
    edges = _edges(edges)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise MeasurementError(f"only {inside.size} edges between {start:.4e} and {stop:.4e} s")
    return float((inside[-1] - inside[0]) / (inside.size - 1))


def initial_solution(text, excluded=()):
    """Node voltages of the operating point that an ngspice transient prints at its start.

    Branch currents and nodes that match one of the excluded patterns (fnmatch) are left out.
    """
    lines = text.splitlines()
    try:
        start = lines.index("Initial Transient Solution")
    except ValueError:
        raise MeasurementError("the log holds no initial transient solution") from None
    values = {}
    for line in lines[start + 1:]:
        parts = line.split()
        if not parts or set(parts[0]) <= {"-"} or parts[0] == "Node":
            if values and not parts:
                break
            continue
        if len(parts) != 2:
            raise MeasurementError(f"a line of the initial solution cannot be read: {line!r}")
        name, value = parts
        try:
            number = float(value)
        except ValueError:
            raise MeasurementError(f"a line of the initial solution cannot be read: {line!r}") from None
        if not np.isfinite(number):
            raise MeasurementError(f"node {name} has no finite voltage")
        if "#" in name or any(fnmatch.fnmatchcase(name, pattern) for pattern in excluded):
            continue
        values[name] = number
    if not values:
        raise MeasurementError("the initial transient solution lists no node")
    return values


def state_commands(nodes, path):
    """A .save line for the state nodes, and ngspice commands that print their last values to path."""
    nodes = list(nodes)
    if not nodes:
        return "", ""
    saved = [f"v({node})" for node in nodes]
    lines = [".save " + " ".join(saved[index:index + 8]) for index in range(0, len(saved), 8)]
    commands = ["let state_last = length(time) - 1", "let state_time = time[state_last]"]
    commands += [f"let state_{index} = v({node})[state_last]" for index, node in enumerate(nodes)]
    commands.append(f"print state_time > {path}")
    names = [f"state_{index}" for index in range(len(nodes))]
    commands += [f"print {' '.join(names[index:index + 16])} >> {path}" for index in range(0, len(names), 16)]
    return "\n".join(lines) + "\n", "\n".join(commands) + "\n"


def read_state(path, nodes, stop, tolerance=1e-12):
    """Node voltages that state_commands printed, as node: volts; the record must end at stop."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            if not equals:
                raise ValueError
            number = float(value)
        except ValueError:
            raise MeasurementError(f"{path} holds a line that cannot be read: {line!r}") from None
        if not np.isfinite(number):
            raise MeasurementError(f"{path} holds a value that is not finite: {line!r}")
        values[name.strip()] = number
    if "state_time" not in values or abs(values["state_time"] - stop) > tolerance:
        raise MeasurementError(f"{path} does not hold the state at {stop:.6e} s")
    missing = [node for index, node in enumerate(nodes) if f"state_{index}" not in values]
    if missing:
        raise MeasurementError(f"{path} holds no value for {len(missing)} nodes, {missing[0]} first")
    return {node: values[f"state_{index}"] for index, node in enumerate(nodes)}


def injected_frames(time, out, fb, window, early, late_first, vdd, period, rises):
    """Each whole frame that ends at the injected edge of one of the reference rises.

    time and the four waves are the record; out, fb and window are read at half swing, and the
    flags a ring period and three quarters after each opening. Returns one dict a frame with its
    mean output period, its injected period less the mean of the other seven (nan unless the
    frame holds exactly eight periods) and its flags.
    """
    time = np.asarray(time, dtype=float)
    ring = period / 8
    out_edges = crossings(time, out, vdd / 2)
    fb_edges = crossings(time, fb, vdd / 2)
    openings = crossings(time, window, vdd / 2)
    near = []
    for rise in rises:
        inside = openings[(openings >= rise - ring) & (openings < rise + ring)]
        if inside.size and inside[0] < time[-1] - 2.5 * ring:
            near.append(float(inside[0]))
    if len(near) < 2:
        raise MeasurementError("fewer than two windows near the reference rises")
    inject = injected_outputs(out_edges, fb_edges, near)
    lengths = np.diff(out_edges)
    frames = []
    for opening, first, last in zip(near[1:], inject[:-1], inject[1:]):
        after = opening + 1.75 * ring
        frames.append({"period": frame_period(out_edges, first, last),
                       "residual": float(lengths[last - 1] - np.mean(lengths[first:last - 1]))
                       if last - first == 8 else float("nan"),
                       "early": int(np.interp(after, time, early) > vdd / 2),
                       "late_first": int(np.interp(after, time, late_first) > vdd / 2)})
    return frames
