"""Reference's arrival through the ring, from ring edge runs"""

import numpy as np

from mdll import measure
from mdll.measure import MeasurementError

# signal, column of the edge run and whether its rise is taken
SIGNALS = {
    "fb": ("v(fb)", True), "ref": ("v(ref_in)", True), "rs": ("v(xring.rs)", True),
    "n1": ("v(xring.n1)", False), "own1": ("v(xring.own1)", False),
    "ref_g": ("v(ref_g)", True), "ref_g_fall": ("v(ref_g)", False),
    "fb_g": ("v(fb_g)", True), "fb_g_fall": ("v(fb_g)", False),
    "inj": ("v(inj)", True), "own": ("v(own)", True),
    "samp": ("v(samp)", True), "samp_fall": ("v(samp)", False),
}
LEVELS = ("early", "late_first", "bb")
ROW_COLUMNS = ("reference", "ring", "ref_g", "inj", "close")
RATE_SIGNALS = ("ref_g", "fb_g", "inj", "own", "samp")
ORDINARY_CYCLES = 6


def window_rows(data, vdd):
    """Edges of every whole window with an fb rise, in seconds after that rise, and its flags.

    The reference is the rise nearest the window within a quarter frame; a window without one
    has nan there. Flags and bb are read three stage delays after the window closes, as the
    logic reads them once a frame.
    """
    t = data["time"]
    half = vdd / 2
    missing = [column for column, _ in SIGNALS.values() if column not in data]
    missing += [f"v({name})" for name in LEVELS if f"v({name})" not in data]
    if "v(xring.win)" not in data:
        missing.append("v(xring.win)")
    if missing:
        raise MeasurementError(f"the edge run holds no {', '.join(sorted(set(missing)))}")
    edges = {name: measure.crossings(t, data[column], half, rising) for name, (column, rising) in SIGNALS.items()}
    fb = edges["fb"]
    if fb.size < 12:
        raise MeasurementError(f"the ring ran {fb.size} cycles in the edge run, at least 12 needed")
    period = float(np.median(np.diff(fb[fb.size // 2:])))
    stage = period / 10
    frame = 8 * period

    rows = []
    for opening, closing in measure.whole_windows(t, data["v(xring.win)"], half):
        rise = measure.first_between(fb, opening, closing)
        if not np.isfinite(rise) or closing + 3 * stage > t[-1]:
            continue
        nearby = measure.edges_between(edges["ref"], rise - frame / 4, rise + frame / 4)
        row = {"fb": rise, "open": opening - rise, "close_win": closing - rise,
               "reference": float(nearby[np.argmin(np.abs(nearby - rise))]) - rise if nearby.size else float("nan")}
        for name in ("rs", "samp"):
            before = measure.edges_between(edges[name], rise - 8 * stage, closing)
            row[name] = float(before[-1]) - rise if before.size else float("nan")
        for name in ("n1", "own1", "ref_g", "fb_g", "inj", "own", "samp_fall"):
            row[name] = measure.first_between(edges[name], opening, closing + 2 * stage) - rise
        for name in ("ref_g", "fb_g"):
            falls = edges[f"{name}_fall"]
            row[f"{name}_fall"] = measure.first_between(falls, rise + row[name], closing + 4 * stage) - rise
        after = closing + 3 * stage
        for name in LEVELS:
            row[name] = int(np.interp(after, t, data[f"v({name})"]) > half)
        rows.append(row)
    if not rows:
        raise MeasurementError("no whole window with an fb rise in the edge run")

    # The shift that the ring carries on is the window cycle's period less the ordinary cycles'
    # after it, which also holds any memory of the injection in the cycle that follows it and
    # follows the bias as it settles over the run.
    for row in rows:
        index = int(np.searchsorted(fb, row["fb"]))
        after = np.diff(fb[index + 1:index + ORDINARY_CYCLES + 2])
        row["cycle"] = float(fb[index + 1] - fb[index]) if index + 1 < fb.size else float("nan")
        row["ordinary"] = float(np.median(after)) if after.size == ORDINARY_CYCLES else float("nan")
        row["carry"] = row["cycle"] - row["ordinary"]
    return rows, period


def ordinary_match(data, vdd, rows, period):
    """Replica's fall less n1's fall after fb rises away from the windows, median, in seconds."""
    t = data["time"]
    half = vdd / 2
    fb = measure.crossings(t, data["v(fb)"], half)
    n1 = measure.crossings(t, data["v(xring.n1)"], half, False)
    own1 = measure.crossings(t, data["v(xring.own1)"], half, False)
    windows = [(row["fb"] + row["open"], row["fb"] + row["close_win"]) for row in rows]
    return measure.replica_error(fb, n1, own1, windows, 3 * period / 10)


def reference_path(data, vdd, rise):
    """Delay from a reference edge at ref_in near rise to the first rs rise after it."""
    time = data["time"]
    references = measure.crossings(time, data["v(ref_in)"], vdd / 2)
    nearby = references[np.abs(references - rise) < 100e-12]
    if nearby.size != 1:
        raise MeasurementError(f"{nearby.size} reference edges near {rise * 1e9:.3f} ns in the probe run, 1 expected")
    later = measure.crossings(time, data["v(xring.rs)"], vdd / 2)
    later = later[later > nearby[0]]
    if not later.size:
        raise MeasurementError("the probe's reference never reached rs")
    return float(later[0] - nearby[0])


def edge_time(time, value, vdd, rising):
    """Median 10 to 90 % time of every whole edge of one direction, in seconds."""
    low = measure.crossings(time, value, 0.1 * vdd, rising)
    high = measure.crossings(time, value, 0.9 * vdd, rising)
    first, last = (low, high) if rising else (high, low)
    spans = []
    for start in first:
        end = last[last > start]
        if end.size:
            spans.append(float(end[0] - start))
    if not spans:
        raise MeasurementError(f"no whole {'rising' if rising else 'falling'} edge in the record")
    spans = np.array(spans)

    # keep edges that are no slower than twice the quickest, which drops the ramps at start-up
    return float(np.median(spans[spans < 2 * spans.min()]))


def edge_times(data, vdd, names=RATE_SIGNALS):
    """10 to 90 % rise and fall times of the ring's window outputs."""
    return {name: (edge_time(data["time"], data[f"v({name})"], vdd, True),
                   edge_time(data["time"], data[f"v({name})"], vdd, False)) for name in names}


def injection_table(rows, free_rows):
    """Rows of the reference's arrival, the early and late rows and the window's own edges.

    rows come from a run with references placed window by window and free_rows from a run
    without reference; both as window_rows gives them. The ring's shift in a frame is what its
    window cycle carries on (carry). fb_g and own follow the replica, within a few ps in every
    frame, so they are taken as their medians over the injected windows, and each row's ref_g
    and inj keep their distance from them. Injected rows nearer than a picosecond in reference
    time are averaged.
    """
    needed = ("carry", "ref_g", "fb_g", "inj", "own", "samp_fall", "samp", "ref_g_fall", "fb_g_fall")
    placed = [row for row in rows if np.isfinite(row["reference"])]
    for row in placed:
        if not all(np.isfinite(row[name]) for name in needed):
            raise MeasurementError(f"the window at {row['fb'] * 1e9:.3f} ns lacks an edge")

    # The run without reference ends in its last window, whose shift is not known.
    free_rows = [row for row in free_rows if all(np.isfinite(row[name]) for name in needed)]
    early = [row for row in placed if row["early"]]
    late = [row for row in placed if row["late_first"]]
    injected = sorted((row for row in placed if not row["early"] and not row["late_first"]),
                      key=lambda row: row["reference"])
    if len(injected) < 2:
        raise MeasurementError(f"{len(injected)} windows injected the placed reference, at least 2 needed")
    if not early:
        raise MeasurementError("no placed reference came early, so the early bound is not found")
    if not late:
        raise MeasurementError("no placed reference came after the late bound, so it is not found")

    # replica's edges, and each row's own edges against them
    fb_g = float(np.median([row["fb_g"] for row in injected]))
    own = float(np.median([row["own"] for row in injected]))

    def entry(row):
        return {"reference": row["reference"], "ring": row["carry"], "ref_g": row["ref_g"] - row["fb_g"] + fb_g,
                "inj": row["inj"] - row["own"] + own, "close": row["samp_fall"]}

    def median_row(group, reference):
        values = {column: float(np.median([entry(row)[column] for row in group])) for column in ROW_COLUMNS[1:]}
        return {"reference": reference, **values}

    # bounds halfway between the kinds
    latest_early = max(row["reference"] for row in early)
    earliest_late = min(row["reference"] for row in late)
    first, last = injected[0]["reference"], injected[-1]["reference"]
    if latest_early >= first or earliest_late <= last:
        raise MeasurementError("the early, injected and late windows overlap in reference time")
    early_bound = (latest_early + first) / 2
    late_bound = (last + earliest_late) / 2

    # injected rows, near ones merged
    merged = []
    for row in injected:
        if merged and row["reference"] - merged[-1][-1]["reference"] < 1e-12:
            merged[-1].append(row)
        else:
            merged.append([row])
    table = [median_row(group, float(np.mean([row["reference"] for row in group]))) for group in merged]

    every = placed + list(free_rows)
    return {
        "rows": table,
        "early": median_row(early, early_bound),
        "late": median_row(late, late_bound),
        "window_open": float(np.median([row["samp"] for row in every])),
        "window_fb_g": fb_g,
        "window_own": own,
        "fall_ref_g": float(np.median([row["ref_g_fall"] - row["samp_fall"] for row in every])),
        "fall_fb_g": float(np.median([row["fb_g_fall"] - row["samp_fall"] for row in every])),
        "early_resolution": first - latest_early,
        "late_resolution": earliest_late - last,
    }


def sampler_zero(rows, table):
    """Reference time at which the sampler's vote turns, and inj less own there.

    bb is 1 for references before the zero. Returns the reference time, the step it was found
    in and the sampler's offset in the model's terms (inj less own at the zero, from the table).
    """
    injected = [row for row in rows if np.isfinite(row["reference"]) and not row["early"] and not row["late_first"]]
    if len(injected) < 2:
        raise MeasurementError("fewer than two injected windows to find the sampler's zero")
    references = [row["reference"] for row in injected]
    votes = [row["bb"] for row in injected]
    zero, resolution = measure.flag_boundary(references, votes)
    points = np.array([row["reference"] for row in table["rows"]])
    inj_own = np.array([row["inj"] - table["window_own"] for row in table["rows"]])
    return zero, resolution, float(np.interp(zero, points, inj_own))


def memory(row, match):
    """What the ring carries on beyond its n1 fall's shift (n1 less own1 with the replica's match)."""
    return row["carry"] - (row["n1"] - row["own1"] + match)
