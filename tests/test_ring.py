"""Ring tuning measurement tests"""

import shutil
import tempfile
import unittest
from pathlib import Path

import numpy as np

from mdll.measure import MeasurementError
from mdll.ring import (SETTLE_SHARE, VCTRL_LEVELS, WINDOW_CYCLES, Unsettled, band_overlaps, drain_conditions,
                       gate_drains, lock_point, netlist_lines, plateau_rates, search_band)
from mdll.runs import BenchError, ShortPlateau

CASES = Path(__file__).resolve().parent / "cases"
MHZ = 1e6

# rates at v_low of every band at typical and fast (gain bench runs)
TYPICAL_LOWS = (476.9, 511.3, 542.5, 575.9, 612.8, 655.4, 704.6, 761.7)
FAST_LOWS = (583.6, 617.6, 649.0, 683.0, 720.4, 762.2, 809.3, 864.2)


def tuning_folder(edges, plateaus):
    """Scratch run folder holding a tuning record with fb rising at the given times, and its schedule.

    fb ramps through half the supply in 20 ps on each given rise and halfway between two rises.
    """
    folder = Path(tempfile.mkdtemp())
    rises = np.asarray(edges, dtype=float)
    falls = (rises[:-1] + rises[1:]) / 2
    points = [(0.0, 0.0)]
    for time, low, high in sorted([(time, 0.0, 1.8) for time in rises] + [(time, 1.8, 0.0) for time in falls]):
        points += [(time - 10e-12, low), (time + 10e-12, high)]
    points.append((points[-1][0] + 1e-9, points[-1][1]))
    lines = [" time            v(fb)           v(vctrl)"]
    lines += [f" {time:.12e}  {value:.6e}  5.000000e-01" for time, value in points]
    (folder / "ring_tune.data").write_text("\n".join(lines) + "\n")
    (folder / "plateaus.txt").write_text("".join(" ".join(f"{cell:.6e}" for cell in row) + "\n" for row in plateaus))
    return folder


def table_of(bottoms, tops):
    return {band: np.array([low, high]) * MHZ for band, (low, high) in enumerate(zip(bottoms, tops))}


def rises(start, periods):
    return start + np.concatenate(([0.0], np.cumsum(periods)))


def settled_edges():
    """500 MHz after a start 20 % slow that settles over eight cycles, then 800 MHz after a band step."""
    start = [2.4e-9 * 0.8 ** index + 2e-9 * (1 - 0.8 ** index) for index in range(8)]
    first = rises(1e-9, start + [2e-9] * 12)
    second = rises(first[-1] + 1.25e-9, [1.25e-9] * 10)
    plateaus = [(0.0, first[8] - 0.1e-9, first[-1] + 0.5e-9, 0, 0.5),
                (first[-1] + 0.5e-9, first[-1] + 0.8e-9, second[-1] + 0.3e-9, 1, 0.5)]
    return np.concatenate((first, second)), plateaus


class PlateauRates(unittest.TestCase):
    def rates(self, edges, plateaus):
        folder = tuning_folder(edges, plateaus)
        self.addCleanup(shutil.rmtree, folder)
        return plateau_rates(folder, 1.8)

    def test_settled_record(self):
        print("checking the rate of each plateau of a settled record from its last window", flush=True)
        edges, plateaus = settled_edges()
        # Read from its start, the first plateau would give 453 MHz.
        np.testing.assert_allclose(self.rates(edges, plateaus), [500 * MHZ, 800 * MHZ], rtol=1e-6)

    def test_rising_rate_fails(self):
        print("checking that a rate still rising 0.1 % a cycle fails on the plateau that holds it", flush=True)
        edges, plateaus = settled_edges()
        second = rises(edges[20] + 1.25e-9, [1.25e-9 * 0.999 ** index for index in range(10)])
        edges = np.concatenate((edges[:21], second))
        plateaus[1] = plateaus[1][:2] + (second[-1] + 0.3e-9,) + plateaus[1][3:]
        with self.assertRaises(Unsettled) as caught:
            self.rates(edges, plateaus)
        self.assertEqual(caught.exception.plateaus, [1])

    def test_falling_rate_fails_in_either_place(self):
        print("checking that a rate falling 0.1 % a cycle fails, first plateau or second", flush=True)
        for place in (0, 1):
            periods = [[2e-9] * 20, [1.25e-9] * 10]
            periods[place] = [period * 1.001 ** index for index, period in enumerate(periods[place])]
            first = rises(1e-9, periods[0])
            second = rises(first[-1] + 1.25e-9, periods[1])
            plateaus = [(0.0, first[10] - 0.1e-9, first[-1] + 0.5e-9, 0, 0.5),
                        (first[-1] + 0.5e-9, first[-1] + 0.8e-9, second[-1] + 0.3e-9, 1, 0.5)]
            with self.assertRaises(Unsettled) as caught:
                self.rates(np.concatenate((first, second)), plateaus)
            self.assertEqual(caught.exception.plateaus, [place])

    def test_drift_within_share_passes(self):
        print("checking that a drift just inside the share passes and one just outside fails", flush=True)
        for drift, settled in ((0.9 * SETTLE_SHARE, True), (1.1 * SETTLE_SHARE, False)):
            step = (1 + drift) ** (1 / WINDOW_CYCLES)
            periods = [2e-9] * 10 + [2e-9 / step ** index for index in range(1, 2 * WINDOW_CYCLES + 1)]
            edges = rises(1e-9, periods)
            plateaus = [(0.0, edges[10] - 0.1e-9, edges[-1] + 0.5e-9, 0, 0.5)]
            if settled:
                self.rates(edges, plateaus)
            else:
                with self.assertRaises(Unsettled):
                    self.rates(edges, plateaus)

    def test_short_plateau_fails(self):
        print("checking that a plateau with too few cycles after settling fails", flush=True)
        edges, plateaus = settled_edges()
        plateaus[1] = plateaus[1][:1] + (edges[-5] - 0.1e-9,) + plateaus[1][2:]
        with self.assertRaises(ShortPlateau):
            self.rates(edges, plateaus)

    def test_garbled_record_fails(self):
        print("checking that a garbled tuning record fails", flush=True)
        folder = tuning_folder(*settled_edges())
        self.addCleanup(shutil.rmtree, folder)
        shutil.copyfile(CASES / "ring_tune_garbled.data", folder / "ring_tune.data")
        with self.assertRaises(MeasurementError):
            plateau_rates(folder, 1.8)

    def test_garbled_schedule_fails(self):
        print("checking that a plateau schedule of four columns, or read before it begins, fails", flush=True)
        edges, plateaus = settled_edges()
        for rows in ([row[:1] + row[2:] for row in plateaus], [(1e-9, 0.5e-9, 3e-8, 0, 0.5)]):
            with self.assertRaises(BenchError):
                self.rates(edges, rows)

    def test_missing_record_fails(self):
        print("checking that a missing tuning record fails", flush=True)
        folder = tuning_folder(*settled_edges())
        self.addCleanup(shutil.rmtree, folder)
        (folder / "ring_tune.data").unlink()
        with self.assertRaises(MeasurementError):
            plateau_rates(folder, 1.8)


class DrainConditions(unittest.TestCase):
    def test_drains_of_pfets_on_vp(self):
        print("checking that the pfets on vp are found through the hierarchy and nothing else", flush=True)
        drains = gate_drains(netlist_lines(CASES / "ring_drains.spice"), "ring", "xring", "vp", "pfet")
        self.assertEqual(drains, ["xring.vp", "xring.vn", "xring.xstage1.net1", "xring.xstage2.net1",
                                  "xring.xstage2.xinner.mid"])

    def test_conditions_leave_out_vp_and_vn(self):
        print("checking that the conditions set each drain to vdd and leave vp and vn alone", flush=True)
        text = drain_conditions(CASES / "ring_drains.spice")
        self.assertIn("v(xring.xstage1.net1)={vdd}", text)
        self.assertNotIn("xring.vn", text)
        self.assertNotIn("xring.vp)", text)

    def test_ring_without_drains_fails(self):
        print("checking that a ring with no pfet on vp, or no ring, fails", flush=True)
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        lone = "XM1 a b vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1"
        (folder / "cells.spice").write_text(f".subckt ring vdd vss\n{lone}\n.ends\n")
        with self.assertRaises(BenchError):
            drain_conditions(folder / "cells.spice")
        (folder / "cells.spice").write_text(".subckt other vdd vss\n.ends\n")
        with self.assertRaises(BenchError):
            drain_conditions(folder / "cells.spice")
        with self.assertRaises(BenchError):
            drain_conditions(folder / "missing.spice")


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
