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
RING_NOMINAL = {"typical": (480e6, 1200e6), "slow": (440e6, 1020e6), "fast": (480e6, 1450e6)}
PLATEAU_SETTLE_CYCLES = 1
MEASURE_CYCLES = 4
BIAS_SETTLE = 12e-9
BIAS_NODES = ("ibias0", "pg0", "ng0", "rs0", "st0", "vlow0", "vp0", "vn0", "source0")


def nominal_rate(corner, band, vctrl):
    """Rough ring rate from the nominal corner figures, log-linear in band and control voltage."""
    low, high = RING_NOMINAL[corner["name"]]
    share = (band / 7 + (vctrl - 0.5) / 0.7) / 2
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

    return at


def ring_plateaus(corner, name, plateaus, bias, spread=(0.85, 1.1)):
    """One tuning run over (band, vctrl) plateaus; the ring rate on each, from its last cycles.

    spread bounds the rate against the nominal guess: the plateaus are long enough for the
    lower bound and the time step short enough for the upper one.
    """
    fastest = max(spread[1] * nominal_rate(corner, band, vctrl) for band, vctrl in plateaus)

    # Lengthen the plateaus when the ring runs slower than the guess allows, twice at most,
    # because a starved ring at the slow process runs slower still when cold.
    share = spread[0]
    for attempt in range(3):
        try:
            rates = plateau_run(corner, name, plateaus, bias, fastest, share)
            break
        except ShortPlateau as error:
            if attempt == 2:
                raise
            share /= 2
            say(f"{name}: {error}; running again with plateaus for {share:.2f} of the guessed rate")

    # Run again with the step sized from the measured rate when the guess was too slow,
    # because the guess is log-linear in band and vctrl alike and the ring is not.
    if np.any(rates > fastest):
        say(f"{name}: the ring ran at {rates.max() / 1e6:.0f} MHz, above the {fastest / 1e6:.0f} MHz"
            " that sized the time step; running again with the step sized from it")
        fastest = spread[1] * rates.max()
        rates = plateau_run(corner, name, plateaus, bias, fastest, share)
    for (band, vctrl), rate in zip(plateaus, rates):
        if rate > fastest:
            raise BenchError(f"band {band} at {vctrl} V ran at {rate / 1e6:.0f} MHz, above the"
                             f" {fastest / 1e6:.0f} MHz that sized the time step")
    return rates


def plateau_run(corner, name, plateaus, bias, fastest, slowest_share):
    """Ring rates of one tuning run with its time step sized for the fastest rate."""
    vdd = corner["vdd"]
    step = 1 / fastest / STEPS_PER_CYCLE

    # lay out plateaus long enough for their slowest expected rate
    rows = []
    start = 0.0
    previous = None
    for band, vctrl in plateaus:
        cycles = PLATEAU_SETTLE_CYCLES + MEASURE_CYCLES
        length = cycles / (slowest_share * nominal_rate(corner, band, vctrl))
        # The first plateau settles too, because the bias starts from its DC point, not from
        # the average that the switching ring pulls it to.
        if previous is None or previous[1] != vctrl:
            length += BIAS_SETTLE
        rows.append((start, start + length, band, vctrl))
        start += length
        previous = (band, vctrl)

    # write the schedule as stepped sources
    def stairs(values):
        points = [(0.0, values[0])]
        for (begin, _, _, _), value, prior in zip(rows[1:], values[1:], values[:-1]):
            points += [(begin - 50e-12, prior), (begin, value)]
        return " ".join(f"{time:.4e} {value}" for time, value in points)

    bits = {bit: [vdd * (band >> bit & 1) for _, _, band, _ in rows] for bit in (2, 1, 0)}
    lines = [f"vcontrol control 0 pwl({stairs([vctrl for _, _, _, vctrl in rows])})"]
    lines += [f"vbit{bit} bit{bit} 0 pwl({stairs(values)})" for bit, values in bits.items()]
    folder = spice.prepare(run_folder(name), corner)
    (folder / "schedule.spice").write_text("\n".join(lines) + "\n")
    (folder / "plateaus.txt").write_text("".join(f"{begin:.6e} {end:.6e} {band} {vctrl}\n" for begin, end, band, vctrl in rows))
    (folder / "bias.spice").write_text(bias(plateaus[0][1]))
    spice.run(DECKS / "ring_tune.sp", folder, {"vctrl": plateaus[0][1], "tstop": f"{start:.4e}", "tstep": f"{step:.4e}"})
    return plateau_rates(folder, vdd)


def plateau_rates(folder, vdd):
    """Ring rate over the last cycles of each plateau of a tuning run."""
    rows = np.loadtxt(Path(folder) / "plateaus.txt", ndmin=2)
    data = measure.read_wrdata(Path(folder) / "ring_tune.data")
    edges = measure.crossings(data["time"], data["v(fb)"], vdd / 2)
    rates = []
    for begin, end, band, vctrl in rows:
        inside = measure.edges_between(edges, begin, end)
        if inside.size < PLATEAU_SETTLE_CYCLES + MEASURE_CYCLES:
            raise ShortPlateau(f"band {band:.0f} at {vctrl} V ran only {inside.size} cycles on its plateau")
        last = inside[-(MEASURE_CYCLES + 1):]
        rates.append(MEASURE_CYCLES / (last[-1] - last[0]))
    return np.array(rates)


def ring_band(corner, band, levels=VCTRL_LEVELS, bias=None):
    """Ring rate of one band at the given control voltages, in one run."""
    bias = bias or ring_bias(corner)
    return ring_plateaus(corner, f"ring_tune_b{band}", [(band, level) for level in levels], bias)


def low_edge(corner, bias=None):
    """Rate of band 0 at the bottom of the control window, alone in one run."""
    bias = bias or ring_bias(corner)
    # Size the step for a quarter over the guess, because band 0 at fast runs about a fifth over
    # it and a second run would cost more than the finer step.
    return float(ring_plateaus(corner, "ring_tune_low", [(0, WINDOW_LEVELS[0])], bias, spread=(0.85, 1.25))[0])


def tuning_curves(corner, bias=None):
    """Rate of every band over the whole control window, one run a band."""
    bias = bias or ring_bias(corner)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        rows = list(pool.map(lambda band: ring_band(corner, band, VCTRL_LEVELS, bias), BANDS))
    return dict(zip(BANDS, rows))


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
    """Control voltage and 8-period gain at the target, from two plateaus astride the table's guess."""
    levels = np.array(levels)
    guess = float(np.interp(np.log(target), np.log(rates), levels))
    low = float(np.clip(guess - LOCK_SPAN / 2, levels[0], levels[-1] - LOCK_SPAN))
    pair = (low, low + LOCK_SPAN)
    periods = TARGET_RATIO / ring_plateaus(corner, f"ring_lock_b{band}", [(band, level) for level in pair], bias,
                                           spread)
    gain = float(-(periods[1] - periods[0]) / LOCK_SPAN)
    if gain <= 0:
        raise BenchError(f"band {band}: the ring does not speed up from {pair[0]:.3f} to {pair[1]:.3f} V")
    vctrl = pair[0] + float(periods[0] - TARGET_RATIO / target) / gain
    if not pair[0] - LOCK_SPAN <= vctrl <= pair[1] + LOCK_SPAN:
        raise BenchError(f"band {band}: the target lies at {vctrl:.3f} V, far outside {pair[0]:.3f} to {pair[1]:.3f} V")
    return vctrl, gain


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
