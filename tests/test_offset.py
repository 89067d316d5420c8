"""Offset trim search measurements"""

import unittest
from pathlib import Path

import numpy as np

from mdll import offset
from mdll.measure import MeasurementError
from mdll.runs import BenchError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
FREF = 85e6
PERIOD = 1 / FREF
CYCLE = PERIOD / 8
PS = 1e-12


def square(time, rises, width):
    """Rail-to-rail pulses of a given width with 20 ps ramps, one at each rise."""
    value = np.zeros(time.shape)
    for rise in rises:
        up = np.clip((time - rise) / (20 * PS) + 0.5, 0, 1)
        down = np.clip((time - rise - width) / (20 * PS) + 0.5, 0, 1)
        value = np.maximum(value, VDD * (up - down))
    return value


def record(errors, delays, start=5e-9):
    """Reference, detector and clk_out edges of frames whose injected period is long by each error."""
    injected = [start]
    for error in errors:
        injected.append(injected[-1] + 8 * CYCLE + error)
    out = []
    for first in injected[:-1]:
        out += [first + index * CYCLE for index in range(8)]
    out.append(injected[-1])
    refs = np.array(injected) - CYCLE / 2 - 300 * PS
    fb_g = refs + 600 * PS
    ref_g = fb_g + np.array([0.0] + list(delays))
    time = np.arange(0, injected[-1] + 2e-9, 1e-12)
    return {"time": time, "v(ref_in)": square(time, refs, PERIOD / 2), "v(clk_out)": square(time, out, CYCLE / 2),
            "v(ref_g)": square(time, ref_g, 400 * PS), "v(fb_g)": square(time, fb_g, 400 * PS),
            "v(inj)": square(time, ref_g - 100 * PS, 400 * PS), "v(own)": square(time, fb_g - 100 * PS, 400 * PS)}


def frame(index, code, delay, clean=1, bb=0):
    return {"index": index, "code": code, "target": 0.0, "delay": delay, "charge": 0.0, "bb": bb, "early": 0,
            "late_first": 1 - clean, "clean": clean, "lead": 630 * PS}


def search_log(frames, final, done=1, votes=((16, 1), (8, 0), (12, 0), (14, 0), (15, 1))):
    return {"startup": {"frame": PERIOD + 85 * PS, "timeout": 85 * PS}, "frames": frames,
            "trials": [{"code": code, "zero": 0.0, "vote": vote} for code, vote in votes],
            "end": {"frames": len(frames), "done": done, "final": final}}


class LogTest(unittest.TestCase):
    def test_known_log(self):
        print("log: a seed-1 search, nine frames ending at code 14")
        log = offset.read_log((CASES / "offset_search.log").read_text())
        self.assertEqual(len(log["frames"]), 9)
        self.assertAlmostEqual(log["startup"]["frame"], 11.8615e-9)
        self.assertAlmostEqual(log["startup"]["timeout"], 83.97e-12)
        self.assertAlmostEqual(log["frames"][4]["delay"], 25.44e-12)
        self.assertAlmostEqual(log["frames"][7]["charge"], -36.4353e-6)
        self.assertEqual((log["frames"][0]["late_first"], log["frames"][0]["clean"]), (1, 0))
        self.assertEqual([trial["code"] for trial in log["trials"]], [16, 8, 12, 14, 15])
        self.assertEqual([trial["vote"] for trial in log["trials"]], [1, 0, 0, 0, 1])
        self.assertEqual(log["end"], {"frames": 9, "done": 1, "final": 14})

    def test_garbled_and_truncated_logs_fail(self):
        print("log: a garbled number and a missing end must fail")
        for name in ("offset_search_garbled.log", "offset_search_truncated.log"):
            with self.assertRaises(MeasurementError):
                offset.read_log((CASES / name).read_text())
        with self.assertRaises(MeasurementError):
            offset.read_log("")

    def test_frame_count_must_match(self):
        print("log: a lost frame line must fail")
        lines = (CASES / "offset_search.log").read_text().splitlines()
        text = "\n".join(line for line in lines if not line.startswith("frame 3 "))
        with self.assertRaises(MeasurementError):
            offset.read_log(text)


class SearchTest(unittest.TestCase):
    def test_known_votes(self):
        print("search: votes lower, stay, stay, stay, lower end at code 14")
        final, trials = offset.search({16: 1, 8: 0, 12: 0, 14: 0, 15: 1})
        self.assertEqual(final, 14)
        self.assertEqual(trials, [16, 8, 12, 14, 15])

    def test_ends_of_the_range(self):
        print("search: all stay ends at 31, all lower at 0")
        self.assertEqual(offset.search({16: 0, 24: 0, 28: 0, 30: 0, 31: 0})[0], 31)
        self.assertEqual(offset.search({16: 1, 8: 1, 4: 1, 2: 1, 1: 1})[0], 0)

    def test_flags_keep_the_bit(self):
        print("search: a trial past the timeout or before the opening keeps its bit")
        self.assertEqual(offset.search({16: 2, 24: 3, 28: 1, 26: 1, 25: 1})[0], 24)

    def test_missing_vote_fails(self):
        print("search: a trial without a vote must fail")
        with self.assertRaises(MeasurementError):
            offset.search({16: 1, 8: 0})


class FrameErrorTest(unittest.TestCase):
    def test_known_errors(self):
        print("frame error: injected periods 6 ps long, then 9 ps short")
        out = np.concatenate([np.arange(8) * CYCLE + 5e-9, np.arange(8) * CYCLE + 5e-9 + 8 * CYCLE + 6 * PS,
                              [5e-9 + 16 * CYCLE - 3 * PS]])
        refs = out[[0, 8, 16]] - CYCLE / 2 - 300 * PS
        self.assertAlmostEqual(offset.frame_error(out, refs[0], refs[1], CYCLE), 6 * PS, delta=0.01 * PS)
        self.assertAlmostEqual(offset.frame_error(out, refs[1], refs[2], CYCLE), -9 * PS, delta=0.01 * PS)

    def test_wrong_period_count_fails(self):
        print("frame error: a frame of seven periods must fail")
        out = np.arange(16) * CYCLE
        with self.assertRaises(MeasurementError):
            offset.frame_error(out, -CYCLE / 2 - 300 * PS, 7 * CYCLE - CYCLE / 2 - 300 * PS, CYCLE)

    def test_references_out_of_order_fail(self):
        print("frame error: references out of order must fail")
        with self.assertRaises(MeasurementError):
            offset.frame_error(np.arange(20) * CYCLE, 8 * CYCLE, 0.0, CYCLE)


class FlipTest(unittest.TestCase):
    def test_known_bracket(self):
        print("flip: lower at -3 and -1 ps, stay at +2 and +6 ps, in both orders")
        frames = [{"delay": d * PS, "bb": bb} for d, bb in ((-3, 1), (6, 0), (-1, 1), (2, 0))]
        self.assertEqual(offset.flip_bracket(frames), (-1 * PS, 2 * PS))
        self.assertEqual(offset.flip_bracket(frames[::-1]), (-1 * PS, 2 * PS))

    def test_one_sided_votes(self):
        print("flip: votes lower only leave the stay side open")
        self.assertEqual(offset.flip_bracket([{"delay": 0.0, "bb": 1}, {"delay": 5 * PS, "bb": 1}]), (5 * PS, np.inf))

    def test_crossed_or_missing_votes_fail(self):
        print("flip: lower above a stay, or no frames, must fail")
        with self.assertRaises(MeasurementError):
            offset.flip_bracket([{"delay": 4 * PS, "bb": 1}, {"delay": 2 * PS, "bb": 0}])
        with self.assertRaises(MeasurementError):
            offset.flip_bracket([])


class SharesTest(unittest.TestCase):
    def test_known_shares(self):
        print("shares: inj 3 ps after own at zero delay, flip at 2 ps, -40 ps where inj meets own")
        frames = [{"delay": d * PS, "skew": (d + 3) * PS, "error": (d + 3 - 40) * PS} for d in (-6, 0, 4, 9)]
        shares = offset.error_shares(frames, (1 * PS, 3 * PS))
        self.assertAlmostEqual(shares["offset"], 5 * PS, delta=0.01 * PS)
        self.assertAlmostEqual(shares["ring"], -40 * PS, delta=0.01 * PS)
        self.assertAlmostEqual(shares["skew_slope"], 1.0, places=6)

    def test_open_flip_and_bad_frames(self):
        print("shares: an open flip gives none; a missing edge or one delay must fail")
        frames = [{"delay": d * PS, "skew": d * PS, "error": d * PS} for d in (0, 5)]
        self.assertIsNone(offset.error_shares(frames, (-np.inf, 2 * PS)))
        frames[1]["skew"] = float("nan")
        with self.assertRaises(MeasurementError):
            offset.error_shares(frames, (1 * PS, 2 * PS))
        with self.assertRaises(MeasurementError):
            offset.error_shares([{"delay": 0.0, "skew": 0.0, "error": 0.0}] * 2, (1 * PS, 2 * PS))


class StartTest(unittest.TestCase):
    def test_ring_held_and_bias_guessed(self):
        print("start: ring nodes as .ic, bias and pump nodes as .nodeset")
        text = offset.start_text({"xdut.ibias": 0.85, "xdut.xring.n1": 0.0, "xdut.fb": 1.8})
        self.assertIn(".nodeset v(ibias)=0.85\n", text)
        self.assertIn(".ic v(xring.n1)=0\n", text)
        self.assertIn(".ic v(fb)=1.8\n", text)

    def test_foreign_or_ringless_points_fail(self):
        print("start: a node outside the macro or no ring node must fail")
        with self.assertRaises(MeasurementError):
            offset.start_text({"ibias": 0.85, "xdut.fb": 1.8})
        with self.assertRaises(MeasurementError):
            offset.start_text({"xdut.ibias": 0.85})


class FiguresTest(unittest.TestCase):
    def test_known_figure(self):
        print("figures: the settled frame's injected period is 20 ps short")
        data = record([4 * PS, 2 * PS, -20 * PS], [5 * PS, 3 * PS, 1 * PS])
        frames = [frame(0, 16, 0.0, bb=1), frame(1, 16, 5 * PS), frame(2, 14, 3 * PS), frame(3, 14, 1 * PS, bb=1)]
        result = offset.offset_figures(search_log(frames, 14), data, VDD, FREF)
        self.assertAlmostEqual(result["error"], -20 * PS, delta=0.05 * PS)
        self.assertEqual(result["final"], 14)
        self.assertEqual(result["flip"], (1 * PS, 3 * PS))
        self.assertAlmostEqual(result["shares"]["offset"], 2 * PS, delta=0.05 * PS)

    def test_missing_column_fails(self):
        print("figures: a record without the sampler's inputs must fail")
        data = record([4 * PS, 2 * PS, -20 * PS], [5 * PS, 3 * PS, 1 * PS])
        del data["v(own)"]
        frames = [frame(0, 16, 0.0, bb=1), frame(1, 16, 5 * PS), frame(2, 14, 3 * PS), frame(3, 14, 1 * PS, bb=1)]
        with self.assertRaises(MeasurementError):
            offset.offset_figures(search_log(frames, 14), data, VDD, FREF)

    def test_deck_and_rule_disagree(self):
        print("figures: a final code that the votes do not give must fail")
        frames = [frame(0, 16, 0.0), frame(1, 15, 0.0)]
        with self.assertRaises(BenchError):
            offset.offset_figures(search_log(frames, 15), None, VDD, FREF)

    def test_unsettled_search_fails(self):
        print("figures: a search that raised a flag or ran out of frames must fail")
        frames = [frame(0, 16, 0.0), frame(1, 14, 0.0)]
        for done in (0, 2):
            with self.assertRaises(BenchError):
                offset.offset_figures(search_log(frames, 14, done=done), None, VDD, FREF)

    def test_ring_far_from_the_reference_fails(self):
        print("figures: a ring frame 15 % off the reference period must fail")
        log = search_log([frame(0, 16, 0.0), frame(1, 14, 0.0)], 14)
        log["startup"]["frame"] = 1.15 * PERIOD
        with self.assertRaises(BenchError):
            offset.offset_figures(log, None, VDD, FREF)

    def test_flagged_frames_are_left_out(self):
        print("figures: a late frame and the one after it carry no error")
        data = record([4 * PS, 2 * PS, -20 * PS], [5 * PS, 3 * PS, 1 * PS])
        frames = [frame(0, 16, 0.0, bb=1), frame(1, 16, 5 * PS, clean=0), frame(2, 14, 3 * PS), frame(3, 14, 1 * PS, bb=1)]
        with self.assertRaises(BenchError):
            offset.offset_figures(search_log(frames, 14), data, VDD, FREF)
        frames = [frame(0, 16, 0.0, bb=1), frame(1, 16, 5 * PS), frame(2, 14, 3 * PS), frame(3, 14, 1 * PS, bb=1)]
        frames[0]["clean"] = 0
        result = offset.offset_figures(search_log(frames, 14), data, VDD, FREF)
        self.assertNotIn("error", frames[1])
        self.assertAlmostEqual(result["error"], -20 * PS, delta=0.05 * PS)

    def test_wrong_delay_in_log_fails(self):
        print("figures: a log delay that the record does not show must fail")
        data = record([4 * PS, 2 * PS, -20 * PS], [5 * PS, 3 * PS, 1 * PS])
        frames = [frame(0, 16, 0.0), frame(1, 16, 5 * PS), frame(2, 14, 3 * PS), frame(3, 14, 4 * PS)]
        with self.assertRaises(MeasurementError):
            offset.offset_figures(search_log(frames, 14), data, VDD, FREF)


if __name__ == "__main__":
    unittest.main()
