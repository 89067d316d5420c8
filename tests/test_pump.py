"""Charge pump measurement tests"""

import math
import unittest
from pathlib import Path

import numpy as np

from mdll.measure import MeasurementError, read_wrdata
from mdll.pump import charge_gain, cycle_charges, settling_time, trim_steps, trim_summary, window_mean, zero_crossing

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
NS = 1e-9


def delays_of(lsb, centre=0.0, codes=(0, 8, 16, 24, 31)):
    """Zero-charge delays of an ideal trim that falls by lsb a code."""
    return {code: centre + (16 - code) * lsb for code in codes}


class WindowMean(unittest.TestCase):
    def test_ramp(self):
        t = np.linspace(0, 10 * NS, 101)
        self.assertAlmostEqual(window_mean(t, t / NS, 2 * NS, 6 * NS), 4.0, places=9)

    def test_window_outside_record(self):
        t = np.linspace(0, 10 * NS, 101)
        with self.assertRaises(MeasurementError):
            window_mean(t, t, 5 * NS, 11 * NS)

    def test_time_not_rising(self):
        with self.assertRaises(MeasurementError):
            window_mean([0, 2, 1, 3], [0, 1, 2, 3], 0.5, 2.5)


class SettlingTime(unittest.TestCase):
    def test_start_file(self):
        data = read_wrdata(CASES / "pump_start.data")
        current = data["i(vsense)"]
        settled = settling_time(data["time"], current, 20 * NS, -30e-6, 0.01 * 30e-6)
        self.assertAlmostEqual(settled, 10 * NS * math.log(100), delta=0.05 * NS)

    def test_tolerance_sets_the_time(self):
        t = np.linspace(0, 200 * NS, 4001)
        value = 1 - np.exp(-t / (10 * NS))
        loose = settling_time(t, value, 0, 1.0, 0.1)
        tight = settling_time(t, value, 0, 1.0, 0.001)
        self.assertAlmostEqual(loose, 10 * NS * math.log(10), delta=0.05 * NS)
        self.assertAlmostEqual(tight, 10 * NS * math.log(1000), delta=0.05 * NS)

    def test_approach_from_above(self):
        t = np.linspace(0, 200 * NS, 4001)
        value = 1 + np.exp(-t / (20 * NS))
        self.assertAlmostEqual(settling_time(t, value, 0, 1.0, 0.01), 20 * NS * math.log(100), delta=0.05 * NS)

    def test_already_settled(self):
        t = np.linspace(0, 10 * NS, 11)
        self.assertEqual(settling_time(t, np.full(11, 2.0), 0, 2.0, 0.1), 0.0)

    def test_never_settles(self):
        t = np.linspace(0, 10 * NS, 11)
        with self.assertRaises(MeasurementError):
            settling_time(t, t / NS, 0, 0.0, 0.5)

    def test_garbled_file(self):
        with self.assertRaises(MeasurementError):
            read_wrdata(CASES / "pump_start_garbled.data")

    def test_not_finite(self):
        with self.assertRaises(MeasurementError):
            settling_time([0, 1, 2], [0, np.nan, 1], 0, 1, 0.1)


class CycleCharges(unittest.TestCase):
    def test_pulse_train(self):
        period = 10 * NS
        t = np.arange(0, 60 * NS, 1 * PS)
        phase = np.mod(t, period)
        current = 1e-9 + np.where((phase >= 0) & (phase < 200 * PS), 30e-6, 0.0)
        edges = np.array([15, 25, 35]) * NS
        charges = cycle_charges(t, current, edges, period)
        np.testing.assert_allclose(charges, 30e-6 * 200 * PS + 1e-9 * period, rtol=5e-3)

    def test_no_edges(self):
        t = np.linspace(0, 10 * NS, 11)
        with self.assertRaises(MeasurementError):
            cycle_charges(t, t, [], 1 * NS)


class ChargeGain(unittest.TestCase):
    def test_line_both_orders(self):
        delays = np.array([8, 32]) * PS
        charges = -40e-6 * (delays - 20 * PS)
        self.assertAlmostEqual(charge_gain(delays, charges) / 40e-6, 1.0, places=9)
        self.assertAlmostEqual(charge_gain(delays[::-1], charges[::-1]) / 40e-6, 1.0, places=9)

    def test_rising_charge_is_an_error(self):
        with self.assertRaises(MeasurementError):
            charge_gain([0, 10 * PS], [-1e-15, 1e-15])

    def test_garbled(self):
        with self.assertRaises(MeasurementError):
            charge_gain([0, float("nan")], [1e-15, -1e-15])


class ZeroCrossing(unittest.TestCase):
    def test_line(self):
        delays = np.array([-12, 12]) * PS + 30 * PS
        charges = -40e-6 * (delays - 30 * PS)
        self.assertAlmostEqual(zero_crossing(delays, charges), 30 * PS, delta=1e-6 * PS)

    def test_order_does_not_matter(self):
        delays = np.array([10, 34]) * PS
        charges = -35e-6 * (delays - 20 * PS) + 0.1e-15
        forward = zero_crossing(delays, charges)
        backward = zero_crossing(delays[::-1], charges[::-1])
        self.assertAlmostEqual(forward, backward, delta=1e-9 * PS)
        self.assertAlmostEqual(forward, 20 * PS + 0.1e-15 / 35e-6, delta=1e-6 * PS)

    def test_rising_charge_is_an_error(self):
        with self.assertRaises(MeasurementError):
            zero_crossing([0, 10 * PS], [-1e-15, 1e-15])

    def test_equal_delays(self):
        with self.assertRaises(MeasurementError):
            zero_crossing([5 * PS, 5 * PS], [1e-15, -1e-15])


class TrimSummary(unittest.TestCase):
    def test_ideal_trim(self):
        steps = trim_steps((0, 8, 16, 24, 31), delays_of(5 * PS))
        np.testing.assert_allclose(steps, 5 * PS, rtol=1e-12)

    def test_worst_of_two_bands_in_both_orders(self):
        runs = [(75e6, delays_of(5.5 * PS, 2 * PS)), (75e6, delays_of(4.5 * PS, -7 * PS)),
                (95e6, delays_of(3.4 * PS, 1 * PS)), (95e6, delays_of(4.0 * PS, 3 * PS))]
        for order in (runs, runs[::-1]):
            summary = trim_summary(order)
            self.assertAlmostEqual(summary["lsb"], 5.5 * PS, delta=1e-6 * PS)
            self.assertAlmostEqual(summary["reach"], 15 * 3.4 * PS, delta=1e-6 * PS)
            self.assertAlmostEqual(summary["centre"], -7 * PS, delta=1e-6 * PS)

    def test_reach_takes_the_shorter_side(self):
        delays = delays_of(4 * PS)
        delays[0] += 10 * PS
        summary = trim_summary([(75e6, delays), (95e6, delays)])
        self.assertAlmostEqual(summary["reach"], 15 * 4 * PS, delta=1e-6 * PS)

    def test_not_monotonic(self):
        delays = delays_of(4 * PS)
        delays[24] = delays[16] + 1 * PS
        with self.assertRaises(MeasurementError):
            trim_steps((0, 8, 16, 24, 31), delays)

    def test_missing_code(self):
        delays = delays_of(4 * PS)
        del delays[8]
        with self.assertRaises(MeasurementError):
            trim_steps((0, 8, 16, 24, 31), delays)

    def test_missing_reference(self):
        with self.assertRaises(MeasurementError):
            trim_summary([(75e6, delays_of(4 * PS))])


if __name__ == "__main__":
    unittest.main()
