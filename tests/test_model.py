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


def injection_rows():
    """A ring whose edge follows the reference at half its lead, over the window of a 680 MHz ring."""
    rows = []
    for reference in (-320e-12, -280e-12, -240e-12, -200e-12, -160e-12):
        ring = 0.5 * (reference + 240e-12)
        rows.append({"reference": reference, "ring": ring, "ref_g": 370e-12 + ring, "inj": 360e-12 + ring,
                     "close": 500e-12 + ring})
    edge = {"ref_g": 300e-12, "inj": 290e-12, "close": 450e-12}
    return {"rows": rows, "early": {"reference": -360e-12, "ring": -90e-12, **edge},
            "late": {"reference": -100e-12, "ring": 70e-12, **edge, "ref_g": 470e-12, "inj": 460e-12},
            "window_open": -256e-12, "window_fb_g": 380e-12, "window_own": 370e-12, "fall_ref_g": 60e-12,
            "fall_fb_g": 70e-12}


class InjectionTable(unittest.TestCase):
    def params(self):
        return model.fit(exponential_table(), LEVELS, {4: {"lead": 0.4, "timeout": 0.5, "early_pump": 0.6,
                                                           "late_pump": 0.55}},
                         {4: (85e6, {code: (16 - code) * 4e-12 for code in model.TRIM_POINTS}, 45e-6)},
                         (2e-12, 4e-12), 3e-12, 0.0, 1.8, 0.5, injection=injection_rows(), bands=(4,))

    def test_round_trip(self):
        print("checking the injection rows through a parameter file", flush=True)
        params = self.params()
        path = CASES.parent / "model_injection.tmp"
        try:
            model.write_params(params, path, ["injection round trip"])
            back = model.read_params(path)
        finally:
            path.unlink(missing_ok=True)
        self.assertEqual(back["edge_bands"], [4])
        self.assertEqual(sorted(back["ring"]), list(range(8)))
        self.assertEqual(len(back["injection"]["rows"]), 5)
        self.assertAlmostEqual(back["injection"]["rows"][1]["ring"] / 1e-12, -20, places=4)
        self.assertAlmostEqual(back["injection"]["late"]["ref_g"] / 1e-12, 470, places=4)

    def test_one_band_is_every_band(self):
        print("checking that figures of one band stand for every band", flush=True)
        params = self.params()
        self.assertEqual(model.by_band(params["icp"], 0, params["edge_bands"]), 45e-6)
        self.assertEqual(model.by_band(params["icp"], 7, params["edge_bands"]), 45e-6)

    def test_rows_out_of_order_fail(self):
        print("checking that rows that do not rise in reference time fail", flush=True)
        table = injection_rows()
        table["rows"][1], table["rows"][2] = table["rows"][2], table["rows"][1]
        with self.assertRaises(model.ModelError):
            model.check_injection(table)

    def test_missing_window_figure_fails(self):
        print("checking that a table without the window's opening fails", flush=True)
        table = injection_rows()
        del table["window_open"]
        with self.assertRaises(model.ModelError):
            model.check_injection(table)

    def test_step_both_ways(self):
        print("running the model's phase step later and earlier through the injection rows", flush=True)
        params = self.params()
        vctrl = model.lock_vctrl(params, 4, 680e6)
        later = model.phase_step(params, 4, vctrl, 16, 85e6, 20e-12, frames=6, before=3)
        earlier = model.phase_step(params, 4, vctrl, 16, 85e6, -20e-12, frames=6, before=3)
        self.assertEqual(sorted(later), list(range(-3, 6)))
        # a later reference lifts ref_g by the row's slope of 0.5 and the ring's own edge by none,
        # so fb_g less ref_g falls by 10 ps in the step's frame, and rises by 10 ps the other way
        self.assertAlmostEqual((later[0] - later[-1]) / 1e-12, -10, delta=0.5)
        self.assertAlmostEqual((earlier[0] - earlier[-1]) / 1e-12, 10, delta=0.5)

    def test_zero_step_fails(self):
        print("checking that a step of zero fails", flush=True)
        with self.assertRaises(model.ModelError):
            model.phase_step(self.params(), 4, 0.7, 16, 85e6, 0.0)

    def test_garbled_rows_fail_in_the_model(self):
        print("checking that the model refuses a file whose rows are cut short", flush=True)
        params = self.params()
        path = CASES.parent / "model_injection_cut.tmp"
        try:
            text = model.params_text(params)
            path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("row_04")) + "\n")
            with self.assertRaises(model.ModelError):
                model.run_case(path, "step", 85e6, ["+band=4", "+trim=16", "+vctrl=0.7"])
        finally:
            path.unlink(missing_ok=True)
