"""Ring tuning runs"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from mdll import measure, spice
from mdll.runs import DECKS, STEPS_PER_CYCLE, TARGET_RATIO, WORKERS, BenchError, ShortPlateau, run_folder, say

VCTRL_LEVELS = [0.5 + 0.1 * k for k in range(8)]
WINDOW_LEVELS = (0.5, 1.2)
MODEL_LEVELS = (0.5, 0.7333, 0.9667, 1.2)
BANDS = range(8)
SEARCH_KEEP = 30 / 32
LOCK_SPAN = 0.08

# ring speed guesses that size the time step and the plateaus; every run checks them afterwards
# Each corner gives band 0 at 0.5 V, band 7 at 1.2 V and the bands' share of that span in log.
RING_NOMINAL = {"typical": (360e6, 1210e6, 0.64), "slow": (270e6, 950e6, 0.70), "fast": (515e6, 1600e6, 0.58)}

# Each plateau is read over its last two windows, and its rate counts only when they agree.
# Two windows of a settled ring at fast differ by up to 0.07 %, so the share sits above that.
WINDOW_CYCLES = 3
SETTLE_SHARE = 1e-3
# The control stage recovers from the start within about 20 cycles of band 0 at a run's level
# (25 to 45 ns over levels and corners), while a band step settles within a cycle.
START_CYCLES = 20
BAND_CYCLES = 0.5
# a run whose plateaus have not settled is made once more with this much longer settling
SETTLE_STRETCH = 2
# start of the jitter runs' kicks
BIAS_SETTLE = 12e-9
BIAS_NODES = ("ibias0", "pg0", "ng0", "rs0", "st0", "vlow0", "vp0", "vn0", "source0", "copy0", "copysource0")
RING_INSTANCE = "xring"


class Unsettled(BenchError):
    """A run whose named plateaus had not settled."""

    def __init__(self, message, plateaus):
        super().__init__(message)
        self.plateaus = plateaus


def nominal_rate(corner, band, vctrl):
    """Rough ring rate from the nominal corner figures, log-linear in band and control voltage."""
    low, high, band_share = RING_NOMINAL[corner["name"]]
    share = band_share * band / 7 + (1 - band_share) * (vctrl - 0.5) / 0.7
    return low * (high / low) ** share


def ring_bias(corner):
    """Bias cell and control stage operating points over the control voltage."""
    folder = spice.prepare(run_folder("ring_bias"), corner)
    spice.run(DECKS / "ring_bias.sp", folder, {})
    data = measure.read_wrdata(folder / "ring_bias.data")
    names = [name for name in data if name != "v-sweep"]
    if len(names) != len(BIAS_NODES):
        raise BenchError(f"ring_bias.data holds {len(names)} node columns, {len(BIAS_NODES)} expected")
    sweep = data["v-sweep"]

    def at(vctrl):
        if not sweep[0] <= vctrl <= sweep[-1]:
            raise BenchError(f"control voltage {vctrl} V lies outside the bias sweep")
        values = [float(np.interp(vctrl, sweep, data[name])) for name in names]
        return ".param " + " ".join(f"{node}={value:.5f}" for node, value in zip(BIAS_NODES, values)) + "\n"

    # the bias cell's v_low, where the pump's clamp holds vctrl during the band search
    at.v_low = float(np.median(data[names[BIAS_NODES.index("vlow0")]]))
    return at


def ring_plateaus(corner, name, plateaus, bias, spread=(0.85, 1.1)):
    """Settled ring rate on each (band, vctrl) plateau, one run a control level.

    spread bounds the rate against the nominal guess: the plateaus are long enough for the
    lower bound and the time step short enough for the upper one.
    """
    levels = list(dict.fromkeys(vctrl for _, vctrl in plateaus))
    members = {level: [index for index, (_, vctrl) in enumerate(plateaus) if vctrl == level] for level in levels}

    # A step of vctrl takes longer to settle than a fresh start does, so every level runs alone.
    def level_rates(level):
        suffix = f"_v{level:.3f}" if len(levels) > 1 else ""
        return level_run(corner, name + suffix, [plateaus[index] for index in members[level]], bias, spread)

    if len(levels) == 1:
        results = [level_rates(levels[0])]
    else:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            results = list(pool.map(level_rates, levels))
    rates = np.empty(len(plateaus))
    for level, result in zip(levels, results):
        rates[members[level]] = result
    return rates


def level_run(corner, name, plateaus, bias, spread):
    """Ring rates of one run at one control level, made again while a bound below allows."""
    fastest = max(spread[1] * nominal_rate(corner, band, vctrl) for band, vctrl in plateaus)
    share = spread[0]
    stretch = 1
    resized = False
    while True:
        try:
            rates = plateau_run(corner, name, plateaus, bias, fastest, share, stretch)
        # Lengthen the plateaus when the ring runs slower than the guess allows, twice at most,
        # because a starved ring at the slow process runs slower still when cold.
        except ShortPlateau as error:
            if share < spread[0] / 3:
                raise
            share /= 2
            say(f"{name}: {error}; running again with plateaus for {share:.2f} of the guessed rate")
            continue
        except Unsettled as error:
            if stretch > 1:
                raise
            stretch = SETTLE_STRETCH
            say(f"{name}: {error}; running again with {stretch} times the settling")
            continue

        # Run again with the step sized from the measured rate when the guess was too slow,
        # because the guess is log-linear in band and vctrl alike and the ring is not.
        if np.any(rates > fastest) and not resized:
            say(f"{name}: the ring ran at {rates.max() / 1e6:.0f} MHz, above the {fastest / 1e6:.0f} MHz"
                " that sized the time step; running again with the step sized from it")
            fastest = spread[1] * rates.max()
            resized = True
            continue
        break
    for (band, vctrl), rate in zip(plateaus, rates):
        if rate > fastest:
            raise BenchError(f"band {band} at {vctrl} V ran at {rate / 1e6:.0f} MHz, above the"
                             f" {fastest / 1e6:.0f} MHz that sized the time step")
    return rates


def plateau_run(corner, name, plateaus, bias, fastest, slowest_share, stretch=1):
    """Ring rates of one tuning run with its time step sized for the fastest rate."""
    vdd = corner["vdd"]
    step = 1 / fastest / STEPS_PER_CYCLE
    if len({vctrl for _, vctrl in plateaus}) != 1:
        raise BenchError(f"{name}: a tuning run holds one control level")
    level = plateaus[0][1]

    # lay out plateaus long enough for their slowest expected rate
    rows = []
    start = 0.0
    previous = None
    for band, vctrl in plateaus:
        slowest = slowest_share * nominal_rate(corner, band, vctrl)
        if previous is None:
            settle = stretch * START_CYCLES / nominal_rate(corner, 0, level)
        elif band != previous:
            settle = stretch * BAND_CYCLES / slowest
        else:
            settle = 0.0
        end = start + settle + (2 * WINDOW_CYCLES + 1) / slowest
        rows.append((start, start + settle, end, band, vctrl))
        start = end
        previous = band

    # write the schedule as stepped sources
    def stairs(values):
        points = [(0.0, values[0])]
        for (begin, *_), value, prior in zip(rows[1:], values[1:], values[:-1]):
            points += [(begin - 50e-12, prior), (begin, value)]
        return " ".join(f"{time:.4e} {value}" for time, value in points)

    bits = {bit: [vdd * (row[3] >> bit & 1) for row in rows] for bit in (2, 1, 0)}
    lines = [f"vcontrol control 0 {level}"]
    lines += [f"vbit{bit} bit{bit} 0 pwl({stairs(values)})" for bit, values in bits.items()]
    folder = spice.prepare(run_folder(name), corner)
    (folder / "schedule.spice").write_text("\n".join(lines) + "\n")
    (folder / "plateaus.txt").write_text("".join(f"{begin:.6e} {read:.6e} {end:.6e} {band} {vctrl}\n"
                                                 for begin, read, end, band, vctrl in rows))
    (folder / "bias.spice").write_text(bias(level))
    (folder / "drains.spice").write_text(drain_conditions(folder / "cells.spice"))
    spice.run(DECKS / "ring_tune.sp", folder, {"vctrl": level, "tstop": f"{start:.4e}", "tstep": f"{step:.4e}"})
    return plateau_rates(folder, vdd, name)


def plateau_rates(folder, vdd, name="tuning run"):
    """Ring rate over the last window of each plateau, which must agree with the window before.

    A plateau is read from its settling time on and needs two whole windows there.
    """
    rows = np.loadtxt(Path(folder) / "plateaus.txt", ndmin=2)
    if rows.shape[1] != 5 or not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, :3], axis=1) < 0):
        raise BenchError(f"{folder}/plateaus.txt holds no plateau schedule of begin, read, end, band and vctrl")
    data = measure.read_wrdata(Path(folder) / "ring_tune.data")
    edges = measure.crossings(data["time"], data["v(fb)"], vdd / 2)
    rates = []
    drifts = []
    for _, read, end, band, vctrl in rows:
        inside = measure.edges_between(edges, read, end)
        if inside.size < 2 * WINDOW_CYCLES + 1:
            raise ShortPlateau(f"band {band:.0f} at {vctrl} V ran only {inside.size} cycles after settling on its"
                               f" plateau, {2 * WINDOW_CYCLES + 1} needed")
        last = inside[-(2 * WINDOW_CYCLES + 1):]
        earlier = WINDOW_CYCLES / (last[WINDOW_CYCLES] - last[0])
        later = WINDOW_CYCLES / (last[-1] - last[WINDOW_CYCLES])
        rates.append(later)
        drifts.append(later / earlier - 1)
    drifts = np.array(drifts)

    # report the worst drift, and fail every plateau past the share
    worst = int(np.argmax(np.abs(drifts)))
    unsettled = [index for index, drift in enumerate(drifts) if abs(drift) > SETTLE_SHARE]
    if unsettled:
        cells = ", ".join(f"band {rows[index][3]:.0f} at {rows[index][4]:.4g} V {100 * drifts[index]:+.3f} %"
                          for index in unsettled)
        raise Unsettled(f"the rate still moved between its last two {WINDOW_CYCLES}-cycle windows on {cells},"
                        f" over {100 * SETTLE_SHARE:.2f} %", unsettled)
    say(f"{name}: {len(rows)} plateaus settled, last two windows within {100 * abs(drifts[worst]):.3f} %"
        f" (band {rows[worst][3]:.0f})")
    return np.array(rates)


def drain_conditions(cells):
    """Initial conditions that start the drains of the ring's pfets on vp at vdd.

    Left at 0 V by uic, those drains rise in the first picoseconds and their gate charge lifts vp
    by about 30 mV, which the control stage takes some 50 ns to recover from.
    """
    drains = gate_drains(netlist_lines(cells), "ring", RING_INSTANCE, "vp", "pfet")
    drains = [node for node in drains if node not in (f"{RING_INSTANCE}.vp", f"{RING_INSTANCE}.vn")]
    if not drains:
        raise BenchError(f"{cells} holds no pfet whose gate is the ring's vp")
    lines = [".ic " + " ".join(f"v({node})={{vdd}}" for node in drains[index:index + 4])
             for index in range(0, len(drains), 4)]
    return "\n".join(lines) + "\n"


def netlist_lines(path, seen=None):
    """Statements of a SPICE file and the files it includes, lower case, continuations joined."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    if not path.exists():
        raise BenchError(f"{path} is missing")
    statements = []
    for raw in path.read_text(errors="replace").splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line)
    lines = []
    for line in statements:
        words = line.split()
        if words[0].lower() in (".include", ".inc") and len(words) > 1:
            lines += netlist_lines(path.parent / words[1].strip("\"'"), seen)
        else:
            lines.append(line.lower())
    return lines


def gate_drains(lines, top, instance, net, kind):
    """Hierarchical drain nodes of every MOSFET of a kind whose gate is a net inside one instance."""
    subcircuits = {}
    body = None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            body = []
            subcircuits[words[1]] = (_before_parameters(words[2:]), body)
        elif words[0] == ".ends":
            body = None
        elif body is not None and words[0].startswith("x"):
            body.append(words)
    if top not in subcircuits:
        raise BenchError(f"the netlist holds no subcircuit {top}")

    target = f"{instance}.{net}"
    drains = []

    def walk(name, prefix, nets):
        ports, statements = subcircuits[name]
        for words in statements:
            nodes = _before_parameters(words[1:])
            model = nodes.pop()
            local = [nets.get(node, f"{prefix}.{node}") for node in nodes]
            if model in subcircuits:
                walk(model, f"{prefix}.{words[0]}", dict(zip(subcircuits[model][0], local)))
            elif f"__{kind}" in model and len(local) == 4 and local[1] == target and local[0] not in drains:
                drains.append(local[0])

    walk(top, instance, {port: port for port in subcircuits[top][0]})
    return [node for node in drains if node.startswith(f"{instance}.")]


def _before_parameters(words):
    """Words of a statement ahead of its first parameter, whose values may hold spaces."""
    for index, word in enumerate(words):
        if "=" in word:
            return words[:index]
    return list(words)


def ring_band(corner, band, levels=VCTRL_LEVELS, bias=None):
    """Ring rate of one band at the given control voltages."""
    bias = bias or ring_bias(corner)
    return ring_plateaus(corner, f"ring_tune_b{band}", [(band, level) for level in levels], bias)


def low_edge(corner, bias=None):
    """Rate of band 0 at the bottom of the control window, alone in one run."""
    bias = bias or ring_bias(corner)
    # Size the step for a quarter over the guess, because band 0 with fast transistors runs up to
    # a tenth over the fast corner's guess when warm and a second run would cost more than the
    # finer step.
    return float(ring_plateaus(corner, "ring_tune_low", [(0, WINDOW_LEVELS[0])], bias, spread=(0.85, 1.25))[0])


def tuning_curves(corner, bias=None):
    """Rate of every band over the whole control window, one run a level."""
    return ring_table(corner, levels=VCTRL_LEVELS, bias=bias)


def ring_table(corner, bands=BANDS, levels=WINDOW_LEVELS, bias=None, spread=(0.85, 1.1)):
    """Ring rate of every band at each control level, one run a level, bands stepped inside it."""
    bias = bias or ring_bias(corner)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        columns = list(pool.map(lambda level: ring_plateaus(
            corner, f"ring_tune_v{level:.2f}", [(band, level) for band in bands], bias, spread), levels))
    table = {band: np.array([column[index] for column in columns]) for index, band in enumerate(bands)}
    for band in bands:
        cells = " ".join(f"{rate / 1e6:7.1f}" for rate in table[band])
        say(f"ring band {band}: {cells} MHz at vctrl {', '.join(f'{level:.2f}' for level in levels)} V")
    return table


def band_overlaps(table):
    """Overlap of each adjacent pair in percent: the top of one band over the bottom of the next."""
    rows = _band_rates(table, "the ring table")
    return [100 * (rows[band][-1] / rows[band + 1][0] - 1) for band in range(len(BANDS) - 1)]


def _band_rates(table, what):
    """Every band's rates as a vector of positive finite numbers."""
    missing = [band for band in BANDS if band not in table]
    if missing:
        raise BenchError(f"{what} has no rate for bands {missing}")
    rows = {band: np.atleast_1d(np.asarray(table[band], dtype=float)) for band in BANDS}
    if any(row.size == 0 or not np.all(np.isfinite(row)) or np.any(row <= 0) for row in rows.values()):
        raise BenchError(f"{what} holds a rate that is not a positive number")
    return rows


def lock_point(rates, target):
    """Control voltage and 8-period gain where one band runs at the target."""
    rates = np.asarray(rates, dtype=float)
    if rates.shape != (len(VCTRL_LEVELS),) or not np.all(np.isfinite(rates)):
        raise BenchError(f"a band's rates must be {len(VCTRL_LEVELS)} numbers, one for each of its control levels")
    if not (rates[0] < target < rates[-1]):
        raise BenchError(f"target {target / 1e6:.1f} MHz is outside the band's {rates[0] / 1e6:.1f}"
                         f" to {rates[-1] / 1e6:.1f} MHz")
    if np.any(np.diff(rates) <= 0):
        raise BenchError("ring frequency does not rise with vctrl")
    vctrl = float(np.interp(target, rates, VCTRL_LEVELS))
    periods = TARGET_RATIO / rates
    gain = float(-np.interp(vctrl, VCTRL_LEVELS[:-1], np.diff(periods) / np.diff(VCTRL_LEVELS)))
    return vctrl, gain


def local_lock_point(corner, band, rates, target, bias, levels=WINDOW_LEVELS, spread=(0.85, 1.1)):
    """Control voltage and 8-period gain at the target, from two plateaus astride the table's guess.

    A pair that leaves the target more than a quarter of its span outside is run once more
    about the point that it found.
    """
    levels = np.array(levels)
    guess = float(np.interp(np.log(target), np.log(rates), levels))
    for attempt in range(2):
        low = float(np.clip(guess - LOCK_SPAN / 2, levels[0], levels[-1] - LOCK_SPAN))
        pair = (low, low + LOCK_SPAN)
        name = f"ring_lock_b{band}" + ("_again" if attempt else "")
        periods = TARGET_RATIO / ring_plateaus(corner, name, [(band, level) for level in pair], bias, spread)
        gain = float(-(periods[1] - periods[0]) / LOCK_SPAN)
        if gain <= 0:
            raise BenchError(f"band {band}: the ring does not speed up from {pair[0]:.3f} to {pair[1]:.3f} V")
        vctrl = pair[0] + float(periods[0] - TARGET_RATIO / target) / gain
        # A pair at either end of the levels cannot move further, so it takes a target up to a span outside.
        fixed = np.clip(vctrl - LOCK_SPAN / 2, levels[0], levels[-1] - LOCK_SPAN) == low
        reach = LOCK_SPAN if attempt or fixed else LOCK_SPAN / 4
        if pair[0] - reach <= vctrl <= pair[1] + reach:
            return vctrl, gain
        if attempt == 0:
            say(f"band {band}: the target lies at {vctrl:.3f} V, outside {pair[0]:.3f} to {pair[1]:.3f} V;"
                " running the pair again about it")
            guess = vctrl
    raise BenchError(f"band {band}: the target lies at {vctrl:.3f} V, far outside {pair[0]:.3f} to {pair[1]:.3f} V")


def search_band(lows, target):
    """Band that the three-bit search keeps: each trial bit stays while its band at v_low is slow enough."""
    if not (np.isfinite(target) and target > 0):
        raise BenchError(f"the search's target {target} Hz is not a positive number")
    lows = {band: float(row[0]) for band, row in _band_rates(lows, "the rates at v_low").items()}
    band = 0
    for bit in (4, 2, 1):
        trial = band | bit
        kept = lows[trial] <= SEARCH_KEEP * target
        say(f"search trial band {trial}: {lows[trial] / 1e6:.1f} MHz at v_low, {'kept' if kept else 'dropped'}")
        if kept:
            band = trial
    return band
