"""Waveform measurements"""

from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} is missing")
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise MeasurementError(f"{path} has no header line")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasurementError(f"{path} holds a line that is not numbers: {error}") from None
    if data.shape[0] < 2:
        raise MeasurementError(f"{path} holds fewer than two samples")
    if data.shape[1] != len(header):
        raise MeasurementError(f"{path} has {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise MeasurementError(f"{path} has a time column that goes backwards")

    # keep the later of two samples at one time, as ngspice writes at event breakpoints
    data = data[np.concatenate((steps > 0, [True]))]
    if data.shape[0] < 2:
        raise MeasurementError(f"{path} holds fewer than two distinct times")
    return {name: data[:, index] for index, name in enumerate(header)}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, linearly interpolated between samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasurementError("time and value must be vectors of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("time or value holds a sample that is not finite")
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0 = value[index]
    v1 = value[index + 1]
    fraction = (level - v0) / (v1 - v0)
    return time[index] + fraction * (time[index + 1] - time[index])


def periods(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasurementError("fewer than two edges")
    return np.diff(edges)


def frequency(time, value, level, start, stop):
    """Mean frequency from the rising edges that fall between start and stop."""
    edges = crossings(time, value, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasurementError(f"only {edges.size} rising edges between {start} and {stop}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def _edge_vector(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise MeasurementError(f"{name} must be a vector of edge times")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError(f"{name} holds a time that is not finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name} does not increase")
    return edges


def injected_edges(out_edges, ref_edges, delay_max):
    """Index of the output edge that each reference edge injects."""
    out_edges = _edge_vector(out_edges, "output edges")
    ref_edges = _edge_vector(ref_edges, "reference edges")
    if not delay_max > 0:
        raise MeasurementError(f"delay_max {delay_max} must be positive")

    # find the next output edge
    index = np.searchsorted(out_edges, ref_edges, side="right")
    beyond = index >= out_edges.size
    delay = np.where(beyond, np.inf, out_edges[np.minimum(index, out_edges.size - 1)] - ref_edges)
    missing = np.nonzero(delay > delay_max)[0]
    if missing.size:
        raise MeasurementError(
            f"reference edge at {ref_edges[missing[0]]:.6e} s has no output edge within {delay_max:.3e} s"
        )

    # reject shared output edges
    shared = np.nonzero(np.diff(index) == 0)[0]
    if shared.size:
        raise MeasurementError(
            f"reference edges at {ref_edges[shared[0]]:.6e} and {ref_edges[shared[0] + 1]:.6e} s "
            f"map to one output edge"
        )
    return index


def frame_errors(out_edges, inject_index, start, stop, least=8):
    """Injected period less the mean of the other seven, for each frame inside start and stop."""
    out_edges = _edge_vector(out_edges, "output edges")
    inject_index = np.asarray(inject_index)
    if inject_index.ndim != 1 or not np.issubdtype(inject_index.dtype, np.integer):
        raise MeasurementError("inject_index must be a vector of integer indices")
    if inject_index.size and (inject_index[0] < 0 or inject_index[-1] >= out_edges.size):
        raise MeasurementError("inject_index points outside the output edges")
    if np.any(np.diff(inject_index) <= 0):
        raise MeasurementError("inject_index does not increase")

    # keep whole frames in window
    first = inject_index[:-1]
    last = inject_index[1:]
    inside = (out_edges[first] >= start) & (out_edges[last] <= stop)
    first = first[inside]
    last = last[inside]
    wrong = np.nonzero(last - first != 8)[0]
    if wrong.size:
        raise MeasurementError(
            f"frame from {out_edges[first[wrong[0]]]:.6e} s holds {last[wrong[0]] - first[wrong[0]]} periods, not 8"
        )
    if first.size < least:
        raise MeasurementError(f"only {first.size} whole frames between {start} and {stop}, {least} needed")

    # compare injected and other periods
    period = np.diff(out_edges)
    frames = period[first[:, None] + np.arange(8)]
    return frames[:, 7] - frames[:, :7].mean(axis=1)


def static_phase_error(out_edges, inject_index, start, stop):
    """Mean static phase error in seconds (positive when the injected period is long) and the frame count."""
    errors = frame_errors(out_edges, inject_index, start, stop)
    return float(errors.mean()), int(errors.size)


def phase_settled(out_edges, inject_index, start, stop, tolerance):
    """True when every frame's phase error lies within tolerance of their mean."""
    if not tolerance > 0:
        raise MeasurementError(f"tolerance {tolerance} must be positive")
    errors = frame_errors(out_edges, inject_index, start, stop)
    return bool(np.all(np.abs(errors - errors.mean()) <= tolerance))


def reference_spur_dbc(out_edges, ref_period, start, stop):
    """Output phase component at the reference frequency, in dBc."""
    out_edges = _edge_vector(out_edges, "output edges")
    if not ref_period > 0:
        raise MeasurementError(f"reference period {ref_period} must be positive")

    # trim to whole frames
    edges = out_edges[(out_edges >= start) & (out_edges <= stop)]
    frames = edges.size // 8
    if frames < 16:
        raise MeasurementError(f"only {frames} frames of edges between {start} and {stop}, 16 needed")
    edges = edges[: 8 * frames]

    # fit the mean clock
    n = np.arange(edges.size, dtype=float)
    slope, offset = np.polyfit(n, edges - edges[0], 1)
    error = edges - edges[0] - (offset + slope * n)

    # Refuse an output more than 1% off 8 x f_ref, because its component at every eighth edge
    # would then not lie at f_ref.
    if abs(8 * slope / ref_period - 1) > 0.01:
        raise MeasurementError(
            f"output period {slope:.4e} s is not an eighth of the reference period {ref_period:.4e} s"
        )

    # take the f_ref component
    component = abs(np.mean(error * np.exp(-2j * np.pi * n / 8)))
    # Floor the component at the resolution of the edge times, so that a clean clock gives a very low
    # figure instead of the logarithm of zero.
    component = max(component, np.finfo(float).eps * np.max(np.abs(edges)))
    return float(20 * np.log10(2 * np.pi * component / slope))


def word_at(time, bit_columns, at_time, level, swing=None):
    """Digital word, MSB first, read from analog bit waveforms at one instant."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("time must be an increasing vector")
    if len(bit_columns) == 0:
        raise MeasurementError("no bit columns")
    if not time[0] <= at_time <= time[-1]:
        raise MeasurementError(f"{at_time} s lies outside the record {time[0]} to {time[-1]} s")

    # The default swing assumes rail-to-rail logic that switches at half of it.
    if swing is None:
        swing = 2 * level
    if not swing > 0:
        raise MeasurementError(f"swing {swing} V must be positive")

    # read each bit, MSB first
    word = 0
    for position, column in enumerate(bit_columns):
        column = np.asarray(column, dtype=float)
        if column.shape != time.shape:
            raise MeasurementError(f"bit column {position} does not match the time vector")
        value = np.interp(at_time, time, column)
        if not np.isfinite(value):
            raise MeasurementError(f"bit column {position} is not finite at {at_time} s")
        if abs(value - level) < 0.2 * swing:
            raise MeasurementError(f"bit column {position} is at {value:.3f} V at {at_time} s, mid-edge")
        word = 2 * word + int(value > level)
    return word


def average_power(time, current, vdd, start, stop):
    """Mean power in watts drawn from a supply whose current ngspice reports into its plus terminal."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise MeasurementError("time and current must be vectors of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasurementError("time or current holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    if not vdd > 0:
        raise MeasurementError(f"supply {vdd} V must be positive")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start} to {stop} s does not lie inside the record")

    # cut the record to window
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, current)

    # integrate by trapezoid
    charge = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid))
    power = -vdd * charge / (stop - start)
    if power <= 0:
        raise MeasurementError(
            f"supply power {power:.4e} W is not positive, so the current's sign or source is wrong"
        )
    return float(power)


def read_vcd(path):
    """Single-bit signals of a VCD file as name: (times in seconds, values 0, 1 or -1 for x and z)."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} is missing")
    scale = None
    names = {}
    changes = {}
    now = 0
    in_header = True
    with open(path) as handle:
        tokens = handle.read().split()
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if in_header:
            if token == "$timescale":
                text = []
                index += 1
                while tokens[index] != "$end":
                    text.append(tokens[index])
                    index += 1
                joined = "".join(text)
                digits = joined.rstrip("munpfs")
                unit = joined[len(digits):]
                if unit not in units or not digits.isdigit():
                    raise MeasurementError(f"{path} has a timescale that cannot be read: {joined}")
                scale = int(digits) * units[unit]
            elif token == "$var":
                fields = tokens[index + 1:index + 6]
                if len(fields) < 5 or fields[4] != "$end" or fields[1] != "1":
                    raise MeasurementError(f"{path} has a $var that is not one bit: {' '.join(fields)}")
                names[fields[2]] = fields[3]
                changes[fields[3]] = []
                index += 5
            elif token == "$enddefinitions":
                in_header = False
                now = 0
            index += 1
            continue
        if token.startswith("#"):
            if not token[1:].isdigit():
                raise MeasurementError(f"{path} has a time that cannot be read: {token}")
            now = int(token[1:])
        elif token in ("$dumpvars", "$end", "$dumpall"):
            pass
        elif token[0] in "01xXzZ" and token[1:] in names:
            value = {"0": 0, "1": 1}.get(token[0], -1)
            changes[names[token[1:]]].append((now, value))
        else:
            raise MeasurementError(f"{path} has a line that cannot be read: {token}")
        index += 1
    if scale is None or in_header:
        raise MeasurementError(f"{path} is not a complete VCD file")
    result = {}
    for name, pairs in changes.items():
        if not pairs:
            raise MeasurementError(f"{path} holds no value for {name}")
        times = np.array([pair[0] for pair in pairs], dtype=float) * scale
        values = np.array([pair[1] for pair in pairs], dtype=int)
        result[name] = (times, values)
    return result


def level_at(signal, at_time):
    """Value of a VCD signal at one instant; an unknown value or a time before the record fails."""
    times, values = signal
    index = np.searchsorted(times, at_time, side="right") - 1
    if index < 0:
        raise MeasurementError(f"no value recorded before {at_time:.4g} s")
    if values[index] < 0:
        raise MeasurementError(f"the value at {at_time:.4g} s is unknown")
    return int(values[index])


def word_from_vcd(signals, names, at_time):
    """Word of VCD signals, most significant first, at one instant."""
    word = 0
    for name in names:
        if name not in signals:
            raise MeasurementError(f"signal {name} is not in the record")
        word = 2 * word + level_at(signals[name], at_time)
    return word


def rises(signal):
    """Times at which a VCD signal goes from 0 to 1."""
    times, values = signal
    previous = np.concatenate(([-1], values[:-1]))
    return times[(values == 1) & (previous == 0)]


def runts(time, value, vdd):
    """Pulses that cross 20% of the swing but not 80%, in either direction."""
    low, high = 0.2 * vdd, 0.8 * vdd
    events = sorted(
        [(t, "low", "up") for t in crossings(time, value, low, True)]
        + [(t, "low", "down") for t in crossings(time, value, low, False)]
        + [(t, "high", "up") for t in crossings(time, value, high, True)]
        + [(t, "high", "down") for t in crossings(time, value, high, False)]
    )
    count = 0
    level = "low" if value[0] < low else "high" if value[0] > high else None
    for _, threshold, direction in events:
        if threshold == "low" and direction == "down":
            if level == "low_leaving":
                count += 1
            level = "low"
        elif threshold == "low" and direction == "up":
            level = "low_leaving" if level == "low" else level
        elif threshold == "high" and direction == "up":
            if level == "high_leaving":
                count += 1
            level = "high"
        else:
            level = "high_leaving" if level == "high" else level
    return count


def edges_between(edges, start, stop):
    """Edge times inside start <= t < stop."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasurementError("edges must be a vector of times")
    if not start < stop:
        raise MeasurementError(f"window {start} to {stop} s is empty")
    return edges[(edges >= start) & (edges < stop)]


def first_between(edges, start, stop):
    """First edge inside start <= t < stop, or nan when there is none."""
    inside = edges_between(edges, start, stop)
    return float(inside[0]) if inside.size else float("nan")


def whole_windows(time, window, level):
    """Open and close times of every window that opens and closes inside the record."""
    opens = crossings(time, window, level, True)
    closes = crossings(time, window, level, False)
    pairs = []
    for opening in opens:
        later = closes[closes > opening]
        if later.size:
            pairs.append((float(opening), float(later[0])))
    if not pairs:
        raise MeasurementError("no window opens and closes inside the record")
    return pairs


def path_term(n1, ref_g, own, fb_g):
    """Ring path term (n1 - ref_g) - (own - fb_g) of one window, from four edge times."""
    times = np.array([n1, ref_g, own, fb_g], dtype=float)
    if not np.all(np.isfinite(times)):
        raise MeasurementError("an edge of the path term is missing")
    return float((n1 - ref_g) - (own - fb_g))


def replica_error(fb_rises, n1_falls, own_falls, windows, guard):
    """Median of the replica's fall minus n1's fall after each fb rise that is guard away from every window."""
    fb_rises = _edge_vector(fb_rises, "fb rises")
    n1_falls = _edge_vector(n1_falls, "n1 falls")
    own_falls = _edge_vector(own_falls, "replica falls")
    if not guard > 0:
        raise MeasurementError(f"guard {guard} must be positive")

    # pair the falls that follow each quiet fb rise
    differences = []
    for rise in fb_rises:
        if any(opening - guard < rise < closing + guard for opening, closing in windows):
            continue
        n1 = n1_falls[n1_falls > rise]
        own = own_falls[own_falls > rise]
        if n1.size and own.size and abs(own[0] - n1[0]) < guard:
            differences.append(own[0] - n1[0])
    if len(differences) < 3:
        raise MeasurementError(f"only {len(differences)} fb rises away from the windows")
    return float(np.median(differences))


def flag_boundary(offsets, flags):
    """Offset at which a flag turns from set (earlier offsets) to clear, and the step it was found in.

    Offsets are the reference's lead over the opening, signed, one a window; flags are 1 where the
    flag was set. Sets that overlap near the boundary give the middle of the overlap and its width.
    """
    offsets = np.asarray(offsets, dtype=float)
    flags = np.asarray(flags)
    if offsets.ndim != 1 or offsets.shape != flags.shape:
        raise MeasurementError("offsets and flags must be two vectors of one length")
    if offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise MeasurementError("the flag boundary needs at least two finite offsets")
    if not np.all((flags == 0) | (flags == 1)):
        raise MeasurementError("flags must be 0 or 1")
    set_offsets = offsets[flags == 1]
    clear_offsets = offsets[flags == 0]
    if set_offsets.size == 0 or clear_offsets.size == 0:
        raise MeasurementError("the offsets do not straddle the flag's boundary")

    # the boundary lies between the latest set and the earliest clear window
    latest_set = float(set_offsets.max())
    earliest_clear = float(clear_offsets.min())
    return (latest_set + earliest_clear) / 2, abs(earliest_clear - latest_set)


def lead_floor(ref_branch, fb_branch, setup):
    """Least window lead: the ref branch's delay less the fb branch's, medians over windows, plus the flag's set-up."""
    ref_branch = np.asarray(ref_branch, dtype=float)
    fb_branch = np.asarray(fb_branch, dtype=float)
    if ref_branch.size == 0 or ref_branch.shape != fb_branch.shape:
        raise MeasurementError("the branch delays must be two vectors of one length")
    if not (np.all(np.isfinite(ref_branch)) and np.all(np.isfinite(fb_branch)) and np.isfinite(setup)):
        raise MeasurementError("a branch delay or the set-up is missing")
    return float(np.median(ref_branch - fb_branch) + setup)

def detector_errors(ref_edges, ref_g_edges, fb_g_edges, reach, pair):
    """fb_g rise less ref_g rise at the detector for each reference edge, in seconds.

    ref_g must rise within reach after each reference edge, and fb_g within pair of that ref_g rise.
    """
    ref_edges = _edge_vector(ref_edges, "reference edges")
    ref_g_edges = _edge_vector(ref_g_edges, "ref_g edges")
    fb_g_edges = _edge_vector(fb_g_edges, "fb_g edges")
    if not (reach > 0 and pair > 0):
        raise MeasurementError(f"reach {reach} and pair {pair} must be positive")

    # ref_g rise that follows each reference edge
    errors = []
    for edge in ref_edges:
        after = ref_g_edges[(ref_g_edges > edge) & (ref_g_edges <= edge + reach)]
        if after.size == 0:
            raise MeasurementError(f"ref_g never rose within {reach:.3e} s of the reference edge at {edge:.6e} s")
        detector = after[0]

        # nearest fb_g rise
        nearest = fb_g_edges[np.argmin(np.abs(fb_g_edges - detector))]
        if abs(nearest - detector) > pair:
            raise MeasurementError(f"no fb_g rise within {pair:.3e} s of the ref_g rise at {detector:.6e} s")
        errors.append(nearest - detector)
    return np.array(errors)


def step_response(ref_edges, ref_g_edges, fb_g_edges, step_time, before, after, reach, pair):
    """Detector error of each frame around a reference phase step, keyed -before to after - 1.

    Frame 0 is the first reference edge at or after step_time.
    """
    ref_edges = _edge_vector(ref_edges, "reference edges")
    if int(before) != before or int(after) != after or before < 1 or after < 1:
        raise MeasurementError(f"before {before} and after {after} must be whole frame counts of at least 1")
    first = int(np.searchsorted(ref_edges, step_time))
    if first - before < 0 or first + after > ref_edges.size:
        raise MeasurementError(f"the record holds {first} reference edges before the step and"
                               f" {ref_edges.size - first} from it, {before} and {after} needed")
    chosen = ref_edges[first - before:first + after]
    errors = detector_errors(chosen, ref_g_edges, fb_g_edges, reach, pair)
    return {frame: float(error) for frame, error in zip(range(-before, after), errors)}


def response_error_pct(measured, model, step):
    """Largest difference of two step responses, each taken from its own mean before the step,
    as a percent of the step."""
    if not (np.isfinite(step) and step != 0):
        raise MeasurementError(f"step {step} must be finite and not zero")
    if sorted(measured) != sorted(model):
        raise MeasurementError("the two responses do not hold the same frames")
    frames = sorted(measured)
    ahead = [frame for frame in frames if frame < 0]
    following = [frame for frame in frames if frame >= 0]
    if not ahead or not following:
        raise MeasurementError("a response needs frames before and after the step")
    values = np.array([[measured[frame], model[frame]] for frame in frames], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a response holds a value that is not finite")

    # deviation of each from its own static error
    base = values[:len(ahead)].mean(axis=0)
    deviation = values[len(ahead):] - base
    return float(100 * np.max(np.abs(deviation[:, 0] - deviation[:, 1])) / abs(step))
