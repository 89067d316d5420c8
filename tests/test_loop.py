"""Loop bench transistor run tests"""

import unittest

import numpy as np

from mdll import loop, prelude
from mdll.measure import MeasurementError

NS = 1e-9
PS = 1e-12
FREF = 85e6
PERIOD = 1 / FREF


def settling(start, frames=24, rate=0.2, settled=6 * PS, gain=10e-9):
    """Detector errors of a loop that corrects a start error, and vctrl at each frame's edge."""
    errors = settled + start * (1 - rate) ** np.arange(frames)
    # each frame's pump moves vctrl by its error over the ring's gain, times the loop gain
    vctrl = 0.615 + np.concatenate(([0.0], np.cumsum(rate * (errors - settled) / gain)))
    return errors, vctrl


class Correction(unittest.TestCase):
    def test_slow_start_speeds_up(self):
        print("checking a slow ring that speeds up", flush=True)
        result = loop.correction(*settling(12 * PS), 8, 3 * PS, 15 * PS)
        self.assertTrue(result["ok"] and result["steady"])
        self.assertAlmostEqual(result["first"], 12 * PS, delta=1 * PS)
        self.assertGreater(result["moved"], 0)
        self.assertEqual(result["wrong"], 0)

    def test_fast_start_slows_down(self):
        print("checking a fast ring that slows down", flush=True)
        result = loop.correction(*settling(-12 * PS), 8, 3 * PS, 15 * PS)
        self.assertTrue(result["ok"])
        self.assertLess(result["moved"], 0)

    def test_wrong_sign_fails(self):
        print("checking that vctrl moving with the error fails", flush=True)
        errors, vctrl = settling(12 * PS)
        result = loop.correction(errors, 2 * vctrl[0] - vctrl, 8, 3 * PS, 15 * PS)
        self.assertFalse(result["ok"])
        self.assertEqual(result["wrong"], result["judged"])

    def test_error_that_stays_fails(self):
        print("checking that an error that does not settle or grows fails", flush=True)
        self.assertFalse(loop.correction(*settling(12 * PS, rate=0.01), 8, 3 * PS, 15 * PS)["ok"])
        # the pump pushes vctrl up for a slow ring, but the error grows as vctrl rises
        errors = 6 * PS + 12 * PS * 1.05 ** np.arange(24)
        vctrl = 0.615 + np.concatenate(([0.0], np.cumsum(0.05 * (errors - 6 * PS) / 10e-9)))
        grows = loop.correction(errors, vctrl, 8, 3 * PS, 15 * PS)
        self.assertFalse(grows["ok"] or grows["steady"])

    def test_slow_loop_right_but_not_steady(self):
        print("checking a right correction that has not settled by the settled frames", flush=True)
        result = loop.correction(*settling(-80 * PS, rate=0.12), 6, 3 * PS, 15 * PS)
        self.assertTrue(result["ok"])
        self.assertFalse(result["steady"])
        self.assertTrue(loop.correction(*settling(-80 * PS, rate=0.12), 20, 3 * PS, 15 * PS)["steady"])

    def test_start_in_lock_shows_nothing(self):
        print("checking that a start with no error shows no correction", flush=True)
        self.assertFalse(loop.correction(*settling(1 * PS), 8, 3 * PS, 15 * PS)["ok"])

    def test_garbled_input_fails(self):
        print("checking that short or broken records fail", flush=True)
        errors, vctrl = settling(12 * PS)
        with self.assertRaises(loop.LoopError):
            loop.correction(errors[:10], vctrl[:11], 8, 3 * PS, 15 * PS)
        with self.assertRaises(loop.LoopError):
            loop.correction(errors, vctrl[:-1], 8, 3 * PS, 15 * PS)
        errors[3] = np.nan
        with self.assertRaises(loop.LoopError):
            loop.correction(errors, vctrl, 8, 3 * PS, 15 * PS)


class Drift(unittest.TestCase):
    def test_known_drift(self):
        print("checking the drift of a stretch of frame errors", flush=True)
        errors = -40 * PS - 0.5 * PS * np.arange(16)
        self.assertAlmostEqual(loop.drift(errors), -6 * PS, delta=0.01 * PS)
        self.assertAlmostEqual(loop.drift(errors[::-1]), 6 * PS, delta=0.01 * PS)
        self.assertAlmostEqual(loop.drift(np.full(8, -40 * PS)), 0.0, delta=0.01 * PS)

    def test_short_or_broken_stretch_fails(self):
        print("checking that a short or broken stretch fails", flush=True)
        with self.assertRaises(loop.LoopError):
            loop.drift(np.zeros(7))
        with self.assertRaises(loop.LoopError):
            loop.drift(np.array([0.0] * 7 + [np.nan]))


class EdgeCount(unittest.TestCase):
    def test_counts_inside_window(self):
        print("checking the divided clock's edge count", flush=True)
        edges = np.arange(0, 1e-6, 4 / 85e6) + 1e-9
        self.assertEqual(loop.edge_count(edges, 10e-9, 10e-9 + 16 / 85e6), 4)

    def test_empty_window_fails(self):
        print("checking that an empty window or a broken edge fails", flush=True)
        with self.assertRaises(loop.LoopError):
            loop.edge_count([1e-9, 2e-9], 5e-9, 5e-9)
        with self.assertRaises(loop.LoopError):
            loop.edge_count([1e-9, np.nan], 0.0, 5e-9)


class HeldStep(unittest.TestCase):
    def test_hundredth_of_a_ring_cycle(self):
        print("checking the transistor runs' largest time step", flush=True)
        self.assertAlmostEqual(loop.held_step(FREF), 1 / (8 * FREF) / 100, delta=1e-18)
        self.assertAlmostEqual(loop.held_step(75e6), 16.67 * PS, delta=0.01 * PS)
        self.assertAlmostEqual(loop.ring_step(75e6), 2 * loop.held_step(75e6), delta=1e-18)


class EarlyRoom(unittest.TestCase):
    def test_known_room(self):
        print("checking the room from the sampler's zero to the earliest injected reference", flush=True)
        # typical: zero -245.6 ps, early bound -372.0 ps within 72.6 ps
        self.assertAlmostEqual(loop.early_room(-245.6 * PS, -372.0 * PS, 72.6 * PS), 90.1 * PS, delta=0.01 * PS)
        self.assertAlmostEqual(loop.early_room(-245.6 * PS, -372.0 * PS, 0.0), 126.4 * PS, delta=0.01 * PS)

    def test_broken_figure_fails(self):
        print("checking that a missing figure or a negative gap fails", flush=True)
        with self.assertRaises(loop.LoopError):
            loop.early_room(float("nan"), -372 * PS, 72.6 * PS)
        with self.assertRaises(loop.LoopError):
            loop.early_room(-245.6 * PS, -372 * PS, -1 * PS)


class StepSize(unittest.TestCase):
    def test_room_sets_the_step(self):
        print("checking a step set by the room before the early bound", flush=True)
        self.assertAlmostEqual(loop.step_size(40 * PS, 70 * PS), 20 * PS, delta=0.01 * PS)

    def test_timeout_sets_the_step(self):
        print("checking a step set by the timeout", flush=True)
        self.assertAlmostEqual(loop.step_size(90 * PS, 50 * PS), 25 * PS, delta=0.01 * PS)

    def test_no_room_fails(self):
        print("checking that a zero past the earliest injected reference fails", flush=True)
        with self.assertRaises(loop.LoopError):
            loop.step_size(-1 * PS, 70 * PS)

    def test_missing_figure_fails(self):
        print("checking that a missing room or timeout fails", flush=True)
        with self.assertRaises(loop.LoopError):
            loop.step_size(float("nan"), 70 * PS)
        with self.assertRaises(loop.LoopError):
            loop.step_size(40 * PS, -5 * PS)


def settled_run(**capture):
    """A settling run's result as the loop bench takes it, with typical's window figures."""
    figures = {"lead_ps": 77.0, "timeout_ps": 74.4, "early_bound_ps": -372.0, "early_resolution_ps": 72.6,
               "late_bound_ps": 158.6, "late_resolution_ps": 112.7, "sampler_zero_ps": -245.6,
               "sampler_resolution_ps": 9.5}
    figures.update(capture)
    rows = [{"reference": -297.3 * PS, "ref_g": 100 * PS}, {"reference": -259.9 * PS, "ref_g": 128 * PS}]
    return {"band": 4, "capture": figures, "params": {"injection": {"rows": rows, "window_fb_g": 136 * PS}}}


class Capture(unittest.TestCase):
    def test_typical_step(self):
        print("checking the step and rows from a settling run's window figures", flush=True)
        window = loop.capture(settled_run())
        self.assertAlmostEqual(window["room"], 90.1 * PS, delta=0.01 * PS)
        self.assertAlmostEqual(window["step"], 37.2 * PS, delta=0.01 * PS)
        self.assertEqual(len(window["rows"]), 2)
        self.assertAlmostEqual(window["rows"][0][1], 36 * PS, delta=0.01 * PS)
        self.assertAlmostEqual(window["rows"][1][1], 8 * PS, delta=0.01 * PS)

    def test_narrow_room_sets_the_step(self):
        print("checking that a zero close to the early bound sets the step", flush=True)
        window = loop.capture(settled_run(sampler_zero_ps=-320.0))
        self.assertAlmostEqual(window["step"], 7.85 * PS, delta=0.01 * PS)

    def test_missing_figure_fails(self):
        print("checking that a missing window figure or table fails", flush=True)
        run = settled_run()
        del run["capture"]["early_resolution_ps"]
        with self.assertRaises(loop.LoopError):
            loop.capture(run)
        run = settled_run()
        run["params"]["injection"] = None
        with self.assertRaises(loop.LoopError):
            loop.capture(run)


class SettleFrames(unittest.TestCase):
    def test_known_frames(self):
        print("checking the frames a start error takes to settle", flush=True)
        # 12 ps at beta 0.25: 9, 6.75, 5.06, 3.80, 2.85 ps
        self.assertEqual(loop.settle_frames(0.25, 12 * PS, 3 * PS), 5)
        self.assertEqual(loop.settle_frames(0.25, -12 * PS, 3 * PS), 5)
        self.assertEqual(loop.settle_frames(0.11, 12 * PS, 3 * PS), 12)

    def test_small_error_needs_none(self):
        print("checking that an error under the tolerance needs no frames", flush=True)
        self.assertEqual(loop.settle_frames(0.2, 2 * PS, 3 * PS), 0)

    def test_unstable_gain_fails(self):
        print("checking that a gain that cannot settle fails", flush=True)
        for beta in (0.0, 1.0, 1.5, float("nan")):
            with self.assertRaises(loop.LoopError):
                loop.settle_frames(beta, 12 * PS, 3 * PS)
        with self.assertRaises(loop.LoopError):
            loop.settle_frames(0.2, 12 * PS, 0.0)


class FirstRise(unittest.TestCase):
    # typical's rows: reference after the own fb rise and the detector error there
    WINDOW = {"rows": [(-297.3 * PS, 36.0 * PS), (-259.9 * PS, 8.1 * PS), (-240.8 * PS, -2.3 * PS)],
              "step": 37.2 * PS}

    def test_between_rows(self):
        print("checking the first reference's place between two rows", flush=True)
        placed, aimed = loop.first_rise(36 * NS, self.WINDOW, 16.9 * PS)
        self.assertAlmostEqual(aimed, 16.9 * PS, delta=0.01 * PS)
        # 19.1 of the 27.9 ps between the rows, over 37.4 ps of reference time
        self.assertAlmostEqual(placed, 36 * NS - 297.3 * PS + 19.1 / 27.9 * 37.4 * PS, delta=0.01 * PS)
        reverse = {**self.WINDOW, "rows": self.WINDOW["rows"][::-1]}
        self.assertAlmostEqual(loop.first_rise(36 * NS, reverse, 16.9 * PS)[0], placed, delta=0.01 * PS)

    def test_past_the_rows(self):
        print("checking a target past the rows, and the move kept inside the step both ways", flush=True)
        placed, aimed = loop.first_rise(36 * NS, self.WINDOW, 46 * PS)
        self.assertAlmostEqual(aimed, 46 * PS, delta=0.01 * PS)
        self.assertAlmostEqual(placed, 36 * NS - 307.3 * PS, delta=0.01 * PS)
        self.assertAlmostEqual(loop.first_rise(36 * NS, self.WINDOW, 90 * PS)[1], 73.2 * PS, delta=0.01 * PS)
        self.assertAlmostEqual(loop.first_rise(36 * NS, self.WINDOW, -60 * PS)[1], -39.5 * PS, delta=0.01 * PS)

    def test_missing_figure_fails(self):
        print("checking that a missing placement figure fails", flush=True)
        with self.assertRaises(loop.LoopError):
            loop.first_rise(36 * NS, {**self.WINDOW, "rows": []}, 16.9 * PS)
        with self.assertRaises(loop.LoopError):
            loop.first_rise(36 * NS, {**self.WINDOW, "rows": [(-250 * PS, float("nan"))]}, 16.9 * PS)
        with self.assertRaises(loop.LoopError):
            loop.first_rise(36 * NS, {**self.WINDOW, "step": 0.0}, 16.9 * PS)


class SettledError(unittest.TestCase):
    def test_mean_before_the_step(self):
        print("checking the settled error before a step", flush=True)
        response = {-2: 4 * PS, -1: 6 * PS, 0: -30 * PS, 1: 2 * PS}
        self.assertAlmostEqual(loop.settled_error(response), 5 * PS, delta=0.001 * PS)

    def test_no_frame_before_fails(self):
        print("checking that a response without frames before the step fails", flush=True)
        with self.assertRaises(loop.LoopError):
            loop.settled_error({0: -30 * PS, 1: 2 * PS})
        with self.assertRaises(loop.LoopError):
            loop.settled_error({-1: float("nan"), 0: 1 * PS})


def step_pair(deviation, step=30 * PS):
    """A measured response that moves by step and a model's that moves by deviation more, in frame 0."""
    measured = {-2: 5 * PS, -1: 5 * PS, 0: 5 * PS - step, 1: 5 * PS}
    model = {-2: 1 * PS, -1: 1 * PS, 0: 1 * PS - step - deviation, 1: 1 * PS}
    return measured, model, step


class WorstStepError(unittest.TestCase):
    def test_worse_step_either_order(self):
        print("checking that the worse of two steps is taken in either order", flush=True)
        small, large = step_pair(3 * PS), step_pair(-9 * PS)
        self.assertAlmostEqual(loop.worst_step_error([small, large]), 30.0, delta=0.01)
        self.assertAlmostEqual(loop.worst_step_error([large, small]), 30.0, delta=0.01)
        self.assertAlmostEqual(loop.worst_step_error([small]), 10.0, delta=0.01)

    def test_no_step_fails(self):
        print("checking that no step or a garbled response fails", flush=True)
        with self.assertRaises(loop.LoopError):
            loop.worst_step_error([])
        measured, model, step = step_pair(3 * PS)
        del model[1]
        with self.assertRaises(MeasurementError):
            loop.worst_step_error([(measured, model, step)])


def run_figures(steady=True, ok=True, counted=8, logic=True, spe=-40 * PS, early=0, late=0):
    return {"count": (counted, 8), "correction": {"ok": ok}, "status": {"ok": logic}, "steady": steady,
            "spe": spe, "spur": -31.5, "power": 3.2e-3,
            "response": {"flags": {"early": early, "late_first": late, "bb": 3}}}


class LoopFigures(unittest.TestCase):
    STEPS = [step_pair(3 * PS)]

    def test_known_figures(self):
        print("checking the loop figures of two settled runs", flush=True)
        figures, left_out = loop.loop_figures(1, run_figures(), run_figures(spe=30 * PS), self.STEPS, 1e-3)
        self.assertEqual(left_out, {})
        self.assertEqual(figures, {"locked": 1, "count_error": 0, "spe_ps": "40.000", "spur_dbc": "-31.50",
                                   "spe_untrimmed_ps": "30.000", "model_error_pct": "10.00", "power_mw": "4.200"})

    def test_lock_needs_every_part(self):
        print("checking that lock needs the settling run, the count, the sign and the logic", flush=True)
        self.assertEqual(loop.loop_figures(0, run_figures(), run_figures(), self.STEPS, 1e-3)[0]["locked"], 0)
        for trimmed in (run_figures(counted=9), run_figures(ok=False), run_figures(logic=False)):
            self.assertEqual(loop.loop_figures(1, trimmed, run_figures(), self.STEPS, 1e-3)[0]["locked"], 0)
        self.assertEqual(loop.loop_figures(1, run_figures(counted=7), run_figures(), self.STEPS, 1e-3)[0]["count_error"], 1)

    def test_unsettled_run_gives_no_error_figures(self):
        print("checking that a run that had not settled gives no error, spur or step figure", flush=True)
        figures, left_out = loop.loop_figures(1, run_figures(steady=False), run_figures(), self.STEPS, 1e-3)
        self.assertEqual(sorted(left_out), ["model_error_pct", "spe_ps", "spur_dbc"])
        self.assertEqual(figures["locked"], 1)
        self.assertIn("spe_untrimmed_ps", figures)
        figures, left_out = loop.loop_figures(1, run_figures(), run_figures(steady=False), self.STEPS, 1e-3)
        self.assertEqual(sorted(left_out), ["model_error_pct", "spe_untrimmed_ps"])

    def test_step_out_of_the_capture_gives_no_step_figure(self):
        print("checking that a step followed by an early or late frame gives no step figure", flush=True)
        for trimmed, untrimmed in ((run_figures(late=1), run_figures()), (run_figures(), run_figures(early=2))):
            figures, left_out = loop.loop_figures(1, trimmed, untrimmed, self.STEPS, 1e-3)
            self.assertEqual(list(left_out), ["model_error_pct"])
            self.assertIn("capture", left_out["model_error_pct"])
            self.assertIn("spe_ps", figures)


class ReferenceText(unittest.TestCase):
    def rises(self, text):
        values = [float(word) for word in text.split("pwl(")[1].rstrip(")\n").split()]
        points = np.array(values).reshape(-1, 2)
        low = points[:-1, 1] == 0
        high = points[1:, 1] > 0
        return points[:-1, 0][low & high] + loop.REFERENCE_EDGE / 2

    def test_edges_and_steps(self):
        print("checking the reference's edges and its steps", flush=True)
        text = loop.reference_text(FREF, 1.8, 3 * NS, 8, {4: 20 * PS, 6: -20 * PS})
        rises = self.rises(text)
        expected = 3 * NS + PERIOD * np.arange(8) + np.array([0, 0, 0, 0, 20, 20, 0, 0]) * PS
        np.testing.assert_allclose(rises, expected, atol=1e-15)

    def test_no_step(self):
        print("checking a reference without a step", flush=True)
        rises = self.rises(loop.reference_text(FREF, 1.8, 2 * NS, 4))
        np.testing.assert_allclose(np.diff(rises), PERIOD, atol=1e-15)


class DividedCount(unittest.TestCase):
    def test_locked_count(self):
        print("checking div32 rises over whole periods of it", flush=True)
        div32 = 5 * NS + 4 * PERIOD * np.arange(20)
        self.assertEqual(loop.divided_count(div32, 4 * NS, PERIOD, 32), (8, 8))

    def test_fast_ring_counts_more(self):
        print("checking that a ring 5 % fast counts one more", flush=True)
        div32 = 5 * NS + 4 * PERIOD / 1.05 * np.arange(40)
        counted, expected = loop.divided_count(div32, 4 * NS, PERIOD, 80)
        self.assertEqual((counted, expected), (21, 20))

    def test_garbled_input_fails(self):
        print("checking that a window off div32's period or no edge fails", flush=True)
        with self.assertRaises(loop.LoopError):
            loop.divided_count(5 * NS + 4 * PERIOD * np.arange(20), 4 * NS, PERIOD, 30)
        with self.assertRaises(loop.LoopError):
            loop.divided_count(np.array([1 * NS]), 4 * NS, PERIOD, 32)
        with self.assertRaises(loop.LoopError):
            loop.divided_count(np.array([5 * NS, np.nan]), 4 * NS, PERIOD, 32)


class FrameFlags(unittest.TestCase):
    def test_counts_frames_set(self):
        print("checking the flags sampled at the reference edges", flush=True)
        time = np.linspace(0, 10 * NS, 1001)
        data = {"v(early)": np.where(time > 8.05 * NS, 1.8, 0.0), "v(late_first)": np.zeros_like(time),
                "v(bb)": np.where((time > 2.05 * NS) & (time < 6.05 * NS), 1.8, 0.0)}
        flags = loop.frame_flags(time, data, np.arange(1, 10) * NS, 1.8)
        self.assertEqual(flags, {"early": 1, "late_first": 0, "bb": 4})


def logic_record(trims, locks, lols=(), switch=70 * NS):
    signals = {}
    for index, name in enumerate(prelude.TRIM_BITS):
        bit = 4 - index
        signals[name] = (np.array([t for t, _ in trims]), np.array([(code >> bit) & 1 for _, code in trims]))
    for name, pairs in (("lock_d", locks), ("lol_d", [(0.0, 0)] + [(t, 1) for t in lols])):
        signals[name] = (np.array([t for t, _ in pairs]), np.array([v for _, v in pairs]))
    signals["sel"] = (np.array([0.0, switch]), np.array([0, 1]))
    return signals


class LogicStatus(unittest.TestCase):
    MARKS = {"code": 17}

    def test_locked_at_code(self):
        print("checking the logic's lock and code over a run", flush=True)
        signals = logic_record([(0.0, 16), (60 * NS, 17)], [(0.0, 0), (61 * NS, 1)])
        status = loop.logic_status(signals, self.MARKS, 400 * NS)
        self.assertTrue(status["ok"])
        self.assertEqual(status["moves"], [])

    def test_step_and_loss_are_seen(self):
        print("checking that a tracker step and a loss of lock are reported", flush=True)
        signals = logic_record([(0.0, 16), (60 * NS, 17), (300 * NS, 18)], [(0.0, 0), (61 * NS, 1), (320 * NS, 0)],
                               lols=(319 * NS,))
        status = loop.logic_status(signals, self.MARKS, 400 * NS)
        self.assertFalse(status["ok"])
        self.assertEqual(status["moves"], [(300 * NS, 18)])
        self.assertEqual(status["lol"], [319 * NS])

    def test_wrong_code_fails(self):
        print("checking that a handover at another code is not in lock", flush=True)
        signals = logic_record([(0.0, 16), (60 * NS, 18)], [(0.0, 0), (61 * NS, 1)])
        self.assertFalse(loop.logic_status(signals, self.MARKS, 400 * NS)["ok"])

    def test_garbled_select_fails(self):
        print("checking that inputs switched twice fail", flush=True)
        signals = logic_record([(0.0, 16)], [(0.0, 0)])
        signals["sel"] = (np.array([0.0, 70 * NS, 80 * NS, 90 * NS]), np.array([0, 1, 0, 1]))
        with self.assertRaises(loop.LoopError):
            loop.logic_status(signals, self.MARKS, 400 * NS)


class HeldRunFrames(unittest.TestCase):
    def test_too_few_frames_after_fail(self):
        print("checking that a held run refuses too few frames after its settled stretch", flush=True)
        # both refusals come before any simulation
        with self.assertRaises(loop.LoopError):
            loop.held_run(None, FREF, "held", 7, 18, 0.53, {}, 10, 16, after=0)
        with self.assertRaises(loop.LoopError):
            loop.held_run(None, FREF, "held", 7, 18, 0.53, {}, 10, 16, 20 * PS, after=loop.STEP_AFTER - 1)


if __name__ == "__main__":
    unittest.main()
