"""Offset trim measurements"""

import unittest
from pathlib import Path

import numpy as np

from mdll import offset
from mdll.measure import MeasurementError, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
FREF = 100e6
PERIOD = 1 / FREF
CYCLE = PERIOD / 8
PS = 1e-12


def square(time, edges, start_high=False, ramp=20e-12):
    """Rail-to-rail wave that toggles at each edge with a linear ramp centred on it."""
    value = np.full(time.shape, VDD if start_high else 0.0)
    level = start_high
    for edge in edges:
        share = np.clip((time - edge) / ramp + 0.5, 0, 1)
        value = np.where(time >= edge - ramp / 2, VDD * (1 - share) if level else VDD * share, value)
        level = not level
    return value


def synthetic(starts, delays, errors, charges, decisions, late_first=None):
    """A record of frames with known edges: ref_g after fb_g by delay, n1 error, charge, bb."""
    time = np.arange(0, starts[-1] + PERIOD + 1e-9, 1e-12)
    edges = {name: [] for name in ("fb", "n1", "own1", "win", "rs", "ref_g", "fb_g", "inj", "own", "bb", "late_first")}
    current = np.zeros(time.shape)
    bb_level = 0
    late_level = 0
    late_first = late_first or [0] * len(starts)
    for start, delay, error, charge, decision, late in zip(starts, delays, errors, charges, decisions, late_first):
        window = start + PERIOD / 2
        for offset_cycle in (-2, -1, 0):
            rise = window + offset_cycle * CYCLE
            edges["fb"] += [rise, rise + CYCLE / 2]
            if offset_cycle < 0:
                edges["n1"] += [rise + 150 * PS, rise + CYCLE / 2 + 150 * PS]
        edges["n1"] += [window + 150 * PS + error, window + CYCLE / 2 + 150 * PS]
        edges["own1"] += [window + 151 * PS, window + CYCLE / 2 + 151 * PS]
        edges["win"] += [window - 100 * PS, window + 400 * PS]
        edges["rs"] += [window + delay - 20 * PS, window + 300 * PS]
        edges["fb_g"] += [window + 300 * PS, window + 700 * PS]
        edges["ref_g"] += [window + 300 * PS + delay, window + 700 * PS]
        edges["inj"] += [window + 200 * PS + error, window + 600 * PS]
        edges["own"] += [window + 200 * PS, window + 600 * PS]
        if decision != bb_level:
            edges["bb"].append(window + 500 * PS)
            bb_level = decision
        if late != late_level:
            edges["late_first"].append(window + 500 * PS)
            late_level = late

        # a 1 ns pump pulse carrying the frame's charge
        pulse = (time >= window + 300 * PS) & (time < window + 1300 * PS)
        current[pulse] += charge / 1e-9
    # n1 and own1 start high and fall at the first edge
    data = {"time": time}
    for name, times in edges.items():
        data[f"v({name})"] = square(time, times, start_high=name in ("n1", "own1"))
    data["v(early)"] = np.zeros(time.shape)
    data["i(vc_source)"] = current
    return data


class ScheduleTest(unittest.TestCase):
    def test_frames_codes_and_stop(self):
        print("schedule: two frames, code 5 then 16")
        text, starts, stop = offset.schedule([(5, 0.0), (16, 10e-12)], FREF, VDD, 1e-9, 100e-12, 200e-12)
        self.assertAlmostEqual(stop, 1e-9 + 2 * PERIOD)
        self.assertEqual(starts, [1e-9, 1e-9 + PERIOD])
        self.assertIn("vtrim0_level trim0_level 0 pwl(0.000000e+00 1.8", text)
        self.assertIn("vtrim4_level trim4_level 0 pwl(0.000000e+00 0 ", text)
        self.assertTrue(text.rstrip().endswith(")"))

    def test_no_frames_fail(self):
        print("schedule: no frames must fail")
        with self.assertRaises(MeasurementError):
            offset.schedule([], FREF, VDD, 1e-9, 100e-12, 200e-12)


class FrameTest(unittest.TestCase):
    def test_known_frames(self):
        print("frames: known delay, error, charge and decision in each of two frames")
        starts = [1e-9, 1e-9 + PERIOD]
        data = synthetic(starts, [12 * PS, -30 * PS], [-7 * PS, 20 * PS], [2e-15, -1e-15], [1, 0])
        records = offset.frame_records(data, VDD, FREF, starts)
        self.assertAlmostEqual(records[0]["delay"] / PS, 12, places=1)
        self.assertAlmostEqual(records[1]["delay"] / PS, -30, places=1)
        self.assertAlmostEqual(records[0]["error"] / PS, -7, places=1)
        self.assertAlmostEqual(records[1]["error"] / PS, 20, places=1)
        self.assertAlmostEqual(records[0]["replica"] / PS, 1, places=1)
        self.assertAlmostEqual(records[0]["charge"], 2e-15, delta=2e-17)
        self.assertAlmostEqual(records[1]["charge"], -1e-15, delta=2e-17)
        self.assertEqual([record["bb"] for record in records], [1, 0])

    def test_late_flag(self):
        print("frames: a late_first frame is read and left off the curve")
        starts = [1e-9, 1e-9 + PERIOD]
        data = synthetic(starts, [0.0, 0.0], [0.0, 0.0], [0.0, 0.0], [0, 0], late_first=[0, 1])
        records = offset.frame_records(data, VDD, FREF, starts)
        self.assertEqual([record["late_first"] for record in records], [0, 1])
        self.assertEqual([offset.usable(record) for record in records], [True, False])

    def test_reference_before_opening(self):
        print("frames: a shaped reference that rises before the window opens is left off the curve")
        starts = [1e-9, 1e-9 + PERIOD]
        data = synthetic(starts, [-150 * PS, 0.0], [0.0, 0.0], [0.0, 0.0], [0, 0])
        records = offset.frame_records(data, VDD, FREF, starts)
        self.assertEqual([record["at_opening"] for record in records], [1, 0])
        self.assertEqual([offset.usable(record) for record in records], [False, True])

    def test_missing_column_fails(self):
        print("frames: a record without the pump current must fail")
        starts = [1e-9]
        data = synthetic(starts, [0.0], [0.0], [0.0], [0])
        del data["i(vc_source)"]
        with self.assertRaises(MeasurementError):
            offset.frame_records(data, VDD, FREF, starts)

    def test_missing_window_fails(self):
        print("frames: a frame without its window must fail")
        starts = [1e-9]
        data = synthetic(starts, [0.0], [0.0], [0.0], [0])
        data["v(win)"] = np.zeros(data["time"].shape)
        with self.assertRaises(MeasurementError):
            offset.frame_records(data, VDD, FREF, starts)

    def test_short_record_fails(self):
        print("frames: a record that ends inside its last frame must fail")
        starts = [1e-9, 1e-9 + PERIOD]
        data = synthetic(starts[:1], [0.0], [0.0], [0.0], [0])
        with self.assertRaises(MeasurementError):
            offset.frame_records(data, VDD, FREF, starts)

    def test_garbled_file_fails(self):
        print("frames: a garbled offset record must fail")
        with self.assertRaises(MeasurementError):
            read_wrdata(CASES / "offset_garbled.data")


class ZeroTest(unittest.TestCase):
    # charge -2 fC per 10 ps of delay, zero at +4 ps for code 16; one LSB is 0.1 fC
    SLOPE = -2e-15 / 10e-12
    LSB = 0.1e-15

    def curve(self):
        delays = np.arange(-100, 101, 20) * PS
        return delays, self.SLOPE * (delays - 4 * PS)

    def measured(self, codes, delay=0.0, weights=None):
        weights = weights or [1, 2, 4, 8, 16]
        result = {}
        for code in codes:
            charge = sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) - 16
            result[code] = (delay, self.SLOPE * (delay - 4 * PS) - charge * self.LSB)
        return result

    def test_linear_curve(self):
        print("zeros: a linear charge curve gives 0.5 ps a code down from +4 ps at code 16")
        delays, charges = self.curve()
        shifts, misfit, weights = offset.code_charges(delays, charges, self.measured((0, 1, 2, 4, 8, 15, 31)))
        zeros = offset.zero_delays(delays, charges, shifts)
        for code in (0, 7, 16, 31):
            self.assertAlmostEqual(zeros[code] / PS, 4 - 0.5 * (code - 16), places=6)
        self.assertAlmostEqual(max(abs(value) for value in misfit.values()), 0, places=25)
        steps = offset.trim_steps(zeros)
        self.assertTrue(np.allclose(steps / PS, 0.5))

    def test_heavy_bit_breaks_carry(self):
        print("zeros: a bit 3 at 9.5 LSB makes the 15 to 16 carry go backwards")
        delays, charges = self.curve()
        weights = [1, 2, 4, 9.5, 16]
        shifts, misfit, _ = offset.code_charges(delays, charges, self.measured((0, 1, 2, 4, 8, 15, 31), weights=weights))
        zeros = offset.zero_delays(delays, charges, shifts)
        steps = offset.trim_steps(zeros)
        self.assertLess(steps[15], 0)
        self.assertEqual(int(np.sum(steps <= 0)), 1)

    def test_zero_outside_curve(self):
        print("zeros: a shift past the curve's ends gives -inf or +inf")
        delays, charges = self.curve()
        self.assertEqual(offset.zero_of(delays, charges, -1e-12), -np.inf)
        self.assertEqual(offset.zero_of(delays, charges, 1e-12), np.inf)

    def test_missing_bit_fails(self):
        print("zeros: without the frame of code 4 the bits are unknown")
        delays, charges = self.curve()
        with self.assertRaises(MeasurementError):
            offset.code_charges(delays, charges, self.measured((0, 1, 2, 8)))

    def test_rising_curve_fails(self):
        print("zeros: a curve whose charge rises with delay must fail")
        records = [{"delay": d * PS, "charge": d * 1e-16, "early": 0, "late_first": 0, "at_opening": 0}
                   for d in (-10, 0, 10)]
        with self.assertRaises(MeasurementError):
            offset.charge_curve(records)


class SearchTest(unittest.TestCase):
    def sampler(self, flip, zeros, late_above=np.inf):
        def decide(code):
            zero = zeros(code)
            return int(zero < flip), 0, int(zero > late_above)
        return decide

    def test_known_sampler(self):
        print("search: zeros 80 - 5 code ps and a flip at +7 ps end on code 14")
        final, trials = offset.search(self.sampler(7, lambda code: 80 - 5 * code))
        self.assertEqual(final, 14)
        self.assertEqual([trial for trial, *_ in trials], [16, 8, 12, 14, 15])

    def test_flip_moves_code(self):
        print("search: moving the flip by one code moves the result by one code")
        final, _ = offset.search(self.sampler(2, lambda code: 80 - 5 * code))
        self.assertEqual(final, 15)

    def test_late_votes_higher(self):
        print("search: a trial whose zero lies past the timeout votes higher whatever bb says")
        final, trials = offset.search(self.sampler(1000, lambda code: 80 - 5 * code, late_above=0))
        self.assertEqual(final, 15)
        self.assertEqual(trials[0][3], 0)
        self.assertEqual(trials[1][3], 1)

    def test_early_keeps_bit(self):
        print("search: an early trial casts no vote and keeps its bit")
        final, _ = offset.search(lambda code: (1, 1, 0))
        self.assertEqual(final, 31)


class WorstTest(unittest.TestCase):
    def test_both_orders(self):
        print("worst: -5 beats 3 in either order")
        self.assertEqual(offset.worst([3e-12, -5e-12]), -5e-12)
        self.assertEqual(offset.worst([-5e-12, 3e-12]), -5e-12)
        self.assertEqual(offset.worst([6e-12, -5e-12]), 6e-12)

    def test_bad_inputs_fail(self):
        print("worst: nothing, or a value that is not finite, must fail")
        with self.assertRaises(MeasurementError):
            offset.worst([])
        with self.assertRaises(MeasurementError):
            offset.worst([1.0, float("nan")])


if __name__ == "__main__":
    unittest.main()
