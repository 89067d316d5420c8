"""Cold-start sweep tests"""

import math
import unittest
from pathlib import Path

from mdll import model

CASES = Path(__file__).resolve().parent / "cases"
LEVELS = (0.5, 0.85, 1.2)

# band rates at v_low, 500 MHz at band 0 and uneven steps above it
BAND_RATES = (500e6, 535e6, 590e6, 625e6, 680e6, 712e6, 770e6, 810e6)


def table_params():
    table = {band: [rate * math.exp(1.2 * (level - 0.5)) for level in LEVELS] for band, rate in enumerate(BAND_RATES)}
    delays = {code: (16 - code) * 5e-12 for code in model.TRIM_POINTS}
    edges = {"lead": 0.4, "timeout": 0.6, "early_pump": 0.4, "late_pump": 0.5}
    return model.fit(table, LEVELS, {0: edges, 7: edges}, {0: (75e6, delays, 30e-6), 7: (95e6, delays, 45e-6)},
                     (2e-12, 3e-12), 1e-12, 80e-9, 1.8, 0.5)


def runner_of(files):
    """A stand-in for the model testbench that returns a stored output for each reference."""
    calls = []

    def run(params_path, case, fref, options):
        calls.append((case, fref, tuple(options)))
        return model.parse_output((CASES / files[fref]).read_text(), case)

    run.calls = calls
    return run


def quiet(line):
    pass


class References(unittest.TestCase):
    def test_band_switches_known_answer(self):
        print("checking the sweep's references against band switches worked by hand", flush=True)
        # A switch lies where a band reads 30.5 counts: fref = 4 f / 30.5. Bands 2 to 5
        # switch at 77.38, 81.97, 89.18 and 93.38 MHz. The slower neighbour of each is
        # 1 - f(b-1) 30.5 / (32 f(b)) slow: 13.6, 10.0, 12.4 and 9.0%, so 77.38, 89.18
        # and 81.97 MHz are kept.
        references = model.cold_references(table_params())
        expected = [75e6, 4 * 590e6 / 30.5, 4 * 625e6 / 30.5, 4 * 680e6 / 30.5, 95e6]
        self.assertEqual(len(references), 5)
        for got, want in zip(references, expected):
            self.assertAlmostEqual(got / want, 1.0, places=9)

    def test_gaps_split_without_switches(self):
        print("checking that a span without band switches is split evenly", flush=True)
        references = model.cold_references(table_params(), span=(60e6, 64e6))
        self.assertEqual([round(value / 1e6, 3) for value in references], [60.0, 61.0, 62.0, 63.0, 64.0])


class LockTime(unittest.TestCase):
    def test_known_answer(self):
        print("checking the slowest lock time of a two-start sweep", flush=True)
        run = runner_of({80e6: "cold_sweep_locked.txt"})
        slowest = model.lock_time("unused", references=[80e6], starts=2, say=quiet, runner=run)
        self.assertAlmostEqual(slowest, 15.25e-6, places=12)
        self.assertEqual(run.calls, [("cold_sweep", 80e6, ("+phases=2",))])

    def test_slowest_in_both_orders(self):
        print("checking that the slowest start wins whichever reference and start comes first", flush=True)
        files = {75e6: "cold_sweep_locked.txt", 90e6: "cold_sweep_slower.txt"}
        for order in ([75e6, 90e6], [90e6, 75e6]):
            rows = model.cold_sweep("unused", references=order, starts=2, say=quiet, runner=runner_of(files))
            slowest = max(rows, key=lambda row: row["lock_time_us"])
            self.assertEqual((slowest["lock_time_us"], slowest["fref"], slowest["start_shift_ns"]), (16.75, 90e6, 2.5))
            self.assertAlmostEqual(model.lock_time("unused", references=order, starts=2, say=quiet,
                                                   runner=runner_of(files)), 16.75e-6, places=12)

    def test_cal_fail_over_the_limit(self):
        print("checking that a start ending in cal_fail gives a lock time over the limit", flush=True)
        said = []
        run = runner_of({80e6: "cold_sweep_cal_fail.txt"})
        slowest = model.lock_time("unused", references=[80e6], starts=2, say=said.append, runner=run)
        self.assertGreater(slowest, model.COLD_LIMIT)
        self.assertTrue(any("failed: lock" in line for line in said))

    def test_garbled_fails(self):
        print("checking that an unreadable figure fails the sweep", flush=True)
        with self.assertRaises(model.ModelError):
            model.lock_time("unused", references=[80e6], starts=2, say=quiet,
                            runner=runner_of({80e6: "cold_sweep_garbled.txt"}))

    def test_missing_figure_fails(self):
        print("checking that a start without all its figures fails the sweep", flush=True)
        with self.assertRaises(model.ModelError):
            model.lock_time("unused", references=[80e6], starts=2, say=quiet,
                            runner=runner_of({80e6: "cold_sweep_short.txt"}))

    def test_wrong_count_fails(self):
        print("checking that a sweep with fewer starts than asked fails", flush=True)
        with self.assertRaises(model.ModelError):
            model.lock_time("unused", references=[80e6], starts=3, say=quiet,
                            runner=runner_of({80e6: "cold_sweep_locked.txt"}))

    def test_model_sweep_runs(self):
        print("running four model cold starts at 80 MHz on typical's committed parameters", flush=True)
        rows = model.cold_sweep(CASES / "model_typical.txt", references=[80e6], starts=4, say=quiet)
        self.assertEqual(len(rows), 4)
        self.assertEqual([row["failed"] for row in rows], [[]] * 4)
        self.assertTrue(all(10.0 < row["lock_time_us"] < model.COLD_LIMIT * 1e6 for row in rows))
        self.assertTrue(all(0.0 < row["start_slow_pct"] < 15.0 for row in rows))


if __name__ == "__main__":
    unittest.main()
