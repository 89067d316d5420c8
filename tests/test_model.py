"""Model fit and run tests"""

import math
import unittest
from pathlib import Path

import numpy as np

from mdll import model
from mdll.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
LEVELS = (0.5, 0.85, 1.2)
SLOPE = 1.2  # natural log of frequency per volt


def exponential_table(base=500e6, step=1.07):
    """Rings whose frequency is base * step^band * exp(SLOPE (v - 0.5))."""
    return {band: [base * step ** band * math.exp(SLOPE * (level - 0.5)) for level in LEVELS] for band in range(8)}


def fitted(icp=(30e-6, 45e-6), c_int=2e-12, table=None):
    delays = {code: (16 - code) * 5e-12 for code in model.TRIM_POINTS}
    return model.fit(table or exponential_table(), LEVELS,
                     {0: {"lead": 0.4, "timeout": 0.7, "early_pump": 0.4, "late_pump": 0.3},
                      7: {"lead": 0.5, "timeout": 0.6, "early_pump": 0.5, "late_pump": 0.35}},
                     {0: (75e6, delays, icp[0]), 7: (95e6, delays, icp[1])},
                     (c_int, 3e-12), 1e-12, 80e-9, 1.8, 0.5)


class RingTable(unittest.TestCase):
    def test_between_levels(self):
        params = fitted()
        expected = 500e6 * 1.07 ** 3 * math.exp(SLOPE * 0.3)
        self.assertAlmostEqual(model.ring_frequency(params, 3, 0.8) / expected, 1.0, places=9)

    def test_lock_point(self):
        params = fitted()
        target = 500e6 * math.exp(SLOPE * 0.4)
        self.assertAlmostEqual(model.lock_vctrl(params, 0, target), 0.9, places=6)
        self.assertIsNone(model.lock_vctrl(params, 0, 10e9))


class LoopGain(unittest.TestCase):
    def test_beta_known_answer(self):
        # 8 T = 8 / f, so G = 8 SLOPE / f at lock and beta = G Icp / C_int
        params = fitted()
        fref = 85e6
        band = 2
        icp = 30e-6 + 15e-6 * band / 7
        expected = 8 * SLOPE / (8 * fref) * icp / 2e-12
        self.assertAlmostEqual(model.beta(params, band, fref) / expected, 1.0, places=4)

    def test_bandwidth_formula(self):
        params = fitted()
        width, band, fref, gain = model.loop_bandwidth(params, references=[85e6])
        self.assertAlmostEqual(width, -math.log(1 - gain) * 85e6 / (2 * math.pi), places=3)

    def test_widest_in_both_orders(self):
        # a larger Icp at band 7 makes band 7 the widest; the reverse makes band 0 the widest
        wide_top = model.loop_bandwidth(fitted(icp=(20e-6, 60e-6)), references=[80e6])
        wide_bottom = model.loop_bandwidth(fitted(icp=(60e-6, 20e-6)), references=[80e6])
        reachable = [band for band in range(8) if model.lock_vctrl(fitted(), band, 640e6) is not None]
        self.assertEqual(wide_top[1], max(reachable))
        self.assertEqual(wide_bottom[1], min(reachable))

    def test_unstable_gain_fails(self):
        with self.assertRaises(model.ModelError):
            model.loop_bandwidth(fitted(c_int=0.05e-12))


class Fit(unittest.TestCase):
    def test_trim_current(self):
        params = fitted()
        # code 0 sits 80 ps early at band 0, 75 MHz: I = Icp D fref
        self.assertAlmostEqual(params["trim"][0][0], 30e-6 * 80e-12 * 75e6, places=15)
        self.assertLess(params["trim"][1][-1], 0)

    def test_missing_band_fails(self):
        table = exponential_table()
        del table[5]
        with self.assertRaises(model.ModelError):
            fitted(table=table)

    def test_missing_edge_figure_fails(self):
        with self.assertRaises(model.ModelError):
            model.fit(exponential_table(), LEVELS, {0: {"lead": 0.4, "timeout": 0.7}, 7: {"lead": 0.5, "timeout": 0.6}},
                      {0: (75e6, {code: 0.0 for code in model.TRIM_POINTS}, 30e-6),
                       7: (95e6, {code: 0.0 for code in model.TRIM_POINTS}, 45e-6)},
                      (2e-12, 0.0), 0.0, 80e-9, 1.8, 0.5)

    def test_falling_rate_fails(self):
        table = exponential_table()
        table[2] = table[2][::-1]
        with self.assertRaises(model.ModelError):
            fitted(table=table)


class HoldFigures(unittest.TestCase):
    def record(self, c_int=2e-12, leak=5e-12):
        time = np.linspace(0, 70e-9, 7001)
        charge = np.clip((time - 30e-9) / 10e-9, 0, 1) * 10e-6 * 10e-9
        return time, 0.85 + (charge - leak * time) / c_int

    def test_known_answer(self):
        c_int, leak = model.hold_figures(*self.record(), 30e-9, 10e-9, 10e-6)
        self.assertAlmostEqual(c_int / 2e-12, 1.0, places=6)
        self.assertAlmostEqual(leak / 5e-12, 1.0, places=3)

    def test_leak_sign(self):
        c_int, leak = model.hold_figures(*self.record(leak=-5e-12), 30e-9, 10e-9, 10e-6)
        self.assertLess(leak, 0)

    def test_short_record_fails(self):
        time, vctrl = self.record()
        with self.assertRaises(MeasurementError):
            model.hold_figures(time[:4000], vctrl[:4000], 30e-9, 10e-9, 10e-6)

    def test_no_rise_fails(self):
        time, vctrl = self.record()
        with self.assertRaises(MeasurementError):
            model.hold_figures(time, 0.85 + 0 * vctrl, 30e-9, 10e-9, 10e-6)


class ParameterFile(unittest.TestCase):
    def test_round_trip(self):
        params = fitted()
        path = CASES.parent / "model_round_trip.tmp"
        try:
            model.write_params(params, path, ["round trip"])
            back = model.read_params(path)
        finally:
            path.unlink(missing_ok=True)
        self.assertEqual(back["levels"], list(LEVELS))
        self.assertAlmostEqual(back["ring"][7][2] / params["ring"][7][2], 1.0, places=8)
        self.assertAlmostEqual(back["trim"][1][4] / params["trim"][1][4], 1.0, places=5)

    def test_garbled_fails(self):
        with self.assertRaises(model.ModelError):
            model.read_params(CASES / "model_garbled.txt")

    def test_missing_fails(self):
        with self.assertRaises(model.ModelError):
            model.read_params(CASES / "no_such_model_file.txt")


class CaseOutput(unittest.TestCase):
    def test_unfinished_case_fails(self):
        text = (CASES / "model_output_unfinished.txt").read_text()
        with self.assertRaises(model.ModelError):
            model.parse_output(text, "cold")

    def test_finished_case(self):
        text = (CASES / "model_output_unfinished.txt").read_text() + "done cold checks 1 failures 0\n"
        record = model.parse_output(text, "cold")
        self.assertEqual(record["figures"]["lock_time_us"], [12.1])
        self.assertEqual(record["checks"], [("lock", True, "lock 12.100 us after reset at 75.0 MHz")])

    def test_error_line_fails(self):
        text = "%Error: pump_model.sv:52: Assertion failed\ndone cold checks 0 failures 0\n"
        with self.assertRaises(model.ModelError):
            model.parse_output(text, "cold")

    def test_garbled_check_fails(self):
        with self.assertRaises(model.ModelError):
            model.parse_output("check cold lock maybe\ndone cold checks 1 failures 0\n", "cold")


if __name__ == "__main__":
    unittest.main()


class Preset(unittest.TestCase):
    def test_preset_vctrl_known_answer(self):
        print("checking the preset control voltage for a slow start", flush=True)
        params = fitted()
        fref = 500e6 * math.exp(SLOPE * 0.4) / 8
        # 8 T = 8 / f, so d(8 T)/dv = 8 SLOPE / f at lock and 200 ps is 200 ps / that gain lower
        gain = 8 * SLOPE / (8 * fref)
        self.assertAlmostEqual(model.preset_vctrl(params, 0, fref, 200e-12), 0.9 - 200e-12 / gain, places=5)

    def test_unreachable_band_fails(self):
        print("checking that a band that cannot reach 8 fref fails", flush=True)
        with self.assertRaises(model.ModelError):
            model.preset_vctrl(fitted(), 0, 1e9, 200e-12)

    def test_settling_run_locks(self):
        print("running the model's settling run from a preset at typical's committed parameters", flush=True)
        params = model.read_params(CASES / "model_typical.txt")
        # Band 5 rather than the register's reset band 4, so that a lost MANUAL write shows.
        vpre = model.preset_vctrl(params, 5, 85e6, 200e-12)
        figures, checks = model.settling_run(params, 5, vpre, 85e6)
        self.assertEqual([name for name, ok, _ in checks if not ok], [])
        self.assertIn(int(figures["final_trim"]), range(12, 21))
        self.assertEqual(figures["final_band"], 5)
        self.assertGreater(figures["final_vctrl"], vpre)
