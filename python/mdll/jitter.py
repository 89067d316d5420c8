"""Random-jitter budget"""

import math
import resource
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from mdll import measure, spice
from mdll.measure import MeasurementError, read_wrdata
from mdll.ring import BIAS_SETTLE, WINDOW_LEVELS, local_lock_point, search_band
from mdll.runs import DECKS, REFERENCE, TARGET_RATIO, WORKERS, BenchError, run_folder, say

GOLDEN = (1 + math.sqrt(5)) / 2


def read_spectrum(path):
    """Frequency and one-sided power density from an ngspice noise spectrum written by wrdata."""
    data = read_wrdata(path)
    names = list(data)
    if len(names) != 2 or names[0] != "frequency":
        raise MeasurementError(f"{path} should hold frequency and one spectrum, not {', '.join(names)}")
    frequency, density = data[names[0]], data[names[1]]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path} has frequencies that are not positive and rising")
    if np.any(density < 0):
        raise MeasurementError(f"{path} holds a negative noise density")
    return frequency, density ** 2


def log_interp(frequency, grid, density):
    """Density at the given frequencies, interpolated in log-log, never extrapolated."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.min() < grid[0] * (1 - 1e-9) or frequency.max() > grid[-1] * (1 + 1e-9):
        raise MeasurementError(f"frequencies {frequency.min():.3g} to {frequency.max():.3g} Hz lie outside"
                               f" the spectrum's {grid[0]:.3g} to {grid[-1]:.3g} Hz")
    floor = np.maximum(density, 1e-300)
    return np.exp(np.interp(np.log(frequency), np.log(grid), np.log(floor)))


# charge kicks and the impulse sensitivity
def kick_times(start, period, count):
    """Kick times that step through the cycle by the golden ratio, 2.6 cycles apart."""
    if count < 1 or period <= 0:
        raise MeasurementError("kick count and period must be positive")
    return start + period * (1 + GOLDEN) * np.arange(count)


def kick_sensitivity(kicks, charge, free, kicked, settle):
    """Phase in the cycle and edge delay per charge (s/C) of every kick.

    free and kicked are the reference edges of the run without and with kicks. The delay of
    each kick is the mean shift of the kicked edges from settle after it to the next kick,
    less the shift that the kicks before it left.
    """
    kicks = np.asarray(kicks, dtype=float)
    free = np.asarray(free, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    if charge == 0:
        raise MeasurementError("the kick charge is zero")
    if kicks.size < 2 or np.any(np.diff(kicks) <= 0):
        raise MeasurementError("kicks must be at least two rising times")
    count = min(free.size, kicked.size)
    if count < 4 or abs(free.size - kicked.size) > 1:
        raise MeasurementError(f"the runs hold {free.size} and {kicked.size} edges")
    free, kicked = free[:count], kicked[:count]
    period = float(np.median(np.diff(free)))
    shift = kicked - free
    if np.any(np.abs(shift) > period / 4):
        raise MeasurementError("an edge of the kicked run lies more than a quarter cycle from its pair")

    # average the shift before the first kick and after each one
    before = free < kicks[0]
    if not np.any(before):
        raise MeasurementError("no edge precedes the first kick")
    levels = [float(np.mean(shift[before]))]
    ends = np.append(kicks[1:], free[-1] + period / 2)
    for kick, end in zip(kicks, ends):
        after = (free >= kick + settle) & (free < end)
        if not np.any(after):
            raise MeasurementError(f"no edge lies between {settle * 1e12:.0f} ps after the kick at"
                                   f" {kick * 1e9:.3f} ns and the next one")
        levels.append(float(np.mean(shift[after])))
    delays = np.diff(levels)

    # place each kick in the cycle after the last free edge
    index = np.searchsorted(free, kicks) - 1
    if np.any(index < 0) or np.any(index + 1 >= free.size):
        raise MeasurementError("a kick lies outside the free run's edges")
    phases = (kicks - free[index]) / (free[index + 1] - free[index])
    return phases, delays / charge, period


def periodic_resample(phases, values, grid):
    """Values on a phase grid in [0, 1), interpolated around the cycle."""
    phases = np.asarray(phases, dtype=float)
    if phases.size < 3 or np.any((phases < 0) | (phases >= 1)):
        raise MeasurementError("phases must be three or more values in [0, 1)")
    return np.interp(grid, phases, np.asarray(values, dtype=float), period=1.0)


def cycle_average(time, value, edges, grid, cycles):
    """Waveform over the last whole cycles, averaged on a phase grid."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < cycles + 1:
        raise MeasurementError(f"{edges.size} edges, {cycles + 1} needed for {cycles} cycles")
    rows = []
    for start, stop in zip(edges[-cycles - 1:-1], edges[-cycles:]):
        rows.append(np.interp(start + grid * (stop - start), time, value))
    return np.mean(rows, axis=0)


def rising_segment(value):
    """Mask of the grid points from the waveform's minimum up to its maximum, around the cycle."""
    value = np.asarray(value, dtype=float)
    low, high = int(np.argmin(value)), int(np.argmax(value))
    if low == high:
        raise MeasurementError("the node does not move over the cycle")
    index = np.arange(value.size)
    if low < high:
        return (index >= low) & (index < high)
    return (index >= low) | (index < high)


# ring stage sources
def stage_sources(sensitivity, white, flicker, rising, period):
    """Per-cycle white variance (s^2) and flicker rate density (1/Hz) of one stage node, with
    the rising and falling parts of each.

    sensitivity is the edge delay per charge on the phase grid, white the one-sided white
    current density there (A^2/Hz), flicker the one-sided flicker density on (frequency, grid).
    White noise adds over the cycle. Flicker is slow, so it adds coherently within the rising
    and within the falling part, which different devices drive, and in power between them.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.atleast_2d(np.asarray(flicker, dtype=float))
    if not (sensitivity.shape == white.shape == rising.shape == flicker.shape[1:]):
        raise MeasurementError("sensitivity, noise and segment grids differ in length")
    if np.any(white < 0) or np.any(flicker < 0):
        raise MeasurementError("a noise density is negative")
    white_parts = period * sensitivity ** 2 * white / 2
    amplitude = sensitivity * np.sqrt(flicker)
    rise = np.mean(amplitude * rising, axis=1)
    fall = np.mean(amplitude * ~rising, axis=1)
    return {
        "white": float(np.mean(white_parts)),
        "white_rise": float(np.mean(white_parts * rising)),
        "white_fall": float(np.mean(white_parts * ~rising)),
        "flicker": rise ** 2 + fall ** 2,
        "flicker_rise": rise ** 2,
        "flicker_fall": fall ** 2,
    }


# loop transfer
def mdll_gains(frequency, fref, beta, ratio=8):
    """Gains from each frame-rate input to the output's edge sequence.

    The first edge of a frame is the injected one and carries R, the reference path's error.
    Every ring cycle adds the frame's period error, P (the loop's) plus A (the ring's and the
    bias's), over the ratio, and its own white error W_j. The detector compares the last cycle's
    edge with the next injected one, and P moves by -beta times that error plus K, the pump's
    own charge in period units. The returned gains B satisfy
    S_out(f) = |B(f)|^2 S_in(f) / ratio^2 for two-sided densities, S_in at the frame rate.
    """
    frequency = np.asarray(frequency, dtype=float)
    z = np.exp(2j * np.pi * frequency / fref)
    k = np.arange(ratio)
    phase = np.exp(-2j * np.pi * np.outer(frequency, k) / (ratio * fref))
    pole = z - 1 + beta
    step = k / ratio
    period = -beta / pole
    gains = {
        "reference": phase @ np.ones(ratio) + (phase @ step) * (-beta * (1 - z) / pole),
        "period": (phase @ step) * (1 + period),
        "pump": (phase @ step) / pole,
    }
    for j in range(1, ratio + 1):
        after = (k >= j).astype(float)
        gains[f"cycle{j}"] = (phase @ step) * period + phase @ after
    return gains


def output_density(frequency, fref, beta, inputs, ratio=8):
    """Two-sided output density (s^2/Hz) of each named input group.

    inputs maps a name to (gain name or 'cycles', two-sided frame-rate density array).
    'cycles' stands for the ratio independent cycle inputs, each with that density.
    """
    gains = mdll_gains(frequency, fref, beta, ratio)
    result = {}
    for name, (gain, density) in inputs.items():
        density = np.broadcast_to(np.asarray(density, dtype=float), np.shape(frequency))
        if gain == "cycles":
            power = sum(np.abs(gains[f"cycle{j}"]) ** 2 for j in range(1, ratio + 1))
        elif gain in gains:
            power = np.abs(gains[gain]) ** 2
        else:
            raise MeasurementError(f"no gain named {gain}")
        result[name] = power * density / ratio ** 2
    return result


def band_rms(frequency, density, low, high):
    """RMS of a two-sided density over low to high and its mirror, by the trapezoid rule."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise MeasurementError("frequency and density must be vectors of one length")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must rise")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasurementError("the density holds a negative or non-finite value")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasurementError(f"the grid {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover"
                               f" {low:.3g} to {high:.3g} Hz")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    f, s = frequency[inside], density[inside]
    return math.sqrt(2 * float(np.sum((s[1:] + s[:-1]) / 2 * np.diff(f))))


def phase_noise_dbc(density, f_out):
    """Single-sideband phase noise (dBc/Hz) from a two-sided timing density (s^2/Hz)."""
    return 10 * np.log10(np.maximum((2 * np.pi * f_out) ** 2 * np.asarray(density), 1e-30))


# random-jitter budget at the typical lock point
# Kicks of +0.5 and -1 fC gave the same sensitivity as 1 fC within 1.5%, so 1 fC is linear.
KICK_CHARGE = 1e-15
KICK_WIDTH = 10e-12
KICK_EDGE = 2e-12
KICK_COUNT = 24
KICK_SETTLE_CYCLES = 1.2
ISF_STEPS_PER_CYCLE = 200
NOISE_POINTS = 48
AVERAGE_CYCLES = 3
NOISE_SPAN = (1e3, 1e9)
JITTER_BAND = (10e3, 37.5e6)
# Stages 1 to 4 are taken as stage 3. Stage 5 is two stages in parallel on twice the load, so
# its sensitivity halves and its noise doubles, which counts as half a stage.
STAGE_EQUIVALENTS = 4.5
# The shaper's pull-up starve device is 23 of the stage's in parallel.
SHAPER_DRIVE = 23
# Both pump sources are on for the detector's reset delay each frame, 150 to 250 ps by design.
DETECTOR_OVERLAP = 250e-12
PUMP_CODE = 16


def kick_source(kicks, charge):
    """PWL current into stage 3's output, one trapezoid centred on each kick time."""
    level = charge / (KICK_WIDTH + KICK_EDGE)
    points = [(0.0, 0.0)]
    for centre in kicks:
        start = centre - KICK_WIDTH / 2 - KICK_EDGE
        points += [(start, 0.0), (start + KICK_EDGE, level), (start + KICK_EDGE + KICK_WIDTH, level),
                   (start + 2 * KICK_EDGE + KICK_WIDTH, 0.0)]
    text = " ".join(f"{time:.6e} {value:.6e}" for time, value in points)
    return f"ikick vss xring.n3 pwl({text})\n"


def isf_run(corner, band, vctrl, bias, name, kicks, charge, stop, step):
    folder = spice.prepare(run_folder(name), corner)
    (folder / "bias.spice").write_text(bias(vctrl))
    (folder / "kicks.spice").write_text(kick_source(kicks, charge))
    spice.run(DECKS / "ring_isf.sp", folder,
              {"band": band, "vctrl": f"{vctrl:.4f}", "tstop": f"{stop:.4e}", "tstep": f"{step:.4e}"})
    return measure.read_wrdata(folder / "ring_isf.data")


def stage_points(bias_points, span):
    """Control block that runs .noise at every bias point of stage 3."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, (vp, vn, vin, vout) in enumerate(bias_points):
        lines += [f"alter vbiasp dc={vp:.6f}", f"alter vbiasn dc={vn:.6f}", f"alter vinput dc={vin:.6f}",
                  f"alter vhold dc={vout:.6f}", f"noise v(sense) vinput dec 10 {span[0]:g} {span[1]:g}",
                  "setplot previous", f"wrdata stage_{index:02d}.data onoise_spectrum"]
    return "\n".join(lines + [".endc"]) + "\n"


def stage_noise(corner, bias_points):
    """One-sided current noise density at stage 3's held output, at each bias point."""
    folder = spice.prepare(run_folder("stage_noise"), corner)
    (folder / "points.spice").write_text(stage_points(bias_points, NOISE_SPAN))
    spice.run(DECKS / "stage_noise.sp", folder, {})
    spectra = [read_spectrum(folder / f"stage_{index:02d}.data") for index in range(len(bias_points))]
    frequency = spectra[0][0]
    if any(not np.array_equal(grid, frequency) for grid, _ in spectra):
        raise BenchError("the stage noise spectra differ in frequency grid")
    return frequency, np.array([density for _, density in spectra])


def bias_noise(corner, vctrl, frequency):
    """Starve bias noise referred to vctrl, with the V-to-I's correlation between vp and vn kept."""
    folder = spice.prepare(run_folder("vtoi_noise"), corner)
    text = spice.run(DECKS / "vtoi_noise.sp", folder,
                     {"vctrl": f"{vctrl:.4f}", "fstart": NOISE_SPAN[0], "fstop": NOISE_SPAN[1]})
    value = {name: spice.printed(text, name) for name in ("gm_p", "id_p", "gm_n", "id_n", "slope_p", "slope_n")}
    spectra = {}
    for name in ("p", "n", "pn"):
        grid, density = read_spectrum(folder / f"vtoi_{name}.data")
        spectra[name] = log_interp(frequency, grid, density)

    # The stages' pull-up current follows vp and their pull-down vn, each through a mirror of
    # the V-to-I's own device, so each side's fractional current change is gm/id there.
    weight_p = value["gm_p"] / abs(value["id_p"])
    weight_n = value["gm_n"] / abs(value["id_n"])
    cross = (spectra["p"] + spectra["n"] - spectra["pn"]) / 2
    current = (weight_p ** 2 * spectra["p"] + weight_n ** 2 * spectra["n"] - 2 * weight_p * weight_n * cross) / 4
    gain = (-weight_p * value["slope_p"] + weight_n * value["slope_n"]) / 2
    if gain <= 0:
        raise BenchError(f"the starve currents fall with vctrl (gain {gain:.3g} /V)")
    return np.maximum(current, 0) / gain ** 2


def pump_noise(corner, band, vctrl, frequency):
    """Pump current and its output noise with both sources on and both off, at the lock voltage."""
    folder = spice.prepare(run_folder("pump_noise"), corner)
    text = spice.run(DECKS / "pump_noise.sp", folder, {"band": band, "vc": f"{vctrl:.4f}", "code": PUMP_CODE,
                                                       "fstart": NOISE_SPAN[0], "fstop": NOISE_SPAN[1]})
    up, down = spice.printed(text, "current_up"), spice.printed(text, "current_down")
    if not (up > 0 > down):
        raise BenchError(f"pump currents up {up * 1e6:.2f} uA and down {down * 1e6:.2f} uA have the wrong sign")
    spectra = {}
    for name in ("on", "off"):
        grid, density = read_spectrum(folder / f"pump_{name}.data")
        spectra[name] = (log_interp(frequency, grid, density), density[-1])
    return (up - down) / 2, spectra


def jitter_budget(corner, table, bias, c_int, levels=WINDOW_LEVELS):
    """Random-jitter estimate from kit device noise, the ring's impulse sensitivity and the loop.

    c_int is the held pump's measured C_int, which sets beta with the ring's gain and Icp.
    """
    fref = REFERENCE[corner["name"]]
    target = TARGET_RATIO * fref
    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    say(f"random-jitter budget at {corner['name']}, {fref / 1e6:.0f} MHz reference (estimate)")

    # find the lock point of the band that the search keeps
    band = search_band({band: rates[0] for band, rates in table.items()}, target)
    vctrl, gain = local_lock_point(corner, band, table[band], target, bias, levels)
    say(f"  band {band}, lock near vctrl {vctrl:.3f} V, gain {gain * 1e9:.2f} ns/V over 8 periods")

    # run the ring kicked and free, injection off
    period = 1 / target
    kicks = kick_times(BIAS_SETTLE, period, KICK_COUNT)
    stop = kicks[-1] + 3 * period
    step = period / ISF_STEPS_PER_CYCLE
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = list(pool.map(lambda job: isf_run(corner, band, vctrl, bias, job[0], kicks, job[1], stop, step),
                             (("ring_isf_free", 0.0), ("ring_isf_kicked", KICK_CHARGE))))
    free, kicked = runs
    half = corner["vdd"] / 2
    free_edges = measure.crossings(free["time"], free["v(fb)"], half)
    kicked_edges = measure.crossings(kicked["time"], kicked["v(fb)"], half)
    phases, sensitivity, ring_period = kick_sensitivity(
        kicks, KICK_CHARGE, free_edges, kicked_edges, KICK_SETTLE_CYCLES * period)
    if abs(ring_period / period - 1) > 0.1:
        raise BenchError(f"the free ring ran at {1 / ring_period / 1e6:.1f} MHz, not near {target / 1e6:.1f} MHz")
    order = np.argsort(phases)
    say(f"  ring at {1 / ring_period / 1e6:.1f} MHz; edge delay per kick charge at stage 3 (ps/fC) by phase in"
        f" the cycle after the fb rise:")
    say("    " + " ".join(f"{phases[k]:.2f}:{sensitivity[k] * 1e-3:+.2f}" for k in order))

    # take bias points along the cycle, then stage 3's noise at each
    grid = (np.arange(NOISE_POINTS) + 0.5) / NOISE_POINTS
    tail = free_edges[free_edges > BIAS_SETTLE]
    waves = {name: cycle_average(free["time"], free[f"v(xring.{name})"], tail, grid, AVERAGE_CYCLES)
             for name in ("vp", "vn", "n2", "n3")}
    points = list(zip(waves["vp"], waves["vn"], waves["n2"], waves["n3"]))
    frequency = np.logspace(np.log10(JITTER_BAND[0]), np.log10(JITTER_BAND[1]), 400)
    noise_grid, noise = stage_noise(corner, points)
    white = noise[:, -1]
    flicker = np.array([np.maximum(log_interp(frequency, noise_grid, row) - level, 0)
                        for row, level in zip(noise, white)]).T
    on_grid = periodic_resample(phases, sensitivity, grid)
    rising = rising_segment(waves["n3"])
    stage = stage_sources(on_grid, white, flicker, rising, ring_period)
    at = {name: np.interp(1e5, frequency, stage[name]) for name in ("flicker", "flicker_rise", "flicker_fall")}
    say(f"  stage 3 per cycle: white {math.sqrt(stage['white']) * 1e15:.1f} fs rms; flicker rate density at"
        f" 100 kHz {at['flicker']:.3g} /Hz (rising {at['flicker_rise']:.3g}, falling {at['flicker_fall']:.3g})")

    # refer the bias to vctrl, then measure the pump and the loop gain
    bias_density = bias_noise(corner, vctrl, frequency)
    icp, pump = pump_noise(corner, band, vctrl, frequency)
    beta = gain * icp / c_int
    duty = DETECTOR_OVERLAP * fref
    pump_density = duty ** 2 * pump["on"][0] + (duty - duty ** 2) * pump["on"][1] + pump["off"][0]
    if not 0 < beta < 1:
        raise BenchError(f"beta {beta:.3f} leaves the loop unstable")
    bandwidth = -math.log(1 - beta) * fref / 2 / math.pi
    say(f"  Icp {icp * 1e6:.2f} uA at band {band}, beta {beta:.3f}, bandwidth {bandwidth / 1e6:.2f} MHz;"
        f" pump with both sources on {math.sqrt(pump['on'][1]) * 1e12:.2f} pA/rtHz white")
    for offset in (1e5, 1e6, 1e7):
        say(f"  bias and V-to-I noise referred to vctrl at {offset / 1e6:g} MHz:"
            f" {math.sqrt(np.interp(offset, frequency, bias_density)) * 1e9:.1f} nV/rtHz")

    # form the two-sided frame-rate inputs and the output of each source
    # The reference path is stage 1's injected fall, taken as stage 3's fall, and the shaper's
    # rise. The unstarved buffers ahead of the shaper are left out.
    reference_white = stage["white_fall"] + stage["white_rise"] / SHAPER_DRIVE
    reference_flicker = ring_period ** 2 * (stage["flicker_fall"] + stage["flicker_rise"] / SHAPER_DRIVE)
    inputs = {
        "ring white": ("cycles", STAGE_EQUIVALENTS * stage["white"] / fref),
        "ring flicker": ("period", STAGE_EQUIVALENTS * stage["flicker"] / (2 * fref ** 2)),
        "bias and V-to-I": ("period", gain ** 2 * bias_density / 2),
        "pump": ("pump", (gain / c_int) ** 2 * pump_density / (2 * fref ** 2)),
        "reference path": ("reference", reference_white / fref + reference_flicker / 2),
    }
    density = output_density(frequency, fref, beta, inputs)
    parts = {name: band_rms(frequency, value, *JITTER_BAND) for name, value in density.items()}
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    density["total"] = sum(density.values())

    # write the results for the phase noise plot
    folder = run_folder("jitter")
    folder.mkdir(parents=True, exist_ok=True)
    names = list(density)
    columns = np.column_stack([frequency] + [phase_noise_dbc(density[name], target) for name in names])
    header = "frequency " + " ".join(name.replace(" ", "_") for name in names)
    np.savetxt(folder / "phase_noise.data", columns, header=header, comments="", fmt="%.6e")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    say(f"  random jitter from {JITTER_BAND[0] / 1e3:.0f} kHz to {JITTER_BAND[1] / 1e6:.1f} MHz by source"
        f" (estimate from kit device noise and the schematic's impulse sensitivity):")
    for name, value in parts.items():
        say(f"    {name:15s} {value * 1e12:6.3f} ps rms")
    say(f"    {'total':15s} {total * 1e12:6.3f} ps rms")
    say("  stages 1 to 5 count as 4.5 times stage 3; the reference path is stage 1's injected fall and the"
        " shaper's rise, without the buffers ahead of the shaper")
    say(f"  jitter budget took {time.time() - started:.0f} s wall, {cpu:.0f} s of ngspice CPU")
    return total
