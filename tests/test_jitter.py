"""Jitter budget tests"""

import math
import unittest
from pathlib import Path

import numpy as np

from mdll.jitter import (
    band_rms,
    cycle_average,
    kick_sensitivity,
    kick_times,
    log_interp,
    mdll_gains,
    output_density,
    periodic_resample,
    phase_noise_dbc,
    read_spectrum,
    rising_segment,
    stage_sources,
)
from mdll.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
FREF = 85e6
PERIOD = 1 / (8 * FREF)
FC = 1e-15


def cycle_variance(beta, frames=4000):
    """Mean edge variance of the frame recursion for unit white cycle errors, from impulse responses."""
    total = 0.0
    for cycle in range(1, 9):
        p = 0.0
        for m in range(frames):
            kick = 1.0 if m == 0 else 0.0
            edge = 0.0
            total += edge ** 2
            for k in range(1, 8):
                edge += p / 8 + (kick if k == cycle else 0.0)
                total += edge ** 2
            last = edge + p / 8 + (kick if cycle == 8 else 0.0)
            p -= beta * last
    return total / 8


def reference_variance(beta, frames=4000):
    """Same for the reference input, whose pulse also ends the frame before it."""
    p = 0.0
    total = 0.0
    for m in range(-1, frames):
        r = 1.0 if m == 0 else 0.0
        edge = r
        total += edge ** 2
        for _ in range(1, 8):
            edge += p / 8
            total += edge ** 2
        last = edge + p / 8
        r_next = 1.0 if m + 1 == 0 else 0.0
        p -= beta * (last - r_next)
    return total / 8


class BandRms(unittest.TestCase):
    def test_white_band(self):
        frequency = np.logspace(4, np.log10(37.5e6), 300)
        density = np.full(frequency.shape, 1e-30)
        expected = math.sqrt(2 * 1e-30 * (37.5e6 - 10e3))
        self.assertAlmostEqual(band_rms(frequency, density, 10e3, 37.5e6) / expected, 1.0, places=9)

    def test_inner_band_only(self):
        frequency = np.linspace(0, 100e6, 1001)
        density = np.where(frequency <= 50e6, 4e-30, 0.0)
        self.assertAlmostEqual(band_rms(frequency, density, 10e6, 40e6), math.sqrt(2 * 4e-30 * 30e6), delta=1e-18)

    def test_grid_short_of_band(self):
        frequency = np.logspace(5, 7, 50)
        with self.assertRaises(MeasurementError):
            band_rms(frequency, np.ones(50), 10e3, 37.5e6)

    def test_not_finite(self):
        frequency = np.logspace(4, 8, 50)
        density = np.ones(50)
        density[7] = np.nan
        with self.assertRaises(MeasurementError):
            band_rms(frequency, density, 10e3, 37.5e6)


class LoopGains(unittest.TestCase):
    frequency = np.linspace(-4 * FREF, 4 * FREF, 200001)[:-1] + 1.0

    def full_band(self, beta, gain):
        density = output_density(self.frequency, FREF, beta, {"input": (gain, np.full(self.frequency.shape, 1 / FREF))})
        return float(np.trapezoid(density["input"], self.frequency))

    def test_open_frame_white_cycles(self):
        # each cycle's error stays until the next injection: variances 0, 1, ... 7
        self.assertAlmostEqual(self.full_band(0.0, "cycles"), 3.5, places=4)

    def test_open_frame_reference(self):
        self.assertAlmostEqual(self.full_band(0.0, "reference"), 1.0, places=4)

    def test_closed_loop_cycles(self):
        self.assertAlmostEqual(self.full_band(0.2, "cycles"), cycle_variance(0.2), places=3)
        self.assertAlmostEqual(self.full_band(0.3, "cycles"), cycle_variance(0.3), places=3)

    def test_closed_loop_reference(self):
        self.assertAlmostEqual(self.full_band(0.2, "reference"), reference_variance(0.2), places=3)

    def test_loop_removes_slow_period_error(self):
        gains = mdll_gains(np.array([1e3, 30e6]), FREF, 0.2)
        self.assertLess(abs(gains["period"][0]), 1e-3 * abs(gains["period"][1]))

    def test_unknown_gain(self):
        with self.assertRaises(MeasurementError):
            output_density(np.array([1e6]), FREF, 0.2, {"input": ("nothing", np.ones(1))})


class Kicks(unittest.TestCase):
    def sensitivity(self, phase):
        return 3e3 * np.sin(2 * np.pi * phase) + 800.0

    def runs(self):
        free = np.arange(140) * PERIOD
        kicks = kick_times(10 * PERIOD + 0.3 * PERIOD, PERIOD, 24)
        phases = (kicks / PERIOD) % 1
        kicked = free.copy()
        for kick, phase in zip(kicks, phases):
            kicked[free > kick + 0.5 * PERIOD] += self.sensitivity(phase) * FC
        return kicks, phases, free, kicked

    def test_known_sequence(self):
        kicks, phases, free, kicked = self.runs()
        found, sensitivity, period = kick_sensitivity(kicks, FC, free, kicked, 1.2 * PERIOD)
        self.assertAlmostEqual(period / PERIOD, 1.0, places=9)
        np.testing.assert_allclose(found, phases, atol=1e-9)
        np.testing.assert_allclose(sensitivity, self.sensitivity(phases), rtol=1e-6)

    def test_swapped_runs_flip_the_sign(self):
        kicks, phases, free, kicked = self.runs()
        _, sensitivity, _ = kick_sensitivity(kicks, FC, kicked, free, 1.2 * PERIOD)
        np.testing.assert_allclose(sensitivity, -self.sensitivity(phases), rtol=1e-3)

    def test_kicks_cover_the_cycle(self):
        phases = (kick_times(0.0, 1.0, 24) % 1)
        self.assertLess(np.max(np.diff(np.sort(np.append(phases, phases.min() + 1)))), 0.1)

    def test_no_edge_between_kicks(self):
        kicks, _, free, kicked = self.runs()
        with self.assertRaises(MeasurementError):
            kick_sensitivity(kicks, FC, free, kicked, 2.7 * PERIOD)

    def test_missing_edges(self):
        kicks, _, free, kicked = self.runs()
        with self.assertRaises(MeasurementError):
            kick_sensitivity(kicks, FC, free, kicked[:-10], 1.2 * PERIOD)

    def test_zero_charge(self):
        kicks, _, free, kicked = self.runs()
        with self.assertRaises(MeasurementError):
            kick_sensitivity(kicks, 0.0, free, kicked, 1.2 * PERIOD)


class StageSources(unittest.TestCase):
    grid = (np.arange(40) + 0.5) / 40

    def test_white_and_flicker(self):
        rising = self.grid < 0.5
        sensitivity = np.where(rising, -2e3, 2e3)
        white = np.full(40, 1e-22)
        flicker = np.tile(np.where(rising, 4e-22, 1e-22), (3, 1))
        parts = stage_sources(sensitivity, white, flicker, rising, PERIOD)
        self.assertAlmostEqual(parts["white"] / (PERIOD * 4e6 * 1e-22 / 2), 1.0, places=9)
        self.assertAlmostEqual(parts["white_rise"] / parts["white_fall"], 1.0, places=9)
        # each half adds coherently: (2e3 * 2e-11 / 2)^2 rising, (2e3 * 1e-11 / 2)^2 falling
        np.testing.assert_allclose(parts["flicker_rise"], (2e3 * 2e-11 / 2) ** 2, rtol=1e-9)
        np.testing.assert_allclose(parts["flicker_fall"], (2e3 * 1e-11 / 2) ** 2, rtol=1e-9)

    def test_grids_differ(self):
        with self.assertRaises(MeasurementError):
            stage_sources(np.ones(40), np.ones(39), np.ones((2, 40)), self.grid < 0.5, PERIOD)

    def test_rising_segment(self):
        wave = np.sin(2 * np.pi * self.grid)
        rising = rising_segment(wave)
        self.assertTrue(rising[np.argmin(wave)] and not rising[np.argmax(wave)])
        self.assertTrue(np.all(rising[(self.grid > 0.77) | (self.grid < 0.23)]))
        self.assertFalse(np.any(rising[(self.grid > 0.27) & (self.grid < 0.73)]))

    def test_flat_node(self):
        with self.assertRaises(MeasurementError):
            rising_segment(np.ones(40))

    def test_resample_wraps(self):
        values = periodic_resample([0.1, 0.5, 0.9], [1.0, 3.0, 2.0], np.array([0.0, 0.3, 0.95]))
        np.testing.assert_allclose(values, [1.5, 2.0, 1.75])

    def test_cycle_average(self):
        edges = np.arange(6) * PERIOD
        time = np.linspace(0, 5 * PERIOD, 5001)
        wave = np.sin(2 * np.pi * time / PERIOD)
        average = cycle_average(time, wave, edges, self.grid, 3)
        np.testing.assert_allclose(average, np.sin(2 * np.pi * self.grid), atol=1e-4)


class Spectra(unittest.TestCase):
    def test_read(self):
        frequency, density = read_spectrum(CASES / "jitter_spectrum.data")
        self.assertEqual(frequency.size, 7)
        self.assertAlmostEqual(density[-1] / 1e-22, 1.001, places=6)
        self.assertAlmostEqual(log_interp([1e6], frequency, density)[0] / 2e-22, 1.0, places=6)

    def test_outside_grid(self):
        frequency, density = read_spectrum(CASES / "jitter_spectrum.data")
        with self.assertRaises(MeasurementError):
            log_interp([1e2], frequency, density)

    def test_missing(self):
        with self.assertRaises(MeasurementError):
            read_spectrum(CASES / "jitter_absent.data")

    def test_garbled(self):
        with self.assertRaises(MeasurementError):
            read_spectrum(CASES / "jitter_garbled.data")

    def test_columns(self):
        with self.assertRaises(MeasurementError):
            read_spectrum(CASES / "jitter_columns.data")

    def test_negative(self):
        with self.assertRaises(MeasurementError):
            read_spectrum(CASES / "jitter_negative.data")

    def test_phase_noise(self):
        # 1 ps^2/Hz two-sided at 680 MHz
        self.assertAlmostEqual(phase_noise_dbc(np.array([1e-24]), 680e6)[0],
                               10 * math.log10((2 * math.pi * 680e6) ** 2 * 1e-24), places=9)


if __name__ == "__main__":
    unittest.main()
