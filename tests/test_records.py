"""Logic record and runt tests"""

import unittest
from pathlib import Path

import numpy as np

from mdll import measure

CASES = Path(__file__).resolve().parent / "cases"


class ReadVcd(unittest.TestCase):
    def setUp(self):
        self.signals = measure.read_vcd(CASES / "measure_status.vcd")

    def test_names_and_scale(self):
        self.assertEqual(set(self.signals), {"lock_d", "count2_d", "count1_d", "count0_d"})
        times, values = self.signals["lock_d"]
        self.assertAlmostEqual(times[-1], 4.5e-9, delta=1e-15)
        self.assertEqual(list(values), [-1, 0, 1, 0, 1])

    def test_unknown_value_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.level_at(self.signals["lock_d"], 0.5e-9)

    def test_time_before_record_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.level_at(self.signals["count0_d"], -1e-9)

    def test_word_in_both_orders(self):
        names = ["count2_d", "count1_d", "count0_d"]
        self.assertEqual(measure.word_from_vcd(self.signals, names, 1.5e-9), 4)
        self.assertEqual(measure.word_from_vcd(self.signals, names, 2.2e-9), 6)
        self.assertEqual(measure.word_from_vcd(self.signals, names, 3.5e-9), 3)
        self.assertEqual(measure.word_from_vcd(self.signals, names[::-1], 3.5e-9), 6)

    def test_missing_signal_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.word_from_vcd(self.signals, ["count3_d"], 3.5e-9)

    def test_rises(self):
        edges = measure.rises(self.signals["lock_d"])
        self.assertEqual(len(edges), 2)
        self.assertAlmostEqual(edges[0], 2.5e-9, delta=1e-15)
        self.assertAlmostEqual(edges[1], 4.5e-9, delta=1e-15)


class BadVcd(unittest.TestCase):
    def test_missing_file(self):
        with self.assertRaises(measure.MeasurementError):
            measure.read_vcd(CASES / "no_such_record.vcd")

    def test_garbled_time(self):
        with self.assertRaises(measure.MeasurementError):
            measure.read_vcd(CASES / "measure_status_garbled.vcd")

    def test_truncated_header(self):
        with self.assertRaises(measure.MeasurementError):
            measure.read_vcd(CASES / "measure_status_truncated.vcd")


if __name__ == "__main__":
    unittest.main()


class Runts(unittest.TestCase):
    def wave(self, levels):
        """Piecewise-linear wave through the given levels, 100 ps apart."""
        time = np.arange(len(levels)) * 100e-12
        return time, np.array(levels, dtype=float)

    def test_clean_clock_has_none(self):
        time, value = self.wave([0, 1.8, 1.8, 0, 0, 1.8, 0])
        self.assertEqual(measure.runts(time, value, 1.8), 0)

    def test_low_runt(self):
        time, value = self.wave([0, 0.9, 0, 0, 1.8, 0])
        self.assertEqual(measure.runts(time, value, 1.8), 1)

    def test_high_runt(self):
        time, value = self.wave([1.8, 0.9, 1.8, 0, 0.2, 0, 1.8])
        self.assertEqual(measure.runts(time, value, 1.8), 1)

    def test_runts_in_both_directions(self):
        time, value = self.wave([0, 1.0, 0, 1.8, 0.8, 1.8, 0])
        self.assertEqual(measure.runts(time, value, 1.8), 2)

    def test_garbled_input_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.runts(np.arange(4), np.array([0, np.nan, 1.8, 0]), 1.8)
