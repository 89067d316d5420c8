"""Random-jitter budget"""

import math

import numpy as np

from mdll.measure import MeasurementError, read_wrdata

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
