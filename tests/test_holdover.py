"""Holdover measurement tests"""

import tempfile
import unittest
from pathlib import Path

import numpy as np

from mdll.holdover import (frame_period, frame_worst, free_period, initial_solution, injected_frames, injected_outputs,
                           period_errors, read_state, runt_pulses, state_commands, worst_period_error)
from mdll.measure import MeasurementError, crossings, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9
PS = 1e-12


def clock(lengths, begin=1 * NS):
    """Edge times of a clock with the given periods."""
    return begin + np.concatenate(([0.0], np.cumsum(lengths)))


class Periods(unittest.TestCase):
    def test_long_period(self):
        print("period error: one period 10% long")
        edges = clock([1.5 * NS] * 4 + [1.65 * NS] + [1.5 * NS] * 3)
        worst, signed, when = worst_period_error(edges, edges[0], edges[-1], 1.5 * NS)
        self.assertAlmostEqual(worst, 10.0, places=6)
        self.assertAlmostEqual(signed, 10.0, places=6)
        self.assertAlmostEqual(when, edges[5], delta=1e-3 * PS)

    def test_double_period(self):
        print("period error: a missing edge doubles a period")
        edges = clock([1.5 * NS, 3.0 * NS, 1.5 * NS])
        worst, signed, _ = worst_period_error(edges, edges[0], edges[-1], 1.5 * NS)
        self.assertAlmostEqual(worst, 100.0, places=6)
        self.assertGreater(signed, 0)

    def test_short_period_sign(self):
        print("period error: a short period is negative")
        edges = clock([1.5 * NS, 1.35 * NS, 1.5 * NS])
        worst, signed, _ = worst_period_error(edges, edges[0], edges[-1], 1.5 * NS)
        self.assertAlmostEqual(worst, 10.0, places=6)
        self.assertAlmostEqual(signed, -10.0, places=6)

    def test_worst_in_both_orders(self):
        print("period error: the larger of a long and a short period, in both orders")
        for lengths, expected in (([1.425, 1.62], 8.0), ([1.62, 1.425], 8.0), ([1.38, 1.575], -8.0),
                                  ([1.575, 1.38], -8.0)):
            edges = clock(np.array([1.5] + lengths + [1.5]) * NS)
            _, signed, _ = worst_period_error(edges, edges[0], edges[-1], 1.5 * NS)
            self.assertAlmostEqual(signed, expected, places=6)

    def test_stopped_output(self):
        print("period error: an output that stops counts the open interval")
        edges = clock([1.5 * NS] * 3)
        worst, _, when = worst_period_error(edges, edges[0], edges[-1] + 6 * NS, 1.5 * NS)
        self.assertAlmostEqual(worst, 300.0, places=6)
        self.assertAlmostEqual(when, edges[-1] + 6 * NS, delta=1e-3 * PS)

    def test_window_starts_at_an_edge(self):
        print("period error: a window that starts between edges fails")
        edges = clock([1.5 * NS] * 3)
        with self.assertRaises(MeasurementError):
            period_errors(edges, edges[0] + 0.1 * NS, edges[-1], 1.5 * NS)

    def test_frame_period(self):
        print("frame period: mean of eight periods")
        edges = clock([1.4 * NS] * 7 + [2.1 * NS])
        self.assertAlmostEqual(frame_period(edges, 0, 8), 1.4875 * NS, delta=1e-6 * PS)
        with self.assertRaises(MeasurementError):
            frame_period(edges, 8, 0)

    def test_garbled_edges_fail(self):
        print("period error: edges that are not finite or go backwards fail")
        with self.assertRaises(MeasurementError):
            worst_period_error(np.array([1.0, np.nan, 3.0]) * NS, 1 * NS, 3 * NS, 1 * NS)
        with self.assertRaises(MeasurementError):
            worst_period_error(np.array([1.0, 3.0, 2.0]) * NS, 1 * NS, 3 * NS, 1 * NS)
        with self.assertRaises(MeasurementError):
            worst_period_error(np.array([1.0, 2.0, 3.0]) * NS, 1 * NS, 3 * NS, 0.0)


class Injected(unittest.TestCase):
    def test_second_fb_rise_after_opening(self):
        print("injected edge: the output edge after the second fb rise of each window")
        fb = np.arange(1, 20) * NS
        out = fb + 0.3 * NS
        found = injected_outputs(out, fb, [0.9 * NS, 8.9 * NS])
        np.testing.assert_allclose(out[found], [2.3 * NS, 10.3 * NS], rtol=0, atol=1e-3 * PS)

    def test_output_delay_near_a_period(self):
        print("injected edge: an output delay of 0.9 ring periods maps to its own edge")
        fb = np.arange(1, 20) * NS
        out = fb + 0.9 * NS
        found = injected_outputs(out, fb, [0.95 * NS])
        self.assertAlmostEqual(out[found[0]], 2.9 * NS, delta=1e-3 * PS)

    def test_missing_edges_fail(self):
        print("injected edge: a window at the end of the record, or a garbled edge, fails")
        fb = np.arange(1, 6) * NS
        with self.assertRaises(MeasurementError):
            injected_outputs(fb + 0.3 * NS, fb, [4.5 * NS])
        with self.assertRaises(MeasurementError):
            injected_outputs(np.array([1.0, np.nan, 3.0]) * NS, fb, [0.9 * NS])


class Runts(unittest.TestCase):
    def wave(self, levels):
        """Piecewise-linear wave through the given levels, 100 ps apart."""
        return np.arange(len(levels)) * 100 * PS, np.array(levels, dtype=float)

    def test_clean_clock(self):
        print("runts: a clean clock has none")
        time, value = self.wave([0, 1.8, 1.8, 0, 0, 1.8, 0])
        self.assertEqual(runt_pulses(time, value, 1.8), [])

    def test_planted_runts(self):
        print("runts: one high-going and one low-going runt, found with their kind and time")
        time, value = self.wave([0, 1.0, 0, 1.8, 0.8, 1.8, 0])
        found = runt_pulses(time, value, 1.8)
        self.assertEqual([way for _, way in found], ["high-going", "low-going"])
        self.assertAlmostEqual(found[0][0], 0.36 / 1.0 * 100 * PS, delta=1e-3 * PS)

    def test_pulse_just_under_high(self):
        print("runts: a pulse to 79% is a runt and one to 81% is not")
        time, value = self.wave([0, 0.79 * 1.8, 0, 0, 0.81 * 1.8, 0])
        self.assertEqual(len(runt_pulses(time, value, 1.8)), 1)

    def test_window(self):
        print("runts: a runt outside the window is left out")
        time, value = self.wave([0, 1.0, 0, 0, 1.8, 1.8, 0, 0])
        self.assertEqual(runt_pulses(time, value, 1.8, 300 * PS, 700 * PS), [])

    def test_garbled_wave_fails(self):
        print("runts: a sample that is not finite, or a window outside the record, fails")
        with self.assertRaises(MeasurementError):
            runt_pulses(np.arange(4) * PS, np.array([0, np.nan, 1.8, 0]), 1.8)
        time, value = self.wave([0, 1.8, 0])
        with self.assertRaises(MeasurementError):
            runt_pulses(time, value, 1.8, 0, 1 * NS)


class Records(unittest.TestCase):
    def test_clock_record(self):
        print("record: the clock case gives its 10% period and its runt")
        data = read_wrdata(CASES / "holdover_clock.data")
        edges = crossings(data["time"], data["v(clk_out)"], 0.9)
        self.assertEqual(edges.size, 9)
        worst, signed, _ = worst_period_error(edges, edges[0], edges[-1], frame_period(edges, 0, 4))
        self.assertAlmostEqual(worst, 10.0, places=4)
        found = runt_pulses(data["time"], data["v(clk_out)"], 1.8)
        self.assertEqual([way for _, way in found], ["high-going"])

    def test_broken_records_fail(self):
        print("record: a garbled, truncated or missing record fails")
        for name in ("holdover_garbled.data", "holdover_truncated.data", "holdover_absent.data"):
            with self.assertRaises(MeasurementError):
                read_wrdata(CASES / name)


class Frames(unittest.TestCase):
    def test_worst_of_each_frame(self):
        print("frame worst: the signed error of largest size in each period-long slot")
        times = np.array([1.2, 1.8, 2.1, 2.6, 3.5]) * NS
        errors = np.array([0.02, -0.05, 0.08, -0.03, 0.01])
        np.testing.assert_allclose(frame_worst(times, errors, 1 * NS, 4 * NS, 1 * NS), [-0.05, 0.08, 0.01])

    def test_worst_in_both_orders(self):
        print("frame worst: a long and a short period in one slot, in both orders")
        for errors, expected in (([0.06, -0.09], -0.09), ([-0.09, 0.06], -0.09), ([0.09, -0.06], 0.09),
                                 ([-0.06, 0.09], 0.09)):
            found = frame_worst(np.array([1.3, 1.6]) * NS, np.array(errors), 1 * NS, 2 * NS, 1 * NS)
            self.assertAlmostEqual(found[0], expected)

    def test_empty_slot(self):
        print("frame worst: a slot without a period gives nan")
        found = frame_worst(np.array([1.5, 3.5]) * NS, np.array([0.01, 0.02]), 1 * NS, 4 * NS, 1 * NS)
        self.assertTrue(np.isnan(found[1]))
        self.assertAlmostEqual(found[2], 0.02)

    def test_garbled_errors_fail(self):
        print("frame worst: errors that do not match the times fail")
        with self.assertRaises(MeasurementError):
            frame_worst(np.array([1.5, 2.5]) * NS, np.array([0.01]), 1 * NS, 3 * NS, 1 * NS)
        with self.assertRaises(MeasurementError):
            frame_worst(np.array([1.5, 2.5]) * NS, np.array([0.01, np.nan]), 1 * NS, 3 * NS, 1 * NS)

    def test_free_period(self):
        print("free period: mean of the periods inside the window")
        edges = clock([1.5 * NS] * 3 + [1.6 * NS] * 4)
        self.assertAlmostEqual(free_period(edges, edges[3], edges[-1]), 1.6 * NS, delta=1e-6 * PS)
        with self.assertRaises(MeasurementError):
            free_period(edges, edges[6], edges[-1])


SOLUTION = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdda                                       1.8
xdut.vctrl                            0.615262
xdut.xring.n1                          1.53401
trim0_a                                      0
vdda#branch                       -0.000391252

Source  Current
"""


class Solution(unittest.TestCase):
    def test_node_voltages(self):
        print("initial solution: node voltages without branch currents or excluded nodes")
        found = initial_solution(SOLUTION, ("vdda", "*_a"))
        self.assertEqual(found, {"xdut.vctrl": 0.615262, "xdut.xring.n1": 1.53401})

    def test_missing_or_garbled_fails(self):
        print("initial solution: a log without one, or with a line that cannot be read, fails")
        with self.assertRaises(MeasurementError):
            initial_solution("Circuit: holdover\n")
        with self.assertRaises(MeasurementError):
            initial_solution(SOLUTION.replace("0.615262", "0.61x"))


class State(unittest.TestCase):
    NODES = ["xdut.vctrl", "xdut.xring.n1"]

    def test_commands(self):
        print("state: one save line and a print of every node's last value")
        saved, commands = state_commands(self.NODES, "state.txt")
        self.assertEqual(saved, ".save v(xdut.vctrl) v(xdut.xring.n1)\n")
        self.assertIn("let state_1 = v(xdut.xring.n1)[state_last]", commands)
        self.assertIn("print state_0 state_1 >> state.txt", commands)
        self.assertEqual(state_commands([], "state.txt"), ("", ""))

    def test_read_back(self):
        print("state: values read back by node, at the run's end")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "state.txt"
            path.write_text("state_time = 8.400000e-08\nstate_0 = 6.152620e-01\nstate_1 = 1.534010e+00\n")
            self.assertEqual(read_state(path, self.NODES, 84e-9), {"xdut.vctrl": 0.615262, "xdut.xring.n1": 1.53401})

    def test_wrong_time_or_missing_node_fails(self):
        print("state: a record at another time, a missing node or a garbled line fails")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "state.txt"
            path.write_text("state_time = 8.400000e-08\nstate_0 = 6.152620e-01\nstate_1 = 1.534010e+00\n")
            with self.assertRaises(MeasurementError):
                read_state(path, self.NODES, 85e-9)
            path.write_text("state_time = 8.400000e-08\nstate_0 = 6.152620e-01\n")
            with self.assertRaises(MeasurementError):
                read_state(path, self.NODES, 84e-9)
            path.write_text("state_time = 8.400000e-08\nstate_0 = 6.152620e-01\nstate_1 = nan\n")
            with self.assertRaises(MeasurementError):
                read_state(path, self.NODES, 84e-9)
            with self.assertRaises(MeasurementError):
                read_state(Path(folder) / "absent.txt", self.NODES, 84e-9)


def square(time, rises, width, edge=20 * PS, vdd=1.8):
    """A wave that rises at each time and falls width later, with linear edges."""
    value = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - rise - width) / edge + 0.5, 0, 1)
        value += vdd * (up - down)
    return value


class InjectedFrames(unittest.TestCase):
    def record(self, late_frame=None):
        """Three frames of 8 ns: seven 1 ns periods and a 0.95 ns one that ends at the injected edge."""
        lengths = ([1.0] * 7 + [0.95]) * 3
        fb = 1 * NS + np.concatenate(([0.0], np.cumsum(lengths))) * NS
        openings = fb[7::8][:3] - 0.2 * NS
        time = np.arange(0, fb[-1] + 2 * NS, 2 * PS)
        late = np.zeros_like(time)
        if late_frame is not None:
            late = square(time, [openings[late_frame] + 0.5 * NS], 2 * NS)
        return (time, square(time, fb + 0.3 * NS, 0.5 * NS), square(time, fb, 0.5 * NS),
                square(time, openings, 0.6 * NS), np.zeros_like(time), late, openings)

    def test_known_frames(self):
        print("injected frames: 0.99375 ns a period and the injected period 50 ps short")
        time, out, fb, window, early, late, openings = self.record()
        frames = injected_frames(time, out, fb, window, early, late, 1.8, 8 * NS, openings + 0.1 * NS)
        self.assertEqual(len(frames), 2)
        for frame in frames:
            self.assertAlmostEqual(frame["period"], 0.99375 * NS, delta=0.05 * PS)
            self.assertAlmostEqual(frame["residual"], -50 * PS, delta=0.5 * PS)
            self.assertEqual((frame["early"], frame["late_first"]), (0, 0))

    def test_flag_in_its_frame(self):
        print("injected frames: a late_first flag is read in the frame of its window")
        time, out, fb, window, early, late, openings = self.record(late_frame=2)
        frames = injected_frames(time, out, fb, window, early, late, 1.8, 8 * NS, openings)
        self.assertEqual([frame["late_first"] for frame in frames], [0, 1])

    def test_too_few_windows_fail(self):
        print("injected frames: rises with fewer than two windows near them fail")
        time, out, fb, window, early, late, openings = self.record()
        with self.assertRaises(MeasurementError):
            injected_frames(time, out, fb, window, early, late, 1.8, 8 * NS, openings[:1])
        with self.assertRaises(MeasurementError):
            injected_frames(time, out, fb, window, early, late, 1.8, 8 * NS, openings + 3 * NS)


if __name__ == "__main__":
    unittest.main()
