"""Loop bench settling run: behavioural ring and dividers, the rest on transistors"""

import sys
import time

import numpy as np

from mdll import edges as edge_runs
from mdll import injection, measure, model, spice
from mdll import pump as pump_runs
from mdll import ring as ring_runs
from mdll import runs as bench_runs

TARGET_RATIO = 8
CONTROL_FLOOR = 0.5
SEARCH_KEEP = 30 / 32
PHASE_ERROR = 200e-12
# Bounds of the tuning runs' rates against the bench's nominal guess. The low bands at fast run
# up to 1.25 times the guess, and a run whose rate passes the upper bound is run again.
TUNING_SPREAD = (0.85, 1.3)
TRIM_POINTS = model.TRIM_POINTS

# Levels of the kept band's tuning, as offsets from the lock point's guess. They reach from the
# 200 ps slow preset to past the lock point at every corner's gain.
TUNING_OFFSETS = (-0.06, 0.0, 0.06)
# least distance of a tuning level from v_low, whose rate the search gives
LEVEL_GAP = 0.01
# The guess takes the rate as rising this share a volt above v_low (0.64 at slow, band 6, to
# 0.95 at fast, band 0); the tuning is run again around the found point if the guess misses.
GUESS_SLOPE = 0.8

# References of the table run, as the reference's arrival at the multiplexer's rs after the
# ring's own fb rise, in stage delays. The first window's place is exact and each later one's
# carries the errors of the shifts guessed before it, so the places come closest about the
# sampler's zero (0.1 to 0.35) first, then across the window, then late, and early ones last,
# because an early frame's shift does not follow its reference.
TABLE_PLACES = (0.05, 0.11, 0.17, 0.23, 0.29, 0.35, 0.41, 0.47, 0.7, 1.1, -0.15, -0.35, 2.0, 2.7, 3.5, -0.7, -1.5)
# shift that the ring carries on against the reference at rs, both in stage delays, at typical,
# for placing the next reference
SHIFT_GUESS = ((-0.46, -1.01), (-0.09, -0.58), (0.14, -0.37), (0.39, -0.19), (0.61, -0.03), (0.91, 0.13),
               (1.3, 0.28), (1.8, 0.38))
# The ring's bias settles from its DC point over the first two frames, so the run without
# reference reaches the fourth window, whose spacing from the third is taken, and the table
# run places its first reference there.
FREE_FRAMES = 4.2
FIRST_WINDOW = 3
# The frame after an injection differs from the frame after a late window by up to 20 ps, beyond
# the shift, and the shift from its guess, so a probe run injects one reference in the table's
# first window, at this place in stage delays, reaching rs by a guessed path from ref_in.
PROBE_PLACE = 0.25
PATH_GUESS = 295e-12
# cycles after the last window of a run, for the ordinary period that its shift is taken from
ORDINARY_STOP = injection.ORDINARY_CYCLES + 2


class SettleError(RuntimeError):
    pass


def say(text):
    sys.stdout.write(f"{text}\n")
    sys.stdout.flush()


class Meter:
    """CPU seconds of this process and its finished children, by step."""

    def __init__(self):
        self.start = self.last = bench_runs.cpu_seconds()
        self.steps = {}

    def mark(self, name):
        now = bench_runs.cpu_seconds()
        self.steps[name] = self.steps.get(name, 0.0) + now - self.last
        self.last = now
        return self.steps[name]

    def total(self):
        return self.last - self.start


# band by the search rule
def search_band(corner, target, bias, level):
    """Band that the three-bit search keeps, from the rates at v_low of its trial bands.

    The first run measures band 4 alone and the second the two trial bands that can follow it
    and, when band 4 is dropped, band 0 for the search's confirming window.
    """
    lows = {4: float(ring_runs.ring_plateaus(corner, "search_b4", [(4, level)], bias, TUNING_SPREAD)[0])}
    trials = (6, 5, 7) if lows[4] <= SEARCH_KEEP * target else (2, 1, 3, 0)
    name = "search_b" + "".join(map(str, trials))
    rates = ring_runs.ring_plateaus(corner, name, [(band, level) for band in trials], bias, TUNING_SPREAD)
    lows.update({band: float(rate) for band, rate in zip(trials, rates)})
    band = 0
    for bit in (4, 2, 1):
        trial = band | bit
        kept = lows[trial] <= SEARCH_KEEP * target
        say(f"search trial band {trial}: {lows[trial] / 1e6:.1f} MHz at {level:.3f} V against"
            f" {SEARCH_KEEP * target / 1e6:.1f} MHz, {'kept' if kept else 'dropped'} (ring tuning run, schematic)")
        if kept:
            band = trial
    if band == 0:
        say(f"search confirms band 0: {lows[0] / 1e6:.1f} MHz at v_low (ring tuning run, schematic)")
        if lows[0] >= target:
            raise SettleError(f"band 0 runs at {lows[0] / 1e6:.1f} MHz at v_low, above the target")
    return band, lows[band]


def lock_guess(v_low, low_rate, target):
    return v_low + (target / low_rate - 1) / GUESS_SLOPE


def local_table(corner, band, low_rate, target, bias, floor):
    """The kept band's rates at v_low and at levels about its lock point; levels, rates, lock point.

    The levels reach from below the 200 ps slow preset to above the lock point, below v_low where
    the lock point lies close to it.
    """
    guess = lock_guess(floor, low_rate, target)
    preset = TARGET_RATIO / (TARGET_RATIO / target + PHASE_ERROR)
    for attempt in range(2):
        levels = sorted({round(guess + offset, 4) for offset in TUNING_OFFSETS})
        levels = [level for level in levels if abs(level - floor) >= LEVEL_GAP]
        plateaus = [(band, level) for level in levels]
        rates = ring_runs.ring_plateaus(corner, f"tuning_b{band}_{attempt}", plateaus, bias, TUNING_SPREAD)
        levels, rates = (list(column) for column in zip(*sorted(zip(levels + [floor], list(rates) + [low_rate]))))
        rates = np.array(rates)
        if np.any(np.diff(rates) <= 0):
            raise SettleError(f"band {band}'s rate does not rise over {levels} V")
        say(f"band {band}: " + ", ".join(f"{rate / 1e6:.1f} MHz at {level:.3f} V" for level, rate in zip(levels, rates))
            + " (ring tuning runs, schematic)")
        if rates[0] <= preset and target <= rates[-1]:
            break
        if attempt == 1:
            raise SettleError(f"band {band} does not reach {preset / 1e6:.1f} to {target / 1e6:.1f} MHz inside"
                              f" {levels[0]:.3f} to {levels[-1]:.3f} V")
        slope = (rates[-1] / rates[0] - 1) / (levels[-1] - levels[0])
        guess = levels[0] + (target / rates[0] - 1) / slope
        say(f"the lock point lies outside the levels; tuning again around {guess:.3f} V")
    vlock = model.lock_vctrl({"levels": list(levels), "ring": {band: list(rates)}}, band, target)
    return list(levels), list(rates), vlock


# the reference's arrival through the ring
def shift_guess(rs, stage, late_shift):
    places, shifts = zip(*SHIFT_GUESS)
    if rs / stage > places[-1]:
        return min(late_shift, float(np.interp(rs / stage, places, shifts)) * stage)
    return float(np.interp(rs / stage, places, shifts)) * stage


def table_points(free_rows, period, path, vdd, after=0.0, offset=0.0):
    """Reference edges that place each of TABLE_PLACES in its own window, and the last window's end.

    path is the delay from ref_in to rs. The ordinary frame comes from the last two windows of
    the run without reference, less the shift of the earlier one, which passed late; after is
    what an injection adds to it and offset what it adds to every guessed shift.
    """
    stage = period / 10
    if len(free_rows) < FIRST_WINDOW + 1 or not np.isfinite(free_rows[FIRST_WINDOW - 1]["carry"]):
        raise SettleError(f"the run without reference holds {len(free_rows)} whole windows,"
                          f" {FIRST_WINDOW + 1} needed")
    late_shift = free_rows[FIRST_WINDOW - 1]["carry"]
    spacing = free_rows[FIRST_WINDOW]["fb"] - free_rows[FIRST_WINDOW - 1]["fb"]
    own = free_rows[FIRST_WINDOW]["fb"]
    points = []
    for place in TABLE_PLACES:
        rs = place * stage
        points += edge_runs.pulse(own + rs - path, 4 * period, vdd)
        last = own
        own += spacing - late_shift + after + min(late_shift, shift_guess(rs, stage, late_shift) + offset)
    return points, last + (ORDINARY_STOP + 0.5) * period, spacing


def injection_runs(corner, band, vctrl, rate, bias):
    """Edge runs at the lock point: without reference, then with one reference a window."""
    vdd = corner["vdd"]
    step = 1 / (1.12 * rate) / bench_runs.STEPS_PER_CYCLE
    frame = TARGET_RATIO / rate
    data = edge_runs.edge_run(corner, band, vctrl, bias, f"ring_free_b{band}", [], FREE_FRAMES * frame, step)
    free_rows, period = injection.window_rows(data, vdd)
    if step > period / bench_runs.STEPS_PER_CYCLE:
        raise SettleError(f"band {band} ran at {1 / period / 1e6:.0f} MHz, faster than the time step allows")
    match = injection.ordinary_match(data, vdd, free_rows, period)

    # One reference injected in the table's first window, by a guessed path, gives the path from
    # ref_in to rs and the frame and shift after an injection.
    stage = period / 10
    if len(free_rows) < FIRST_WINDOW + 1:
        raise SettleError(f"the run without reference holds {len(free_rows)} whole windows,"
                          f" {FIRST_WINDOW + 1} needed")
    window = free_rows[FIRST_WINDOW]
    rise = window["fb"] + PROBE_PLACE * stage - PATH_GUESS
    frame = window["fb"] - free_rows[FIRST_WINDOW - 1]["fb"]
    probe = edge_runs.edge_run(corner, band, vctrl, bias, f"ring_probe_b{band}", edge_runs.pulse(rise, 4 * period, vdd),
                         window["fb"] + frame + window["close_win"] + 6 * stage, step)
    path = injection.reference_path(probe, vdd, rise)
    after, offset, row = injection_frame(probe, vdd, free_rows, stage)

    points, stop, spacing = table_points(free_rows, period, path, vdd, after, offset)
    placed = edge_runs.edge_run(corner, band, vctrl, bias, f"ring_table_b{band}", points, stop, step)
    rows, _ = injection.window_rows(placed, vdd)
    rows = [row for row in rows if np.isfinite(row["reference"])]
    if len(rows) != len(TABLE_PLACES):
        raise SettleError(f"{len(rows)} windows of the table run hold a reference, {len(TABLE_PLACES)} expected")
    rates = injection.edge_times(placed, vdd)
    return {"free": free_rows, "rows": rows, "period": period, "match": match, "path": path, "spacing": spacing,
            "rates": rates, "after": after, "offset": offset, "probe": row}


def injection_frame(probe, vdd, free_rows, stage):
    """The probe's frame after its injection less the free run's frame before it, the injection's
    shift less its guess, and the probe's injected row."""
    rows, _ = injection.window_rows(probe, vdd)
    window = FIRST_WINDOW
    if len(rows) < window + 2 or abs(rows[window]["fb"] - free_rows[window]["fb"]) > stage:
        raise SettleError(f"the probe run holds {len(rows)} whole windows, or its windows drifted off the free run's")
    row = rows[window]
    if not np.isfinite(row["reference"]) or row["early"] or row["late_first"] or not np.isfinite(row["carry"]):
        raise SettleError(f"the probe's reference at rs {row['rs'] * 1e12:.1f} ps after the own fb rise"
                          " was not injected")
    after = rows[window + 1]["fb"] - rows[window]["fb"] - row["carry"]
    before = free_rows[window]["fb"] - free_rows[window - 1]["fb"] - free_rows[window - 1]["carry"]
    late_shift = free_rows[window - 1]["carry"]
    return after - before, row["carry"] - shift_guess(row["rs"], stage, late_shift), row


def report_injection(runs, table, zero):
    stage = runs["period"] / 10
    say(f"ring edges at {1 / runs['period'] / 1e6:.1f} MHz, stage delay {stage * 1e12:.1f} ps; in ps after the ring's"
        f" own fb rise of each window (ring edge runs, schematic):")
    for row in runs["rows"]:
        check = injection.memory(row, runs["match"])
        kind = "early" if row["early"] else "late" if row["late_first"] else "inject"
        say(f"  {kind:6s} ref {row['reference'] * 1e12:7.1f} rs {row['rs'] * 1e12:7.1f} n1 {row['n1'] * 1e12:6.1f}"
            f" own1 {row['own1'] * 1e12:6.1f} ref_g {row['ref_g'] * 1e12:6.1f} fb_g {row['fb_g'] * 1e12:6.1f}"
            f" inj {row['inj'] * 1e12:6.1f} own {row['own'] * 1e12:6.1f} samp {row['samp'] * 1e12:6.1f}"
            f" to {row['samp_fall'] * 1e12:6.1f} bb {row['bb']}; shift {row['carry'] * 1e12:+6.1f},"
            f" of which memory {check * 1e12:+5.1f}")
    say(f"  probe injected at rs {runs['probe']['rs'] * 1e12:.1f} ps: the frame after it {runs['after'] * 1e12:+.1f} ps"
        f" against the free run's frame before it, its shift {runs['offset'] * 1e12:+.1f} ps against the guess")
    say(f"  replica match {runs['match'] * 1e12:+.2f} ps, ref_in to rs {runs['path'] * 1e12:.1f} ps;"
        f" early below {table['early']['reference'] * 1e12:.1f} ps (within"
        f" {table['early_resolution'] * 1e12:.1f} ps), late above {table['late']['reference'] * 1e12:.1f} ps"
        f" (within {table['late_resolution'] * 1e12:.1f} ps)")
    say(f"  sampler's zero at a reference {zero[0] * 1e12:.1f} ps after the own fb rise (within"
        f" {zero[1] * 1e12:.1f} ps), where inj less own is {zero[2] * 1e12:+.1f} ps")
    say("  10 to 90 % edges, rise and fall (ps): " + ", ".join(
        f"{name} {rise * 1e12:.1f} and {fall * 1e12:.1f}" for name, (rise, fall) in runs["rates"].items()))


# model fitted to the kept band's runs
def edge_figures(runs):
    """Window lead, timeout and the detector's charge times in stage delays, from the table run."""
    stage = runs["period"] / 10
    rows = runs["rows"]
    early = [row for row in rows if row["early"]]
    late = [row for row in rows if row["late_first"]]
    if not early or not late:
        raise SettleError("the table run holds no early or no late window")
    return {
        "lead": float(np.median([row["own1"] - row["n1"] for row in early])) / stage,
        "timeout": float(np.median([row["n1"] - row["own1"] for row in late])) / stage,
        "early_pump": float(np.median([row["fb_g"] - row["ref_g"] for row in early])) / stage,
        "late_pump": float(np.median([row["ref_g"] - row["fb_g"] for row in late])) / stage,
    }


def ordinary_rate(runs):
    """Ring rate of the table run's ordinary cycles, from its last windows, where the bias has settled."""
    ordinary = [row["ordinary"] for row in runs["rows"][-3:] if np.isfinite(row["ordinary"])]
    if not ordinary:
        raise SettleError("the table run's last windows have no ordinary cycles after them")
    return 1 / float(np.median(ordinary))


def fit_model(band, levels, rates, vlock, runs, table, zero, zero_charge, hold, vdd, v_low):
    """Model parameters of the kept band alone, with its ring table scaled to the table run's rate."""
    params = {"levels": list(levels), "ring": {band: list(rates)}}
    scale = ordinary_rate(runs) / model.ring_frequency(params, band, vlock)
    fitted = model.fit({band: [rate * scale for rate in rates]}, levels, {band: edge_figures(runs)},
                       {band: zero_charge}, hold, zero[2], 0.0, vdd, v_low, injection=table, bands=(band,))
    return fitted, scale


def cosim_params(params, ramps):
    """The model's parameters for the ring in ngspice, whose edges the deck's ramps bring out half a ramp late.

    ramps maps ref_g, fb_g, inj, own and samp to their (rise, fall) ramp times, 0 to 100 %.
    """
    table = params["injection"]
    shifted = dict(table)
    lead = {"ref_g": ramps["ref_g"][0] / 2, "inj": ramps["inj"][0] / 2, "close": ramps["samp"][1] / 2}

    def shift(row):
        return {column: value - lead.get(column, 0.0) for column, value in row.items()}

    shifted["rows"] = [shift(row) for row in table["rows"]]
    shifted["early"] = shift(table["early"])
    shifted["late"] = shift(table["late"])
    shifted["window_open"] = table["window_open"] - ramps["samp"][0] / 2
    shifted["window_fb_g"] = table["window_fb_g"] - ramps["fb_g"][0] / 2
    shifted["window_own"] = table["window_own"] - ramps["own"][0] / 2
    shifted["fall_ref_g"] = table["fall_ref_g"] - ramps["ref_g"][1] / 2 + ramps["samp"][1] / 2
    shifted["fall_fb_g"] = table["fall_fb_g"] - ramps["fb_g"][1] / 2 + ramps["samp"][1] / 2
    return {**params, "injection": shifted}


def ramp_params(rates):
    """Deck parameters of the dac_bridge ramps, whose 10 to 90 % time is 0.8 of the ramp."""
    ramps = {name: (rise / 0.8, fall / 0.8) for name, (rise, fall) in rates.items()}
    values = {}
    for name, (rise, fall) in ramps.items():
        values[f"ramp_{name}"] = f"{rise:.4e}"
        values[f"fall_{name}"] = f"{fall:.4e}"
    return ramps, values


# start point and sources of the ngspice runs
def start_text(corner, band, vpre, code, folder_name):
    """Initial conditions of the bias, the ring's control stage and the pump, from their operating point."""
    folder = spice.prepare(bench_runs.run_folder(folder_name), corner)
    spice.run(spice.ROOT / "benches" / "decks" / "settle_start.sp", folder,
              {"vpre": f"{vpre:.5f}", "band": band, "code": code})
    path = folder / "settle_start.txt"
    if not path.exists():
        raise SettleError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or "#" in name or name.startswith("m.") or name in ("vdda", "vctrl"):
            continue
        try:
            lines.append(f".ic v({name})={float(value):.6g}\n")
        except ValueError:
            raise SettleError(f"operating point line cannot be read: {line}") from None
    if not any(line.startswith(".ic v(ibias)") for line in lines) or len(lines) < 20:
        raise SettleError(f"the operating point holds {len(lines)} usable nodes and no ibias")
    return "".join(lines)


def source_lines(names, events):
    """d_source text from (time, name, level) events, merged on a femtosecond grid."""
    state = dict.fromkeys(names, 0)
    grid = {}
    for when, name, value in events:
        grid.setdefault(round(when * 1e15), []).append((name, value))
    lines = ["* " + " ".join(names), "0.000000000e+00 " + " ".join("0s" for _ in names)]
    for moment in sorted(grid):
        if moment <= 0:
            raise SettleError("a d_source event falls at or before time zero")
        for name, value in grid[moment]:
            state[name] = value
        lines.append(f"{moment * 1e-15:.9e} " + " ".join(f"{state[name]}s" for name in names))
    return "\n".join(lines) + "\n"


def reference_rises(fref, first, frames):
    return [first + index / fref for index in range(frames)]


# the settling run in ngspice
# The start's events lie on a 200 ps raster and the sampling clock's on sixteenths of the
# reference period, so that the co-simulation's inputs change at most once a time step.
RESET_RELEASE = 200e-12
# Three edges carry the logic out of reset into its bias step within a nanosecond and a half,
# because bias_en is low until then and the bias cell's enable pulls ibias down meanwhile.
BURST = (400e-12, 800e-12, 1200e-12)
REGISTER_PERIOD = 1e-9
REGISTER_START = 2e-9
FIRST_REFERENCE = 20e-9
SAMPLES_PER_FRAME = 16
SAMPLE_LEAD = 2e-12
SETTLE_LIMIT = 500
HOLD_FRAMES = 32
# d_cosim sends an output on time only while the step in which the model reaches it ends within
# the output delay, and the model reaches one output a step, so the delay spans five of the
# deck's longest steps: the window puts out four edges within 40 ps. The ring must decide on its
# reference one delay ahead of the edges that the decision places, which bounds the delay.
DELAY_LIMIT = 250e-12
DELAY_MARGIN = 20e-12
DELAY_FLOOR = 100e-12
STEPS_A_DELAY = 5
VCTRL_LSB = 2 / 65536
LIBRARY = spice.ROOT / "build" / "settle_cosim" / "settle_cosim.so"
BITS = {"trim": [f"trim{bit}_l" for bit in range(4, -1, -1)], "band": [f"band{bit}_l" for bit in range(2, -1, -1)],
        "step": [f"step{bit}_l" for bit in range(2, -1, -1)]}
TRACK_STEP = 5


def reference_text(fref, frames):
    """d_source text of reset, the logic's reference with its burst, the ring's reference and the sampling clock.

    The sampling clock rises a picosecond ahead of sixteen points a frame, two of them the
    reference's edges, from a frame before the first reference edge on.
    """
    period = 1 / fref
    events = [(RESET_RELEASE, "rst_n", 1)]
    for rise in BURST:
        events += [(rise, "ref_logic", 1), (rise + 200e-12, "ref_logic", 0)]
    for rise in reference_rises(fref, FIRST_REFERENCE, frames + 1):
        for name in ("ref_logic", "ref_ring"):
            events += [(rise, name, 1), (rise + period / 2, name, 0)]
    step = period / SAMPLES_PER_FRAME
    for index in range(-SAMPLES_PER_FRAME, (frames + 1) * SAMPLES_PER_FRAME):
        point = FIRST_REFERENCE + index * step
        events += [(point - SAMPLE_LEAD, "sample", 1), (point + step / 2, "sample", 0)]
    return source_lines(["rst_n", "ref_logic", "ref_ring", "sample"], events)


def output_delay(params):
    """Longest output delay that every row's edges leave after its decision, less a margin, up to DELAY_LIMIT.

    params are the co-simulated ring's, whose edges already lead by half their ramps. A reference
    before the early bound decides at once and one after the late bound at the bound. fb_g and
    own do not wait for the decision.
    """
    table = params["injection"]
    rows = table["rows"] + [table["early"], table["late"]]
    room = min(min(row["ref_g"], row["inj"]) - row["reference"] for row in rows)
    delay = min(DELAY_LIMIT, room - DELAY_MARGIN)
    if delay < DELAY_FLOOR:
        raise SettleError(f"the ring's rows leave {room * 1e12:.1f} ps between a decision and its edges,"
                          f" under the {(DELAY_FLOOR + DELAY_MARGIN) * 1e12:.0f} ps the co-simulation needs")
    return delay


def settle_deck(corner, fref, band, code, vpre, params, ramps, name, limit=SETTLE_LIMIT, hold=HOLD_FRAMES):
    """One settling run from a preset band, trim code and control voltage; its folder and ngspice's figures."""
    from mdll import registers

    if not LIBRARY.exists():
        raise SettleError(f"{LIBRARY} is missing; run make settle-cosim")
    folder = spice.prepare(bench_runs.run_folder(name), corner)
    ring = cosim_params(params, ramps)
    delay = output_delay(ring)
    step = delay / STEPS_A_DELAY
    model.write_params(ring, folder / "ring_params.txt",
                       [f"behavioural ring at {corner['name']}, band {band}: the model's parameters with every"
                        " window edge half its ramp ahead"])
    (folder / "cosim.spice").write_text(
        f'.model settle_model d_cosim simulation="{LIBRARY}" delay={delay:.4e}'
        f' sim_args=["+params+ring_params.txt" "+delay+{delay:.4e}"]\n')
    (folder / "start.spice").write_text(start_text(corner, band, vpre, 16, f"{name}_start"))
    (folder / "reference.txt").write_text(reference_text(fref, limit + hold))
    registers.write_source(folder / "registers.txt", registers.preset_writes(band, code, short=True, manual=True),
                           REGISTER_PERIOD, REGISTER_START)
    _, values = ramp_params({signal: (rise * 0.8, fall * 0.8) for signal, (rise, fall) in ramps.items()})
    values.update({"fref": f"{fref:.6e}", "tstop": f"{FIRST_REFERENCE + (limit + hold) / fref:.6e}",
                   "tstep": f"{step:.4e}", "vpre": f"{vpre:.5f}", "hold": hold, "lsb": f"{VCTRL_LSB:.9e}"})
    text = spice.run(spice.ROOT / "benches" / "decks" / "loop_settle.sp", folder, values)
    figures = {name: spice.printed(text, name) for name in ("first_stop", "last_time")}
    for label, name in (("steps", "Accepted timepoints"), ("rejected", "Rejected timepoints"),
                        ("iterations", "Total iterations")):
        figures[label] = spice.printed(text, name)
    figures.update({"delay": delay, "step": step})
    return folder, figures


def settle_figures(folder, fref, band, hold=HOLD_FRAMES):
    """Lock and the settled band, code and control voltage of a settling run, from the logic's record.

    locked is 1 when lock rose once, held to the end of the run for hold frames or more, with
    the logic tracking, no loss of lock, the band kept and no late_first frame while locked.
    """
    period = 1 / fref
    signals = measure.read_vcd(folder / "loop_settle.vcd")
    data = measure.read_wrdata(folder / "loop_settle.data")
    end = float(data["time"][-1])
    lock_rises = measure.rises(signals["lock_l"])
    lol_rises = measure.rises(signals["lol_l"])
    figures = {"frames": int(round((end - FIRST_REFERENCE) * fref)), "locked": 0, "end": end}
    figures["band"] = measure.word_from_vcd(signals, BITS["band"], end)
    figures["code"] = measure.word_from_vcd(signals, BITS["trim"], end)
    figures["step"] = measure.word_from_vcd(signals, BITS["step"], end)
    if lock_rises.size == 0:
        return figures
    start = float(lock_rises[0])
    figures["lock_time"] = start
    figures["lock_frame"] = int(np.ceil((start - FIRST_REFERENCE) * fref))
    held = (end - start) * fref
    late = measure.rises(signals["late_first_d"])
    late = late[(late > start) & (late <= end)]
    changes = sorted({float(t) for name in BITS["trim"] for t in signals[name][0] if start <= t <= end})
    codes = [measure.word_from_vcd(signals, BITS["trim"], t) for t in [start] + changes]
    figures.update({
        "held_frames": held, "late_after_lock": int(late.size), "lol": int(lol_rises.size),
        "codes_locked": sorted(set(codes)),
        "vctrl": float(np.mean(data["v(vctrl)"][data["time"] >= end - 2 * 16 * period])),
    })
    figures["locked"] = int(lock_rises.size == 1 and measure.level_at(signals["lock_l"], end) == 1
                            and held >= hold - 0.5 and lol_rises.size == 0 and late.size == 0
                            and figures["band"] == band and figures["step"] == TRACK_STEP)
    return figures


def frame_resolution(params, band, fref):
    """Frame time a vctrl word's LSB is worth at the lock point: the LSB times d(8 T)/d vctrl."""
    vlock = model.lock_vctrl(params, band, TARGET_RATIO * fref)
    if vlock is None:
        raise SettleError(f"band {band} of the fitted model cannot reach {TARGET_RATIO * fref / 1e6:.1f} MHz")
    delta = 1e-3
    periods = [TARGET_RATIO / model.ring_frequency(params, band, vlock + way * delta) for way in (-1, 1)]
    return VCTRL_LSB * (periods[0] - periods[1]) / (2 * delta)


def edge_counts(data, vdd):
    """Whole windows of a settling run's record (samp rise to fall), each with one rise of ref_g, fb_g, inj and own."""
    time = data["time"]
    rises = {name: measure.crossings(time, data[f"v({name})"], vdd / 2)
             for name in ("samp", "ref_g", "fb_g", "inj", "own")}
    falls = measure.crossings(time, data["v(samp)"], vdd / 2, False)
    windows = 0
    lacking = []
    for opening in rises["samp"]:
        later = falls[falls > opening]
        if not later.size:
            continue
        counts = {name: int(np.count_nonzero((edges > opening) & (edges < later[0])))
                  for name, edges in rises.items() if name != "samp"}
        windows += 1
        if any(count != 1 for count in counts.values()):
            cells = ", ".join(f"{name} {count}" for name, count in counts.items())
            lacking.append(f"{opening * 1e9:.3f} ns ({cells})")
    if lacking:
        raise SettleError(f"{len(lacking)} of {windows} windows of the settling run lack an edge,"
                          f" first at {lacking[0]}")
    if windows == 0:
        raise SettleError("the settling run holds no whole window")
    return windows


def cosim_warnings(text):
    """d_cosim's warnings of late outputs or of time running backwards, from a run's log."""
    return [line.strip() for line in text.splitlines()
            if "impossible delay" in line or "time is behind" in line or "in the past" in line]


def settling_run(corner, fref, name="settle", at_clamp=False):
    """The loop bench's settling run at one corner and its fit runs; a dict of its figures.

    Returns locked, band, code, vctrl (the mean over the last tracker cycle), lock_frame,
    frames, the run's time steps, folder, params (the model fitted to this bench's runs, for its
    phase step), preset_code and preset_vctrl, the ring's window figures at the kept band with
    the gaps that bound them (capture) and the CPU seconds of each step.
    """
    meter = Meter()
    target = TARGET_RATIO * fref
    say(f"settling run at {corner['name']}, {fref / 1e6:.0f} MHz: the ring and dividers behavioural, fitted to"
        f" this bench's ring runs; detector, pump, sampler and bias on transistors (schematic); logic co-simulated")

    # band by the search rule, and the kept band's tuning about its lock point
    # The loop and holdover benches search at the control window's bottom, the spur pair bench
    # at the bias cell's v_low, where the pump's clamp holds vctrl.
    bias = ring_runs.ring_bias(corner)
    level = bias.v_low if at_clamp else CONTROL_FLOOR
    band, low = search_band(corner, target, bias, level)
    meter.mark("search")
    levels, rates, vlock = local_table(corner, band, low, target, bias, level)
    rate = float(np.exp(np.interp(vlock, levels, np.log(rates))))
    say(f"band {band} reaches {target / 1e6:.1f} MHz at {vlock:.4f} V (ring tuning runs, schematic)")
    meter.mark("tuning")

    # the reference's arrival through the ring at the lock point
    runs = injection_runs(corner, band, vlock, rate, bias)
    table = injection.injection_table(runs["rows"], runs["free"])
    zero = injection.sampler_zero(runs["rows"], table)
    report_injection(runs, table, zero)
    meter.mark("edges")

    # detector and pump at the kept band
    gains = {}
    delays = pump_runs.zero_charge_delays(corner, band, fref, TRIM_POINTS, vlock, gains)
    icp = float(np.median(list(gains.values())))
    hold = pump_runs.pump_hold(corner)
    say("zero-charge delay at band " + str(band) + ": " + ", ".join(f"code {code} {delay * 1e12:+.2f} ps"
                                                                  for code, delay in delays.items())
        + f"; Icp {icp * 1e6:.2f} uA (detector and pump runs, schematic)")
    meter.mark("pump")

    # model of the kept band and its own trim search from the preset
    params, scale = fit_model(band, levels, rates, vlock, runs, table, zero, (fref, delays, icp), hold, corner["vdd"],
                                level)
    folder = bench_runs.run_folder(name)
    folder.mkdir(parents=True, exist_ok=True)
    model.write_params(params, folder / "model_params.txt",
                       [f"model parameters of band {band} fitted by the loop bench's settling run at {corner['name']};"
                        " bias_start is not measured here"])
    say(f"model of band {band}: ring table scaled by {scale:.5f} to the table run's ordinary cycles, injection rows"
        f" {len(table['rows'])}, beta {model.beta(params, band, fref):.3f}; parameters in {folder / 'model_params.txt'}")
    say(f"the behavioural ring reads vctrl as a word of {VCTRL_LSB * 1e6:.1f} uV, worth"
        f" {frame_resolution(params, band, fref) * 1e12:.2f} ps a frame at the lock point (model)")
    vpre = model.preset_vctrl(params, band, fref, PHASE_ERROR)
    figures, checks = model.settling_run(params, band, vpre, fref, trim=16, manual=False, frames=1000, hold=HOLD_FRAMES)
    failed = [f"{check} ({detail})" for check, ok, detail in checks if not ok]
    if failed or "final_trim" not in figures:
        raise SettleError("the model's trim search from the preset did not lock: " + "; ".join(failed))
    code = int(figures["final_trim"])
    say(f"model's trim search from code 16, vctrl {vpre:.4f} V ({PHASE_ERROR * 1e12:.0f} ps a frame slow): lock"
        f" after {figures['lock_frame']:.0f} frames, code {code}, vctrl {figures['final_vctrl']:.4f} V (model)")
    meter.mark("model")

    # the settling run in ngspice from the preset band, code and control voltage
    ramps, _ = ramp_params(runs["rates"])
    started = time.time()
    deck, stats = settle_deck(corner, fref, band, code, vpre, params, ramps, name)
    warnings = cosim_warnings((deck / "loop_settle.log").read_text(errors="replace"))
    if warnings:
        raise SettleError(f"d_cosim sent outputs late in the settling run: {warnings[0]} ({len(warnings)} in all)")
    windows = edge_counts(measure.read_wrdata(deck / "loop_settle.data"), corner["vdd"])
    result = settle_figures(deck, fref, band)
    cpu = meter.mark("settle")
    say(f"settling run in ngspice: {result['frames']} frames, {windows} windows, {stats['steps']:.0f} time steps"
        f" ({stats['steps'] / max(result['frames'], 1):.0f} a frame, at most {stats['step'] * 1e12:.0f} ps, output delay"
        f" {stats['delay'] * 1e12:.0f} ps), {stats['rejected']:.0f} rejected;"
        f" {time.time() - started:.0f} s wall, {cpu:.0f} s CPU")
    if "lock_frame" in result:
        say(f"settling run in ngspice: lock at frame {result['lock_frame']}, held {result['held_frames']:.1f} frames,"
            f" codes while locked {result['codes_locked']}, late_first frames after lock {result['late_after_lock']},"
            f" loss of lock {result['lol']}; band {result['band']}, code {result['code']}, vctrl {result['vctrl']:.4f} V"
            " (mean over the last tracker cycle)")
    else:
        say(f"settling run in ngspice: lock never set in {result['frames']} frames; band {result['band']},"
            f" code {result['code']}, sequencer step {result['step']}")
    stage = runs["period"] / 10
    edges = edge_figures(runs)
    capture = {"lead_ps": edges["lead"] * stage * 1e12, "timeout_ps": edges["timeout"] * stage * 1e12,
               "early_bound_ps": table["early"]["reference"] * 1e12, "late_bound_ps": table["late"]["reference"] * 1e12,
               "early_resolution_ps": table["early_resolution"] * 1e12,
               "late_resolution_ps": table["late_resolution"] * 1e12, "sampler_zero_ps": zero[0] * 1e12,
               "sampler_resolution_ps": zero[1] * 1e12}
    say(f"ring window at band {band}: lead {capture['lead_ps']:.1f} ps, timeout {capture['timeout_ps']:.1f} ps; a reference"
        f" at ref_in is early before {capture['early_bound_ps']:.1f} ps and late after {capture['late_bound_ps']:.1f} ps"
        f" from the ring's own fb rise, and the sampler turns at {capture['sampler_zero_ps']:.1f} ps (ring edge runs,"
        " schematic)")
    say(f"settling run and its fit runs: {meter.total():.0f} s CPU (" +
        ", ".join(f"{step} {seconds:.0f} s" for step, seconds in meter.steps.items()) + ")")
    return {
        "locked": result["locked"], "band": result["band"], "code": result["code"],
        "vctrl": result.get("vctrl", float("nan")), "lock_frame": result.get("lock_frame"),
        "frames": result["frames"], "steps": stats["steps"], "folder": deck, "params": params, "preset_code": code,
        "preset_vctrl": vpre, "capture": capture, "cpu": dict(meter.steps), "source": "settling run in ngspice",
    }


def main():
    corner = spice.corner_from_environment()
    fref = bench_runs.REFERENCE[corner["name"]]
    try:
        result = settling_run(corner, fref)
    except (SettleError, bench_runs.BenchError, spice.SimulationError, measure.MeasurementError,
            model.ModelError) as error:
        say(f"settling run failed: {error}")
        return 1
    for name in ("locked", "band", "code", "vctrl", "lock_frame", "frames", "preset_code", "preset_vctrl"):
        say(f"{name} = {result[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
