"""Spur pair bench tests"""

import unittest

from mdll import spur_pair
from mdll.runs import BenchError


def flags(bb, early=0, late_first=0):
    return {"early": early, "late_first": late_first, "bb": bb}


class Majority(unittest.TestCase):
    def test_known_votes(self):
        print("checking the sampler's majority from its bb frames", flush=True)
        self.assertEqual(spur_pair.majority(flags(0), 16, True), "higher")
        self.assertEqual(spur_pair.majority(flags(7), 16, True), "higher")
        self.assertEqual(spur_pair.majority(flags(9), 16, True), "lower")
        self.assertEqual(spur_pair.majority(flags(16), 16, True), "lower")
        self.assertEqual(spur_pair.majority(flags(3), 5, True), "lower")

    def test_even_split_gives_no_vote(self):
        print("checking that bb in exactly half the frames gives no vote", flush=True)
        with self.assertRaises(spur_pair.SpurPairError):
            spur_pair.majority(flags(8), 16, True)

    def test_window_flags_give_no_vote(self):
        print("checking that an early or late_first frame gives no vote", flush=True)
        with self.assertRaises(spur_pair.SpurPairError):
            spur_pair.majority(flags(0, early=1), 16, True)
        with self.assertRaises(spur_pair.SpurPairError):
            spur_pair.majority(flags(16, late_first=2), 16, True)

    def test_unsettled_run_gives_no_vote(self):
        print("checking that a run that had not settled gives no vote", flush=True)
        with self.assertRaises(spur_pair.SpurPairError):
            spur_pair.majority(flags(0), 16, False)

    def test_broken_counts_fail(self):
        print("checking that missing or impossible counts fail", flush=True)
        for bad, frames in ((flags(17), 16), (flags(-1), 16), (flags(None), 16), ({"bb": 3}, 16),
                            (flags(2.0), 16), (flags(0), 0), (flags(0), 16.0)):
            with self.assertRaises(spur_pair.SpurPairError):
                spur_pair.majority(bad, frames, True)

    def test_refusal_is_a_bench_failure(self):
        print("checking that a refusal stops the bench as a failure", flush=True)
        self.assertTrue(issubclass(spur_pair.SpurPairError, BenchError))


class NextCode(unittest.TestCase):
    def test_both_directions(self):
        print("checking the next code in each direction", flush=True)
        self.assertEqual(spur_pair.next_code(17, "higher"), 18)
        self.assertEqual(spur_pair.next_code(17, "lower"), 16)
        self.assertEqual(spur_pair.next_code(0, "higher"), 1)
        self.assertEqual(spur_pair.next_code(31, "lower"), 30)

    def test_range_ends_fail(self):
        print("checking that a step out of codes 0 to 31 fails", flush=True)
        with self.assertRaises(spur_pair.SpurPairError):
            spur_pair.next_code(31, "higher")
        with self.assertRaises(spur_pair.SpurPairError):
            spur_pair.next_code(0, "lower")

    def test_bad_input_fails(self):
        print("checking that a code or vote that is not one fails", flush=True)
        for code, vote in ((32, "lower"), (-1, "higher"), (17.0, "higher"), (True, "higher"), (17, "up"),
                           (17, None)):
            with self.assertRaises(spur_pair.SpurPairError):
                spur_pair.next_code(code, vote)


class TrackerPair(unittest.TestCase):
    def test_turn_going_up(self):
        print("checking a pair found stepping up", flush=True)
        results = [(16, "higher"), (17, "higher"), (18, "higher"), (19, "lower")]
        self.assertEqual(spur_pair.tracker_pair(results), (18, 19))
        self.assertEqual(spur_pair.tracker_pair([(18, "higher"), (19, "lower")]), (18, 19))

    def test_turn_going_down(self):
        print("checking a pair found stepping down", flush=True)
        results = [(20, "lower"), (19, "lower"), (18, "higher")]
        self.assertEqual(spur_pair.tracker_pair(results), (18, 19))
        self.assertEqual(spur_pair.tracker_pair([(1, "lower"), (0, "higher")]), (0, 1))

    def test_no_turn_yet(self):
        print("checking that runs in one direction give no pair yet", flush=True)
        self.assertIsNone(spur_pair.tracker_pair([(16, "higher")]))
        self.assertIsNone(spur_pair.tracker_pair([(16, "higher"), (17, "higher"), (18, "higher")]))
        self.assertIsNone(spur_pair.tracker_pair([(16, "lower"), (15, "lower")]))
        self.assertIsNone(spur_pair.tracker_pair([(31, "higher")]))

    def test_steps_out_of_order_fail(self):
        print("checking that runs that skip, stay or go against the vote fail", flush=True)
        for results in ([(16, "higher"), (18, "lower")], [(16, "higher"), (16, "lower")],
                        [(16, "higher"), (15, "lower")], [(16, "lower"), (17, "higher")]):
            with self.assertRaises(spur_pair.SpurPairError):
                spur_pair.tracker_pair(results)

    def test_runs_past_the_turn_fail(self):
        print("checking that runs past the turn fail", flush=True)
        with self.assertRaises(spur_pair.SpurPairError):
            spur_pair.tracker_pair([(17, "higher"), (18, "lower"), (17, "higher")])

    def test_bad_input_fails(self):
        print("checking that an empty or broken list fails", flush=True)
        for results in ([], [(32, "lower")], [(16, "up")], [(16.0, "higher"), (17, "lower")]):
            with self.assertRaises(spur_pair.SpurPairError):
                spur_pair.tracker_pair(results)


class References(unittest.TestCase):
    def test_reference_at_each_corner(self):
        print("checking the bench's reference at each corner", flush=True)
        self.assertEqual(spur_pair.PAIR_REFERENCE, {"slow": 91e6, "typical": 85e6, "fast": 75e6})
        self.assertEqual(spur_pair.MEASURED_FRAMES, 16)
        self.assertGreaterEqual(spur_pair.AFTER_FRAMES, 1)


if __name__ == "__main__":
    unittest.main()
