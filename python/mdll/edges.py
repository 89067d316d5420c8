"""Ring edge runs: windows, flags and the reference path"""

import numpy as np

from mdll import measure, spice
from mdll.ring import WINDOW_LEVELS
from mdll.runs import DECKS, STEPS_PER_CYCLE, TARGET_RATIO, BenchError, run_folder, say

# window and flag edges at one band: a run without reference, a probe of the reference path, and
# a run with reference edges placed inside, before and after the window
# the sampler must read every pair of edges farther apart than its offset budget
SAMPLER_MARGIN = 8e-12

EDGE_SIGNALS = {
    "fb": ("v(fb)", True), "ref": ("v(ref_in)", True), "open": ("v(xring.win)", True),
    "close": ("v(xring.win)", False), "n1": ("v(xring.n1)", False), "own1": ("v(xring.own1)", False),
    "rs": ("v(xring.rs)", True), "late": ("v(late)", True), "ref_g": ("v(ref_g)", True),
    "fb_g": ("v(fb_g)", True), "inj": ("v(inj)", True), "own": ("v(own)", True),
    "samp_rise": ("v(samp)", True), "samp_fall": ("v(samp)", False),
    "early_rise": ("v(early)", True), "early_fall": ("v(early)", False),
    "late_first_rise": ("v(late_first)", True), "late_first_fall": ("v(late_first)", False),
    "opening": ("v(xring.n3x)", False), "refan": ("v(xring.refan)", False),
}
SEQUENCE_KINDS = ("inside", "inside", "inside", "early", "late")

# reference times after the opening, at the shaper's inputs, that bracket the early flag's set-up
SETUP_OFFSETS = (-30e-12, -15e-12, 0.0, 15e-12, 30e-12)


def edge_run(corner, band, vctrl, bias, name, points, stop, step):
    """One edge run with reference edges at the given (time, level) points."""
    folder = spice.prepare(run_folder(name), corner)
    if points:
        text = " ".join(f"{time:.5e} {level}" for time, level in points)
        (folder / "reference.spice").write_text(f"vreference source 0 pwl({text})\n")
    else:
        (folder / "reference.spice").write_text("vreference source 0 0\n")
    (folder / "bias.spice").write_text(bias(vctrl))
    spice.run(DECKS / "ring_edges.sp", folder,
              {"band": band, "vctrl": f"{vctrl:.4f}", "tstop": f"{stop:.4e}", "tstep": f"{step:.4e}"})
    return measure.read_wrdata(folder / "ring_edges.data")


def pulse(rise, width, vdd):
    """Points of one reference pulse with 100 ps edges."""
    return [(rise - 50e-12, 0), (rise + 50e-12, vdd), (rise + width, vdd), (rise + width + 100e-12, 0)]


def ring_edges(corner, band, rates, fref, bias, setup=True):
    vdd = corner["vdd"]
    target = TARGET_RATIO * fref
    levels = np.array(WINDOW_LEVELS)
    vctrl = float(np.clip(np.interp(np.log(target), np.log(rates), levels), levels[0], levels[-1]))
    rate = float(np.exp(np.interp(vctrl, levels, np.log(rates))))
    step = 1 / (1.12 * rate) / STEPS_PER_CYCLE
    frame = TARGET_RATIO / rate

    # run without reference: windows, the own edge, the timeout
    free = edge_run(corner, band, vctrl, bias, f"ring_free_b{band}", [], 3.6 * frame, step)
    edges = window_edges(free, vdd)
    period = edges["period"]

    # take the frame rate from the last two windows, after the bias has settled from its DC point
    if len(edges["windows"]) >= 3 and np.isfinite(edges["timeout"]):
        period = (edges["windows"][2]["fb"] - edges["windows"][1]["fb"] - edges["timeout"]) / TARGET_RATIO
    if step > period / STEPS_PER_CYCLE:
        raise BenchError(f"band {band} ran at {1 / period / 1e6:.0f} MHz, faster than the {1.12 * rate / 1e6:.0f} MHz"
                         f" that sized the time step")
    stage = period / 10
    if len(edges["windows"]) < 2:
        raise BenchError(f"only {len(edges['windows'])} windows in the run without reference at band {band}")
    first = edges["windows"][1]["fb"]

    # probe the reference path: a reference that reaches the shaper late in the second window
    probe = edge_run(corner, band, vctrl, bias, f"ring_probe_b{band}",
                     pulse(first, 4 * period, vdd), first + 4 * stage, step)
    rise_ref = measure.first_between(measure.crossings(probe["time"], probe["v(ref_in)"], vdd / 2), first - stage, first + stage)
    rise_rs = measure.first_between(measure.crossings(probe["time"], probe["v(xring.rs)"], vdd / 2), rise_ref, first + 4 * stage)
    if not np.isfinite(rise_rs):
        raise BenchError(f"the probe reference never reached the shaper at band {band}")
    delay = rise_rs - rise_ref

    # place the sequence: each inside edge brings rs to the fb rise it replaces
    timeout = edges["timeout"]
    lead_guess = 0.5 * stage
    points = []
    rise = first - delay
    for kind in SEQUENCE_KINDS:
        shift = {"inside": 0.0, "early": -3.5 * stage, "late": timeout + 1.5 * stage}[kind]
        points += pulse(rise + shift, 4 * period, vdd)
        follow = {"inside": 0.0, "early": -lead_guess, "late": timeout}[kind]
        rise += TARGET_RATIO * period + follow
    placed = edge_run(corner, band, vctrl, bias, f"ring_placed_b{band}", points,
                      first + (len(SEQUENCE_KINDS) - 0.4) * TARGET_RATIO * period, step)
    placed = window_edges(placed, vdd)
    if not setup:
        return vctrl, delay, edges, placed, None

    # early flag's set-up from references placed about the opening
    rows = placed["windows"][1:1 + len(SEQUENCE_KINDS)]
    inside = [row for row, kind in zip(rows, SEQUENCE_KINDS) if kind == "inside"]
    runs = [later["fb"] - row["fb"] - row["n1"] for row, later, kind in zip(rows, rows[1:], SEQUENCE_KINDS) if kind == "inside"]
    rise_refan = measure.first_between(measure.crossings(probe["time"], probe["v(xring.refan)"], vdd / 2, False),
                                       rise_ref, first + 4 * stage)
    early_row = rows[SEQUENCE_KINDS.index("early")]
    nearest = min(inside, key=lambda row: abs(row["rs"]))
    plan = {"first": first, "delay": delay, "refan": rise_refan - rise_ref, "lead": -early_row["spe"],
            "opening": float(np.median([row["opening"] for row in edges["windows"]])),
            "ref_branch": nearest["n1"] - nearest["rs"], "fb_branch": nearest["own1"]}
    if len(runs) < 2 or not np.all(np.isfinite(list(plan.values()) + runs)):
        raise BenchError(f"band {band}: an edge that places the set-up run is missing")

    # The ring is still settling from its DC point over the first frames, so the first pass takes
    # the run from an injection to the next fb from the placed run and the second pass from the first.
    first_pass = setup_run(corner, band, vctrl, bias, f"ring_setup_b{band}", plan, SETUP_OFFSETS,
                           [runs[0]] + [runs[-1]] * (len(SETUP_OFFSETS) - 1), period, step)
    trials = first_pass[1::2]
    centre, _ = measure.flag_boundary([row["refan"] - row["opening"] for row in trials], [row["early"] for row in trials])
    runs = [trial["fb"] - sync["fb"] - sync["n1"] for sync, trial in zip(first_pass[0::2], trials)]
    second_pass = setup_run(corner, band, vctrl, bias, f"ring_setup2_b{band}", plan,
                            [centre + offset / 2 for offset in SETUP_OFFSETS], runs, period, step)
    return vctrl, delay, edges, placed, first_pass[1::2] + second_pass[1::2]


def setup_run(corner, band, vctrl, bias, name, plan, offsets, runs, period, step):
    """Pairs of windows: one whose reference puts the ring in step, one with refan an offset after the opening."""
    vdd = corner["vdd"]
    points = []
    rise = plan["first"] - plan["delay"]
    for offset, run in zip(offsets, runs):
        points += pulse(rise, 4 * period, vdd)
        trial = rise + plan["delay"] + plan["ref_branch"] + run
        points += pulse(trial + plan["opening"] + offset - plan["refan"], 4 * period, vdd)
        rise = trial + plan["fb_branch"] - plan["lead"] + max(offset, 0.0) + run - plan["delay"]
    data = edge_run(corner, band, vctrl, bias, name, points,
                    plan["first"] + (2 * len(offsets) - 0.4) * TARGET_RATIO * period, step)
    windows = window_edges(data, vdd)["windows"][1:1 + 2 * len(offsets)]
    if len(windows) < 2 * len(offsets) or not all(np.isfinite(row["refan"]) for row in windows[1::2]):
        raise BenchError(f"band {band}: {name} holds {len(windows)} whole windows with a reference,"
                         f" {2 * len(offsets)} expected")
    return windows


def window_edges(data, vdd):
    """Edge times of every whole window relative to its fb rise, flags after it, and the free-running figures."""
    t = data["time"]
    half = vdd / 2
    edges = {name: measure.crossings(t, data[column], half, rising) for name, (column, rising) in EDGE_SIGNALS.items()}
    fb = edges["fb"]
    if fb.size < 12:
        raise BenchError("the ring ran fewer than 12 cycles in the edge run")
    # the bias settles from its DC point over the first frames, so take the period late in the run
    period = float(np.median(np.diff(fb[fb.size // 2:])))
    stage = period / 10
    windows = measure.whole_windows(t, data["v(xring.win)"], half)

    # own edge outside the windows
    match = measure.replica_error(fb, edges["n1"], edges["own1"], windows, 3 * stage)

    # edges of each window that holds an fb rise
    rows = []
    for opening, closing in windows:
        rise = measure.first_between(fb, opening, closing)
        if not np.isfinite(rise):
            continue
        row = {"open": opening - rise, "close": closing - rise, "fb": rise,
               "opening": measure.first_between(edges["opening"], rise - 5 * stage, rise) - rise,
               "refan": measure.first_between(edges["refan"], rise - 8 * stage, closing + 2 * stage) - rise}
        for name in ("ref", "rs", "n1", "own1", "late", "ref_g", "fb_g", "inj", "own", "samp_rise", "samp_fall"):
            low = opening - (8 * stage if name in ("ref", "rs", "samp_rise") else 0)
            row[name] = measure.first_between(edges[name], low, closing + 2 * stage) - rise
        after = min(closing + 3 * stage, t[-1])
        row["early"] = int(np.interp(after, t, data["v(early)"]) > half)
        row["late_first"] = int(np.interp(after, t, data["v(late_first)"]) > half)
        row["bb"] = int(np.interp(after, t, data["v(bb)"]) > half)
        row["spe"] = row["n1"] - row["own1"]

        # flag changes inside this window cycle, and the last one against the reference
        changes = {flag: np.concatenate([measure.edges_between(edges[f"{flag}_{way}"], opening, closing + 3 * stage)
                                         for way in ("rise", "fall")]) for flag in ("early", "late_first")}
        row["flag_changes"] = max(times.size for times in changes.values())
        changes = np.concatenate(list(changes.values()))
        row["flag_settled"] = float(changes.max()) - rise if changes.size else float("nan")
        rows.append(row)
    if not rows:
        raise BenchError("no whole window with an fb rise in the edge run")

    # flag changes outside the window cycles
    cycles = [(opening, closing + 3 * stage) for opening, closing in windows]
    flag_edges = np.concatenate([edges[f"{flag}_{way}"] for flag in ("early", "late_first") for way in ("rise", "fall")])
    start = windows[0][0]
    stray = [edge for edge in flag_edges if edge > start and not any(a <= edge < b for a, b in cycles)]

    # late passes in windows without reference
    lates = [row["spe"] for row in rows if not np.isfinite(row["ref"]) and row["late_first"]]
    timeout = float(np.median(lates)) if lates else float("nan")

    # count runts on stage 1 from the second window on, after the select counter has started
    after = t >= windows[1][0] if len(windows) > 1 else t >= t[-1]
    runts = measure.runts(t[after], data["v(xring.n1)"][after], vdd) if np.any(after) else 0
    return {"period": period, "stage": stage, "match": match, "windows": rows, "timeout": timeout, "runts": runts,
            "stray_flags": len(stray)}


def report_edges(band, vctrl, delay, free, placed, ladder):
    """Print every window and the figures of one band; return them."""
    stage = free["stage"]
    say(f"ring edges at band {band}, vctrl {vctrl:.3f} V, {1 / free['period'] / 1e6:.1f} MHz: stage delay"
        f" {stage * 1e12:.1f} ps, reference to rs"
        f" {delay * 1e12:.1f} ps; times in ps from the fb rise of each window")
    names = ("open", "close", "ref", "rs", "n1", "own1", "late", "ref_g", "fb_g")
    for title, record, kinds in (("reference held low", free, None), ("reference placed", placed, SEQUENCE_KINDS)):
        say(f"  {title}:")
        rows = record["windows"]
        for index, row in enumerate(rows):
            label = f"{kinds[index - 1]:6s}" if kinds and 1 <= index <= len(kinds) else "      "
            cells = " ".join(f"{name} {row[name] * 1e12:7.1f}" for name in names)
            say(f"    {label} {cells} early {row['early']} late_first {row['late_first']} bb {row['bb']}")
        say(f"    runts on stage 1: {record['runts']}")

    # pick each kind of window by its intended placement, and check that it landed so
    rows = placed["windows"][1:1 + len(SEQUENCE_KINDS)]
    if len(rows) < len(SEQUENCE_KINDS):
        raise BenchError(f"band {band}: {len(rows)} placed windows, {len(SEQUENCE_KINDS)} expected")
    inside = [row for row, kind in zip(rows, SEQUENCE_KINDS) if kind == "inside"]
    early = [row for row, kind in zip(rows, SEQUENCE_KINDS) if kind == "early"]
    late = [row for row, kind in zip(rows, SEQUENCE_KINDS) if kind == "late"]
    landed = (all(not row["early"] and not row["late_first"] for row in inside)
              and all(row["early"] and not row["late_first"] for row in early)
              and all(row["late_first"] and not row["early"] for row in late))
    paths = [measure.path_term(row["n1"], row["ref_g"], row["own1"], row["fb_g"]) for row in inside]
    lead = -early[0]["spe"] / stage
    timeout = free["timeout"] / stage

    # lead floor: ref branch less fb branch at lock, plus the early flag's set-up
    floor = float("nan")
    if ladder is not None:
        offsets = [row["refan"] - row["opening"] for row in ladder]
        say(f"  early flag with the reference after the opening by "
            + ", ".join(f"{offset * 1e12:+.1f} ps: {row['early']}"
                        for offset, row in sorted(zip(offsets, ladder), key=lambda pair: pair[0])))
        boundary, resolution = measure.flag_boundary(offsets, [row["early"] for row in ladder])
        setup = -boundary
        # The reference branch speeds up once fbd has cut its pull-up, so take the window whose
        # reference reached rs nearest the fb rise, as at lock.
        nearest = min(inside, key=lambda row: abs(row["rs"]))
        ref_branch = nearest["n1"] - nearest["rs"]
        floor = measure.lead_floor([ref_branch], [nearest["own1"]], setup)
    order = all(row["samp_rise"] < 0 and row["samp_fall"] > max(row["inj"], row["own"]) for row in rows)
    once = all(row["flag_changes"] <= 1 for record in (free, placed) for row in record["windows"])
    stray = free["stray_flags"] + placed["stray_flags"]
    settled = max(row["flag_settled"] - row["ref"] for row in rows if np.isfinite(row["flag_settled"]))
    # sampler against the edge order, from the second window on
    judged = [row for record in (free, placed) for row in record["windows"][1:] if abs(row["spe"]) > SAMPLER_MARGIN]
    wrong = sum(row["bb"] != int(row["spe"] < 0) for row in judged)

    say(f"  path term P {np.median(paths) * 1e12:+.1f} ps (inside windows {', '.join(f'{p * 1e12:+.1f}' for p in paths)});"
        f" replica match {free['match'] * 1e12:+.2f} ps")
    if ladder is not None:
        say(f"  window lead {lead:.2f} stage delays ({lead * stage * 1e12:.1f} ps), at least {floor * 1e12:.1f} ps"
            f" ({floor / stage:.2f} stage delays): ref branch {ref_branch * 1e12:.1f} ps with rs"
            f" {nearest['rs'] * 1e12:+.1f} ps from fb, fb branch {nearest['own1'] * 1e12:.1f} ps,"
            f" early flag set-up {setup * 1e12:+.1f} ps (found within {resolution * 1e12:.1f} ps)")
    else:
        say(f"  window lead {lead:.2f} stage delays ({lead * stage * 1e12:.1f} ps)")
    say(f"  timeout {free['timeout'] * 1e12:.1f} ps ({timeout:.2f} stage delays);"
        f" late frame with reference {late[0]['spe'] * 1e12:.1f} ps")
    say(f"  flags as placed: {landed}; samp spans fb, inj and own in every window: {order}")
    say(f"  flags change at most once a window cycle: {once}; changes outside window cycles: {stray};"
        f" last change {settled * 1e9:.2f} ns after the reference")
    say(f"  sampler reads the edge order in {len(judged) - wrong} of {len(judged)} windows"
        f" with n1 and own1 more than {SAMPLER_MARGIN * 1e12:.0f} ps apart")
    if not landed:
        raise BenchError(f"band {band}: a placed reference did not give its window kind")
    if wrong:
        raise BenchError(f"band {band}: the sampler misread the edge order in {wrong} windows")
    # detector's charge time in early and late frames, for the model
    late_rows = [row for record in (free, placed) for row in record["windows"][1:] if row["late_first"]]
    early_pump = float(np.median([row["fb_g"] - row["ref_g"] for row in early])) / stage
    late_pump = float(np.median([row["ref_g"] - row["fb_g"] for row in late_rows])) / stage if late_rows else float("nan")
    say(f"  detector charge time: early frames {early_pump:+.2f}, late frames {-late_pump:+.2f} stage delays")
    return {"path_ps": np.median(paths) * 1e12, "match_ps": free["match"] * 1e12, "lead": lead, "timeout": timeout,
            "lead_ps": lead * stage * 1e12, "timeout_ps": free["timeout"] * 1e12, "lead_floor_ps": floor * 1e12,
            "runts": free["runts"] + placed["runts"], "early_pump": early_pump, "late_pump": late_pump}
