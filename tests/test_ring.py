"""Ring tuning measurement tests"""

import shutil
import tempfile
import unittest
from pathlib import Path

import numpy as np

from mdll.measure import MeasurementError
from mdll.ring import VCTRL_LEVELS, band_overlaps, lock_point, plateau_rates, search_band
from mdll.runs import BenchError, ShortPlateau

CASES = Path(__file__).resolve().parent / "cases"
MHZ = 1e6

# rates at v_low of every band at typical and fast (gain bench runs)
TYPICAL_LOWS = (476.9, 511.3, 542.5, 575.9, 612.8, 655.4, 704.6, 761.7)
FAST_LOWS = (583.6, 617.6, 649.0, 683.0, 720.4, 762.2, 809.3, 864.2)


def tuning_folder(data, plateaus):
    """Scratch run folder holding a tuning record and its plateau schedule."""
    folder = Path(tempfile.mkdtemp())
    shutil.copyfile(CASES / data, folder / "ring_tune.data")
    shutil.copyfile(CASES / plateaus, folder / "plateaus.txt")
    return folder


def table_of(bottoms, tops):
    return {band: np.array([low, high]) * MHZ for band, (low, high) in enumerate(zip(bottoms, tops))}


class PlateauRates(unittest.TestCase):
    def rates(self, data, plateaus):
        folder = tuning_folder(data, plateaus)
        self.addCleanup(shutil.rmtree, folder)
        return plateau_rates(folder, 1.8)

    def test_last_cycles_of_each_plateau(self):
        print("checking the rate over the last four cycles of each plateau", flush=True)
        rates = self.rates("ring_tune.data", "ring_tune_plateaus.txt")
        # The first plateau opens with a 400 MHz cycle, which its first four cycles would take in.
        np.testing.assert_allclose(rates, [500 * MHZ, 800 * MHZ], rtol=1e-6)

    def test_short_plateau_fails(self):
        print("checking that a plateau with too few cycles fails", flush=True)
        with self.assertRaises(ShortPlateau):
            self.rates("ring_tune.data", "ring_tune_short_plateaus.txt")

    def test_garbled_record_fails(self):
        print("checking that a garbled tuning record fails", flush=True)
        with self.assertRaises(MeasurementError):
            self.rates("ring_tune_garbled.data", "ring_tune_plateaus.txt")

    def test_missing_record_fails(self):
        print("checking that a missing tuning record fails", flush=True)
        folder = tuning_folder("ring_tune.data", "ring_tune_plateaus.txt")
        self.addCleanup(shutil.rmtree, folder)
        (folder / "ring_tune.data").unlink()
        with self.assertRaises(MeasurementError):
            plateau_rates(folder, 1.8)


class BandOverlaps(unittest.TestCase):
    def test_known_overlaps(self):
        print("checking each pair's overlap, the top of one band over the bottom of the next", flush=True)
        bottoms = [400 + 50 * band for band in range(8)]
        tops = [bottom * 1.5 for bottom in bottoms]
        overlaps = band_overlaps(table_of(bottoms, tops))
        expected = [100 * (1.5 * bottoms[band] / bottoms[band + 1] - 1) for band in range(7)]
        np.testing.assert_allclose(overlaps, expected, rtol=1e-9)
        self.assertAlmostEqual(overlaps[0], 33.3333333, places=5)

    def test_gap_is_negative(self):
        print("checking that a gap between two bands gives a negative overlap", flush=True)
        bottoms = [400 + 100 * band for band in range(8)]
        tops = [bottom + 90 for bottom in bottoms]
        self.assertAlmostEqual(band_overlaps(table_of(bottoms, tops))[2], 100 * (690 / 700 - 1), places=9)

    def test_least_overlap_in_either_place(self):
        print("checking that the least overlap is found first or last", flush=True)
        bottoms = [400 + 50 * band for band in range(8)]
        for narrow, other in ((0, 6), (6, 0)):
            tops = [bottom * 1.4 for bottom in bottoms]
            tops[narrow] = bottoms[narrow + 1] * 1.05
            tops[other] = bottoms[other + 1] * 1.10
            overlaps = band_overlaps(table_of(bottoms, tops))
            self.assertEqual(int(np.argmin(overlaps)), narrow)
            self.assertAlmostEqual(min(overlaps), 5.0, places=9)

    def test_missing_band_fails(self):
        print("checking that a table without band 7 fails", flush=True)
        table = table_of(range(400, 800, 50), range(600, 1000, 50))
        del table[7]
        with self.assertRaises(BenchError):
            band_overlaps(table)

    def test_garbled_rate_fails(self):
        print("checking that a table with a rate that is not a number fails", flush=True)
        table = table_of(range(400, 800, 50), range(600, 1000, 50))
        table[3] = np.array([float("nan"), 800 * MHZ])
        with self.assertRaises(BenchError):
            band_overlaps(table)


class LockPoint(unittest.TestCase):
    # rates rise 50 MHz a level, 400 MHz at 0.5 V to 750 MHz at 1.2 V
    RATES = np.array([400 + 500 * (level - 0.5) for level in VCTRL_LEVELS]) * MHZ

    def test_on_a_level(self):
        print("checking the lock point and gain on a control level", flush=True)
        vctrl, gain = lock_point(self.RATES, 600 * MHZ)
        self.assertAlmostEqual(vctrl, 0.9, places=9)
        # the chord from 0.9 to 1.0 V, 8 (1/600 - 1/650) us over 0.1 V
        self.assertAlmostEqual(gain * 1e9, 10.25641, places=4)

    def test_between_levels(self):
        print("checking the lock point and gain between two control levels", flush=True)
        vctrl, gain = lock_point(self.RATES, 625 * MHZ)
        self.assertAlmostEqual(vctrl, 0.95, places=9)
        self.assertAlmostEqual(gain * 1e9, 9.52381, places=4)

    def test_outside_the_band_fails(self):
        print("checking that a target outside the band fails", flush=True)
        for target in (390 * MHZ, 760 * MHZ):
            with self.assertRaises(BenchError):
                lock_point(self.RATES, target)

    def test_falling_rates_fail(self):
        print("checking that rates falling with vctrl fail", flush=True)
        rates = self.RATES.copy()
        rates[4], rates[5] = rates[5], rates[4]
        with self.assertRaises(BenchError):
            lock_point(rates, 600 * MHZ)

    def test_garbled_rates_fail(self):
        print("checking that too few or non-numeric rates fail", flush=True)
        with self.assertRaises(BenchError):
            lock_point(self.RATES[:6], 600 * MHZ)
        rates = self.RATES.copy()
        rates[3] = float("nan")
        with self.assertRaises(BenchError):
            lock_point(rates, 600 * MHZ)


class SearchBand(unittest.TestCase):
    def lows(self, rates):
        return {band: rate * MHZ for band, rate in enumerate(rates)}

    def test_typical_keeps_band_4(self):
        print("checking the band search on the typical rates at 85 MHz", flush=True)
        self.assertEqual(search_band(self.lows(TYPICAL_LOWS), 680 * MHZ), 4)

    def test_fast_keeps_band_0(self):
        print("checking the band search on the fast rates at 75 MHz", flush=True)
        self.assertEqual(search_band(self.lows(FAST_LOWS), 600 * MHZ), 0)

    def test_fastest_band_kept(self):
        print("checking that a target above every band keeps band 7", flush=True)
        self.assertEqual(search_band(self.lows(TYPICAL_LOWS), 900 * MHZ), 7)

    def test_keep_bound(self):
        print("checking that a band exactly at 30/32 of the target is kept and one just over is dropped", flush=True)
        rates = list(TYPICAL_LOWS)
        rates[5] = 680 * 30 / 32
        self.assertEqual(search_band(self.lows(rates), 680 * MHZ), 5)
        rates[5] = 680 * 30 / 32 + 0.01
        self.assertEqual(search_band(self.lows(rates), 680 * MHZ), 4)

    def test_missing_band_fails(self):
        print("checking that rates without a trial band fail", flush=True)
        lows = self.lows(TYPICAL_LOWS)
        del lows[6]
        with self.assertRaises(BenchError):
            search_band(lows, 680 * MHZ)

    def test_garbled_rates_fail(self):
        print("checking that a rate or target that is not a positive number fails", flush=True)
        lows = self.lows(TYPICAL_LOWS)
        lows[4] = float("nan")
        with self.assertRaises(BenchError):
            search_band(lows, 680 * MHZ)
        with self.assertRaises(BenchError):
            search_band(self.lows(TYPICAL_LOWS), -680 * MHZ)


if __name__ == "__main__":
    unittest.main()
