"""Settling run tests"""

import shutil
import tempfile
import unittest
from pathlib import Path

import numpy as np

from mdll import model, settle
from mdll.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
FREF = 100e6


def record_folder(vcd_edit=None):
    """A scratch folder with the committed settling-run record, its VCD text edited if asked."""
    folder = Path(tempfile.mkdtemp())
    text = (CASES / "settle_lock.vcd").read_text()
    (folder / "loop_settle.vcd").write_text(vcd_edit(text) if vcd_edit else text)
    shutil.copyfile(CASES / "settle_lock.data", folder / "loop_settle.data")
    return folder


class Figures(unittest.TestCase):
    def figures(self, vcd_edit=None, band=5):
        folder = record_folder(vcd_edit)
        try:
            return settle.settle_figures(folder, FREF, band)
        finally:
            shutil.rmtree(folder)

    def test_known_lock(self):
        print("checking lock, band, code and vctrl of a recorded settling run", flush=True)
        figures = self.figures()
        self.assertEqual(figures["locked"], 1)
        self.assertEqual(figures["lock_frame"], 151)
        self.assertAlmostEqual(figures["held_frames"], 33.0, places=6)
        self.assertEqual((figures["band"], figures["code"], figures["step"]), (5, 18, 5))
        self.assertEqual(figures["codes_locked"], [18])
        self.assertAlmostEqual(figures["vctrl"], 0.62, places=6)

    def test_other_band_fails(self):
        print("checking that a run whose band is not the kept band is not locked", flush=True)
        self.assertEqual(self.figures(band=4)["locked"], 0)

    def test_late_frame_after_lock_fails(self):
        print("checking that a late_first frame while locked clears locked", flush=True)
        figures = self.figures(lambda text: text.replace("#1300000000", "#1600000000").replace("#1310000000", "#1610000000"))
        self.assertEqual(figures["late_after_lock"], 1)
        self.assertEqual(figures["locked"], 0)

    def test_short_hold_fails(self):
        print("checking that lock held under a tracker cycle is not locked", flush=True)
        figures = self.figures(lambda text: text.replace("#1525000000", "#1600000000"))
        self.assertLess(figures["held_frames"], 31)
        self.assertEqual(figures["locked"], 0)

    def test_no_lock(self):
        print("checking a run whose lock never rose", flush=True)
        figures = self.figures(lambda text: text.replace("#1525000000\n1!\n", ""))
        self.assertEqual(figures["locked"], 0)
        self.assertNotIn("lock_frame", figures)

    def test_garbled_record_fails(self):
        print("checking that a cut record fails", flush=True)
        with self.assertRaises(MeasurementError):
            self.figures(lambda text: text.split("$enddefinitions")[0])


class Sources(unittest.TestCase):
    def test_merged_events(self):
        print("checking the d_source text of merged events", flush=True)
        text = settle.source_lines(["a", "b"], [(2e-9, "b", 1), (1e-9, "a", 1), (2e-9, "a", 0)])
        lines = text.splitlines()
        self.assertEqual(lines[0], "* a b")
        self.assertEqual(lines[1].split()[1:], ["0s", "0s"])
        self.assertEqual([line.split()[1:] for line in lines[2:]], [["1s", "0s"], ["0s", "1s"]])
        self.assertAlmostEqual(float(lines[3].split()[0]), 2e-9, places=20)

    def test_event_at_zero_fails(self):
        print("checking that an event at time zero fails", flush=True)
        with self.assertRaises(settle.SettleError):
            settle.source_lines(["a"], [(0.0, "a", 1)])

    def test_reference_and_samples(self):
        print("checking the reference and the sampling clock", flush=True)
        lines = settle.reference_text(FREF, 3).splitlines()[2:]
        times = np.array([float(line.split()[0]) for line in lines])
        states = [line.split()[1:] for line in lines]
        ring_rises = [t for t, now, before in zip(times[1:], states[1:], states[:-1]) if now[2] == "1s" and before[2] == "0s"]
        np.testing.assert_allclose(ring_rises, settle.FIRST_REFERENCE + np.arange(4) / FREF, atol=1e-15)
        sample_rises = [t for t, now, before in zip(times[1:], states[1:], states[:-1]) if now[3] == "1s" and before[3] == "0s"]
        steps = np.diff(sample_rises)
        np.testing.assert_allclose(steps, 1 / FREF / settle.SAMPLES_PER_FRAME, atol=1e-15)
        # a sample a picosecond ahead of every reference edge
        for rise in ring_rises:
            self.assertTrue(np.any(np.abs(np.array(sample_rises) - (rise - settle.SAMPLE_LEAD)) < 1e-15))


def injection_table():
    rows = [{"reference": reference, "ring": reference + 250 * PS, "ref_g": 350 * PS, "inj": 340 * PS,
             "close": 500 * PS} for reference in (-300 * PS, -250 * PS, -200 * PS)]
    edge = {"ring": -150 * PS, "ref_g": 290 * PS, "inj": 280 * PS, "close": 450 * PS}
    return {"rows": rows, "early": {"reference": -350 * PS, **edge}, "late": {"reference": 60 * PS, **edge},
            "window_open": -250 * PS, "window_fb_g": 380 * PS, "window_own": 370 * PS, "fall_ref_g": 60 * PS,
            "fall_fb_g": 70 * PS}


class CosimParameters(unittest.TestCase):
    def test_half_ramp_ahead(self):
        print("checking that the co-simulated ring's edges lead by half their ramps", flush=True)
        params = {"injection": model.check_injection(injection_table())}
        ramps = {"ref_g": (60 * PS, 50 * PS), "fb_g": (40 * PS, 30 * PS), "inj": (20 * PS, 10 * PS),
                 "own": (80 * PS, 70 * PS), "samp": (100 * PS, 90 * PS)}
        shifted = settle.cosim_params(params, ramps)["injection"]
        first = shifted["rows"][0]
        self.assertAlmostEqual(first["ref_g"] / PS, 320, places=6)
        self.assertAlmostEqual(shifted["window_fb_g"] / PS, 360, places=6)
        self.assertAlmostEqual(first["inj"] / PS, 330, places=6)
        self.assertAlmostEqual(shifted["window_own"] / PS, 330, places=6)
        self.assertAlmostEqual(first["close"] / PS, 455, places=6)
        self.assertAlmostEqual(first["ring"], params["injection"]["rows"][0]["ring"], places=20)
        self.assertAlmostEqual(shifted["window_open"] / PS, -300, places=6)
        # ref_g falls half its fall ramp ahead of where the shifted close puts it
        self.assertAlmostEqual(shifted["fall_ref_g"] / PS, 60 - 25 + 45, places=6)

    def test_ramp_from_edge_time(self):
        print("checking the ramp of a 10 to 90 % edge time", flush=True)
        ramps, values = settle.ramp_params({"ref_g": (40 * PS, 24 * PS)})
        self.assertAlmostEqual(ramps["ref_g"][0] / PS, 50, places=6)
        self.assertAlmostEqual(ramps["ref_g"][1] / PS, 30, places=6)
        self.assertEqual(values["ramp_ref_g"], "5.0000e-11")


class RunChecks(unittest.TestCase):
    def test_edge_counts(self):
        print("checking that a lost edge in a window fails", flush=True)
        time = np.linspace(0, 10e-9, 10001)

        def pulses(start, width):
            return (((time - start) % 2e-9) < width).astype(float) * 1.8 * (time >= start)

        data = {"time": time, "v(samp)": pulses(0.5e-9, 1e-9)}
        for name, start in (("ref_g", 0.8e-9), ("fb_g", 0.9e-9), ("inj", 0.7e-9), ("own", 0.75e-9)):
            data[f"v({name})"] = pulses(start, 0.4e-9)
        # the last window opens at 8.5 ns and closes at 9.5 ns; one more opening would be cut by the end
        self.assertEqual(settle.edge_counts(data, 1.8), 5)
        data["v(inj)"] = np.where((time > 4e-9) & (time < 5.5e-9), 0.0, data["v(inj)"])
        with self.assertRaisesRegex(settle.SettleError, "1 of 5 windows"):
            settle.edge_counts(data, 1.8)

    def test_cosim_warnings(self):
        print("checking that d_cosim's late outputs are found in a log", flush=True)
        text = "Reference value\nInstance: asettle   Message: WARNING: output scheduled with impossible delay (-1e-11)\n"
        self.assertEqual(len(settle.cosim_warnings(text)), 1)
        self.assertEqual(settle.cosim_warnings("Reference value : 1e-9\n"), [])


class Placement(unittest.TestCase):
    def test_shift_guess(self):
        print("checking the guessed shift against its table and the late shift", flush=True)
        stage = 100 * PS
        self.assertAlmostEqual(settle.shift_guess(0.14 * stage, stage, 50 * PS) / PS, -37, places=6)
        self.assertAlmostEqual(settle.shift_guess(-stage, stage, 50 * PS) / PS, -101, places=6)
        self.assertAlmostEqual(settle.shift_guess(5 * stage, stage, 45 * PS) / PS, 38, places=6)
        self.assertAlmostEqual(settle.shift_guess(5 * stage, stage, 30 * PS) / PS, 30, places=6)

    def test_table_points(self):
        print("checking that the table run places one reference a window", flush=True)
        free = [{"fb": 5e-9 + index * 12e-9, "carry": 70 * PS} for index in range(settle.FIRST_WINDOW + 1)]
        points, stop, spacing = settle.table_points(free, 1.45e-9, 280 * PS, 1.8)
        # the first reference reaches rs at its place after the last free window's fb rise
        rise = (points[0][0] + points[1][0]) / 2
        self.assertAlmostEqual(rise + 280 * PS - free[-1]["fb"], settle.TABLE_PLACES[0] * 145 * PS,
                               delta=1e-15)
        rises = [time for time, level in points[1::4]]
        self.assertEqual(len(rises), len(settle.TABLE_PLACES))
        self.assertAlmostEqual(spacing, 12e-9, places=15)
        self.assertTrue(np.all(np.diff(rises) > 10e-9))
        self.assertGreater(stop, rises[-1])

    def test_table_points_after_injection(self):
        print("checking that the frame and shift after an injection move the later references", flush=True)
        free = [{"fb": 5e-9 + index * 12e-9, "carry": 70 * PS} for index in range(settle.FIRST_WINDOW + 1)]
        plain, _, _ = settle.table_points(free, 1.45e-9, 280 * PS, 1.8)
        moved, _, _ = settle.table_points(free, 1.45e-9, 280 * PS, 1.8, after=17 * PS, offset=-4 * PS)
        self.assertAlmostEqual(moved[0][0], plain[0][0], delta=1e-15)
        self.assertAlmostEqual((moved[4][0] - plain[4][0]) / PS, 13, places=6)
        self.assertAlmostEqual((moved[8][0] - plain[8][0]) / PS, 26, places=6)

    def test_too_few_windows_fail(self):
        print("checking that a free run of too few windows fails", flush=True)
        with self.assertRaises(settle.SettleError):
            settle.table_points([{"fb": 5e-9, "carry": 70 * PS}], 1.45e-9, 280 * PS, 1.8)


class Resolution(unittest.TestCase):
    def test_known_gain(self):
        print("checking the frame time of one vctrl LSB for a ring of known gain", flush=True)
        # f = 600 MHz (1 + (v - 0.5)), so d(8 T)/dv = 8 / (600 MHz (1 + v - 0.5)^2)
        levels = [0.5 + 0.01 * index for index in range(8)]
        params = {"levels": levels, "ring": {3: [600e6 * (1 + level - 0.5) for level in levels]}}
        fref = 600e6 * 1.03 / 8
        gain = 8 / (600e6 * 1.03 ** 2)
        self.assertAlmostEqual(settle.frame_resolution(params, 3, fref) / (settle.VCTRL_LSB * gain), 1.0, delta=2e-3)

    def test_unreachable_band_fails(self):
        print("checking that a band out of reach has no resolution", flush=True)
        params = {"levels": [0.5, 0.6], "ring": {3: [600e6, 650e6]}}
        with self.assertRaises(settle.SettleError):
            settle.frame_resolution(params, 3, 100e6)


if __name__ == "__main__":
    unittest.main()
