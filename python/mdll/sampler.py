"""Bang-bang sampler measurements"""

import resource
import time

import numpy as np

from mdll import measure, spice
from mdll.measure import MeasurementError, crossings
from mdll.runs import DECKS, REFERENCE, TARGET_RATIO, run_folder, say

FULL_LEVEL = 0.1
DEADLINE = 3e-9


def _column(data, name):
    if name not in data:
        raise MeasurementError(f"the sampler record has no column {name}")
    return np.asarray(data[name], dtype=float)


def _charge(time, current, start, stop):
    inside = (time >= start) & (time <= stop)
    t = time[inside]
    i = current[inside]
    if t.size < 3:
        raise MeasurementError(f"fewer than three samples between {start:.6e} and {stop:.6e} s")
    return float(np.sum(np.diff(t) * (i[1:] + i[:-1]) / 2))


def frames(data, vdd, cycle):
    """One record for each window cycle: the compared edges, the decision and its timing."""
    time = _column(data, "time")
    samp = _column(data, "v(samp)")
    bb = _column(data, "v(bb)")
    inj = _column(data, "v(inj)")
    own = _column(data, "v(own)")
    if not vdd > 0 or not cycle > 0:
        raise MeasurementError("vdd and cycle must be positive")
    half = vdd / 2

    # pair each window opening with its closing
    opens = crossings(time, samp, half, True)
    closes = crossings(time, samp, half, False)
    if opens.size < 2:
        raise MeasurementError(f"only {opens.size} window openings in the record")
    inj_edges = crossings(time, inj, half, True)
    own_edges = crossings(time, own, half, True)

    records = []
    for index, opening in enumerate(opens):
        closing = closes[closes > opening]
        if not closing.size:
            raise MeasurementError(f"the window that opens at {opening:.6e} s never closes")
        closing = closing[0]
        inj_edge = inj_edges[(inj_edges > opening) & (inj_edges < closing)]
        own_edge = own_edges[(own_edges > opening) & (own_edges < closing)]
        if inj_edge.size != 1 or own_edge.size != 1:
            raise MeasurementError(
                f"the window at {opening:.6e} s holds {inj_edge.size} inj and {own_edge.size} own edges, not one each"
            )
        first = min(inj_edge[0], own_edge[0])

        # read the decision just before the next window, or at the end of the record
        until = opens[index + 1] if index + 1 < opens.size else time[-1]
        held = float(np.interp(until, time, bb))
        deadline = first + DEADLINE
        late = float(np.interp(min(deadline, until), time, bb))
        resolved = all(min(level, vdd - level) <= FULL_LEVEL * vdd for level in (held, late))
        records.append({
            "open": opening,
            "close": closing,
            "inj": inj_edge[0],
            "own": own_edge[0],
            "offset": inj_edge[0] - own_edge[0],
            "first": first,
            "until": until,
            "decision": int(held > half),
            "resolved": resolved,
        })
    return records


def settle_times(data, vdd, records):
    """Time from the first compared edge to bb at 90 percent of its swing, for each frame whose window moves bb."""
    time = _column(data, "time")
    bb = _column(data, "v(bb)")
    times = []
    for record in records:
        inside = (time >= record["first"]) & (time <= record["until"])
        t = time[inside]
        v = bb[inside]
        if t.size < 2:
            raise MeasurementError(f"no samples of bb after the edge at {record['first']:.6e} s")
        rising = crossings(t, v, vdd / 2, True)
        falling = crossings(t, v, vdd / 2, False)
        if not rising.size and not falling.size:
            continue
        final = v[-1] > vdd / 2
        level = (1 - FULL_LEVEL) * vdd if final else FULL_LEVEL * vdd
        reached = crossings(t, v, level, final)
        if not reached.size:
            raise MeasurementError(f"bb never settles after the edge at {record['first']:.6e} s")
        times.append(reached[-1] - record["first"])
    return np.array(times)


def outside_changes(data, vdd, records, cycle):
    """bb crossings that fall outside every window cycle, counted from the first window on."""
    time = _column(data, "time")
    bb = _column(data, "v(bb)")
    changes = np.sort(np.concatenate((crossings(time, bb, vdd / 2, True), crossings(time, bb, vdd / 2, False))))
    changes = changes[changes >= records[0]["open"]]
    opens = np.array([record["open"] for record in records])
    inside = np.zeros(changes.size, dtype=bool)
    for opening in opens:
        inside |= (changes >= opening) & (changes < opening + cycle)
    window_counts = [int(np.sum((changes >= opening) & (changes < opening + cycle))) for opening in opens]
    return int(np.sum(~inside)), max(window_counts)


def flip_point(offsets, decisions):
    """Offset at which the decision turns from 1 (inj first) to 0, and the width of any mixed band."""
    offsets = np.asarray(offsets, dtype=float)
    decisions = np.asarray(decisions)
    if offsets.ndim != 1 or offsets.shape != decisions.shape or offsets.size < 2:
        raise MeasurementError("offsets and decisions must be vectors of one length, two or more")
    if not np.all(np.isin(decisions, (0, 1))):
        raise MeasurementError("decisions must be 0 or 1")
    lowest = np.argmin(offsets)
    highest = np.argmax(offsets)
    if decisions[lowest] != 1 or decisions[highest] != 0:
        raise MeasurementError(
            f"bb is {decisions[lowest]} at {offsets[lowest] * 1e12:.2f} ps and {decisions[highest]} at "
            f"{offsets[highest] * 1e12:.2f} ps, not 1 and 0, so the sweep shows no flip of the right sign"
        )
    last_one = offsets[decisions == 1].max()
    first_zero = offsets[decisions == 0].min()
    return (last_one + first_zero) / 2, max(0.0, last_one - first_zero)


def sweeps(records):
    """Split the frames after the preset into the rising sweep, the falling sweep and the frames after it."""
    sweep = records[1:]
    offsets = np.array([record["offset"] for record in sweep])
    if offsets.size < 4:
        raise MeasurementError(f"only {offsets.size} sweep frames")
    turn = int(np.argmax(offsets))
    if turn == 0 or turn == offsets.size - 1:
        raise MeasurementError("the offsets do not rise and then fall")
    bottom = turn + 1 + int(np.argmin(offsets[turn + 1:]))
    return sweep[:turn + 1], sweep[turn + 1:bottom + 1], sweep[bottom + 1:]


def wrong_decisions(records):
    """Frames whose decision disagrees with the sign of inj minus own."""
    return sum(int(record["decision"] != (record["offset"] < 0)) for record in records)


def rise_time(data, name, vdd, records):
    """Median 10 to 90 percent rise time of one input over its compared edges."""
    time = _column(data, "time")
    value = _column(data, f"v({name})")
    times = []
    for record in records:
        low = crossings(time, value, 0.1 * vdd, True)
        high = crossings(time, value, 0.9 * vdd, True)
        low = low[(low > record["open"]) & (low <= record[name])]
        high = high[(high >= record[name]) & (high < record["close"])]
        if not low.size or not high.size:
            raise MeasurementError(f"{name} has no whole rising edge in the window at {record['open']:.6e} s")
        times.append(high[0] - low[-1])
    return float(np.median(times))


def input_charge(data, records, name, cycle):
    """Median charge into one input over its compared edge in the window cycles."""
    time = _column(data, "time")
    current = _column(data, f"i(v{name}_probe)")
    charges = [_charge(time, current, record[name] - 0.3 * cycle, record[name] + 0.3 * cycle) for record in records]
    return float(np.median(charges))


def summary(data, vdd, cycle):
    """Every figure of the sampler bench, in seconds, farads and counts."""
    records = frames(data, vdd, cycle)
    rising, falling, tail = sweeps(records)
    flip_rising, band_rising = flip_point([r["offset"] for r in rising], [r["decision"] for r in rising])
    flip_falling, band_falling = flip_point([r["offset"] for r in falling], [r["decision"] for r in falling])
    settle = settle_times(data, vdd, records)
    if not settle.size:
        raise MeasurementError("bb never changed in a window cycle")
    outside, most = outside_changes(data, vdd, records, cycle)
    stage = cycle / 10
    return {
        "offset": (flip_rising + flip_falling) / 2,
        "flip_rising": flip_rising,
        "flip_falling": flip_falling,
        "mixed_band": max(band_rising, band_falling),
        "settle": float(settle.max()),
        "unresolved": sum(int(not record["resolved"]) for record in records),
        "outside_changes": outside,
        "window_changes": most,
        "tail_frames": len(tail),
        "tail_wrong": wrong_decisions(tail),
        "inj_capacitance": input_charge(data, records, "inj", cycle) / vdd,
        "own_capacitance": input_charge(data, records, "own", cycle) / vdd,
        "inj_rise": rise_time(data, "inj", vdd, records),
        "own_rise": rise_time(data, "own", vdd, records),
        "lead": float(np.median([(record["first"] - record["open"]) / stage for record in records])),
        "lag": float(np.median([(record["close"] - record["first"]) / stage for record in records])),
        "frames": len(records),
    }


def sampler_run(corner):
    """Offset sweep and frame train of the sampler with the corner's reference."""
    fref = REFERENCE[corner["name"]]
    folder = spice.prepare(run_folder("bbpd"), corner)
    say(f"sampler at {corner['name']}, {fref / 1e6:.0f} MHz reference")
    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(DECKS / "bbpd.sp", folder, {"fref": fref})
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    data = measure.read_wrdata(folder / "bbpd.data")
    figures = summary(data, corner["vdd"], 1 / (TARGET_RATIO * fref))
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
