"""Held-code loop run figure tests"""

import unittest

import numpy as np

from mdll import held
from mdll.measure import MeasurementError


def settling(first, moved, frames=40, rate=0.2, settled=-5e-12):
    decay = (1 - rate) ** np.arange(frames)
    errors = settled + first * decay
    vctrl = 0.7 + moved * (1 - decay)
    return errors, vctrl


class Correction(unittest.TestCase):
    def test_slow_start_speeds_up(self):
        print("checking a slow ring that speeds up", flush=True)
        errors, vctrl = settling(-30e-12, 3e-3)
        result = held.correction(errors, vctrl, 20, 3e-12, 3e-12)
        self.assertTrue(result["ok"])
        self.assertAlmostEqual(result["first"], -30e-12, delta=0.5e-12)
        self.assertAlmostEqual(result["settled"], -5e-12, delta=0.5e-12)
        self.assertGreater(result["moved"], 2.5e-3)

    def test_fast_start_slows_down(self):
        print("checking a fast ring that slows down", flush=True)
        errors, vctrl = settling(30e-12, -3e-3)
        self.assertTrue(held.correction(errors, vctrl, 20, 3e-12, 3e-12)["ok"])

    def test_wrong_sign_fails(self):
        print("checking that vctrl moving with the error fails", flush=True)
        errors, vctrl = settling(-30e-12, -3e-3)
        self.assertFalse(held.correction(errors, vctrl, 20, 3e-12, 3e-12)["ok"])
        errors, vctrl = settling(30e-12, 3e-3)
        self.assertFalse(held.correction(errors, vctrl, 20, 3e-12, 3e-12)["ok"])

    def test_error_that_stays_fails(self):
        print("checking that an error that does not settle fails", flush=True)
        errors, vctrl = settling(-30e-12, 3e-3, rate=0.01)
        self.assertFalse(held.correction(errors, vctrl, 20, 3e-12, 3e-12)["ok"])

    def test_start_in_lock_passes(self):
        print("checking that a start within the threshold passes", flush=True)
        errors, vctrl = settling(-1e-12, -1e-4)
        self.assertTrue(held.correction(errors, vctrl, 20, 3e-12, 3e-12)["ok"])

    def test_garbled_input_fails(self):
        print("checking that short or broken records fail", flush=True)
        errors, vctrl = settling(-30e-12, 3e-3)
        with self.assertRaises(MeasurementError):
            held.correction(errors[:10], vctrl[:10], 20, 3e-12, 3e-12)
        with self.assertRaises(MeasurementError):
            held.correction(errors, vctrl[:-1], 20, 3e-12, 3e-12)
        errors[3] = np.nan
        with self.assertRaises(MeasurementError):
            held.correction(errors, vctrl, 20, 3e-12, 3e-12)


class EdgeCount(unittest.TestCase):
    def test_counts_inside_window(self):
        print("checking the divided clock's edge count", flush=True)
        edges = np.arange(0, 1e-6, 4 / 85e6) + 1e-9
        self.assertEqual(held.edge_count(edges, 10e-9, 10e-9 + 16 / 85e6), 4)

    def test_empty_window_fails(self):
        print("checking that an empty window fails", flush=True)
        with self.assertRaises(MeasurementError):
            held.edge_count([1e-9, 2e-9], 5e-9, 5e-9)


if __name__ == "__main__":
    unittest.main()
