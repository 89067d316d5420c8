"""Kept band bandwidth tests"""

import math
import unittest

from mdll.gain import bandwidth
from mdll.runs import BenchError


class Bandwidth(unittest.TestCase):
    def test_known_bandwidth(self):
        print("checking beta and the bandwidth from gain, Icp and C_int", flush=True)
        width, beta = bandwidth(10e-9, 50e-6, 2e-12, 85e6)
        self.assertAlmostEqual(beta, 0.25, places=12)
        # -ln(0.75) 85 MHz / 2 pi
        self.assertAlmostEqual(width / 1e6, 3.89183, places=4)

    def test_half_c_int_doubles_beta(self):
        print("checking that half the C_int doubles beta and more than doubles the bandwidth", flush=True)
        width, beta = bandwidth(10e-9, 50e-6, 1e-12, 85e6)
        self.assertAlmostEqual(beta, 0.5, places=12)
        self.assertAlmostEqual(width / 1e6, math.log(2) * 85 / (2 * math.pi), places=9)
        self.assertGreater(width / 1e6, 7.5)

    def test_unstable_loop_fails(self):
        print("checking that beta of one or more fails", flush=True)
        with self.assertRaises(BenchError):
            bandwidth(40e-9, 50e-6, 2e-12, 85e6)

    def test_garbled_inputs_fail(self):
        print("checking that a negative, zero or missing input fails", flush=True)
        for values in ((-10e-9, 50e-6, 2e-12, 85e6), (10e-9, 0.0, 2e-12, 85e6), (10e-9, 50e-6, float("nan"), 85e6)):
            with self.assertRaises(BenchError):
                bandwidth(*values)


if __name__ == "__main__":
    unittest.main()
