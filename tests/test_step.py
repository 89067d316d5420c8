"""Phase-step measurement tests"""

import unittest

import numpy as np

from mdll.measure import MeasurementError, detector_errors, response_error_pct, step_response

PS = 1e-12
NS = 1e-9
FRAME = 11.7647 * NS


def detector_record(errors, first=1 * NS):
    """Reference, ref_g and fb_g rises of frames whose detector errors are given."""
    ref = first + FRAME * np.arange(len(errors))
    ref_g = ref + 600 * PS
    fb_g = ref_g + np.asarray(errors)
    # fb_g also rises in the other cycles of each frame, far from ref_g
    others = (ref_g[:, None] + 1.47 * NS * np.arange(1, 8)).ravel()
    return ref, ref_g, np.sort(np.concatenate([fb_g, others]))


class DetectorErrorTest(unittest.TestCase):
    def test_known_errors(self):
        errors = [-20 * PS, 5 * PS, 0.0, 40 * PS]
        found = detector_errors(*detector_record(errors), reach=2 * NS, pair=0.7 * NS)
        np.testing.assert_allclose(found, errors, atol=1e-15)

    def test_sign_follows_fb_g(self):
        ref, ref_g, fb_g = detector_record([30 * PS])
        self.assertGreater(detector_errors(ref, ref_g, fb_g, 2 * NS, 0.7 * NS)[0], 0)
        ref, ref_g, fb_g = detector_record([-30 * PS])
        self.assertLess(detector_errors(ref, ref_g, fb_g, 2 * NS, 0.7 * NS)[0], 0)

    def test_missing_ref_g_fails(self):
        ref, ref_g, fb_g = detector_record([0.0, 0.0, 0.0])
        with self.assertRaisesRegex(MeasurementError, "ref_g never rose"):
            detector_errors(ref, ref_g[[0, 2]], fb_g, 2 * NS, 0.7 * NS)

    def test_far_fb_g_fails(self):
        ref, ref_g, fb_g = detector_record([0.0, 0.0])
        with self.assertRaisesRegex(MeasurementError, "no fb_g rise"):
            detector_errors(ref, ref_g, fb_g + 0.5 * NS, 2 * NS, 0.2 * NS)

    def test_garbled_edges_fail(self):
        ref, ref_g, fb_g = detector_record([0.0, 0.0])
        with self.assertRaises(MeasurementError):
            detector_errors(ref[::-1], ref_g, fb_g, 2 * NS, 0.7 * NS)
        with self.assertRaises(MeasurementError):
            detector_errors(ref, ref_g, np.array([np.nan]), 2 * NS, 0.7 * NS)


class StepResponseTest(unittest.TestCase):
    def setUp(self):
        # a lag step of 100 ps: -100 ps in frame 0, then decaying by 0.7 a frame, over +3 ps of static error
        self.static = 3 * PS
        self.response = [0.0] * 4 + [-100 * PS * 0.7 ** k for k in range(12)]
        self.record = detector_record([self.static + value for value in self.response])
        self.step_time = self.record[0][4] - 1 * NS

    def test_frames_are_aligned_to_the_step(self):
        found = step_response(*self.record, self.step_time, 4, 12, 2 * NS, 0.7 * NS)
        self.assertEqual(sorted(found), list(range(-4, 12)))
        self.assertAlmostEqual(found[0], self.static - 100 * PS, delta=1e-15)
        self.assertAlmostEqual(found[-1], self.static, delta=1e-15)
        self.assertAlmostEqual(found[1], self.static - 70 * PS, delta=1e-15)

    def test_short_record_fails(self):
        with self.assertRaisesRegex(MeasurementError, "needed"):
            step_response(*self.record, self.step_time, 4, 13, 2 * NS, 0.7 * NS)
        with self.assertRaisesRegex(MeasurementError, "needed"):
            step_response(*self.record, self.step_time, 5, 12, 2 * NS, 0.7 * NS)

    def test_agreement(self):
        measured = step_response(*self.record, self.step_time, 4, 12, 2 * NS, 0.7 * NS)
        # the model with its own static error and the same response agrees exactly
        model = {frame: -8 * PS + value for frame, value in zip(range(-4, 12), self.response)}
        self.assertAlmostEqual(response_error_pct(measured, model, 100 * PS), 0.0, places=6)

        # a model at half the response is 50 % off in frame 0, in either order
        half = {frame: value / 2 for frame, value in zip(range(-4, 12), self.response)}
        self.assertAlmostEqual(response_error_pct(measured, half, 100 * PS), 50.0, places=6)
        self.assertAlmostEqual(response_error_pct(half, measured, 100 * PS), 50.0, places=6)

        # a response of the wrong sign is 200 % off
        flipped = {frame: -value for frame, value in zip(range(-4, 12), self.response)}
        self.assertAlmostEqual(response_error_pct(measured, flipped, -100 * PS), 200.0, places=6)

    def test_bad_responses_fail(self):
        measured = step_response(*self.record, self.step_time, 4, 12, 2 * NS, 0.7 * NS)
        short = {frame: value for frame, value in measured.items() if frame < 11}
        with self.assertRaisesRegex(MeasurementError, "same frames"):
            response_error_pct(measured, short, 100 * PS)
        garbled = dict(measured)
        garbled[3] = float("nan")
        with self.assertRaisesRegex(MeasurementError, "not finite"):
            response_error_pct(measured, garbled, 100 * PS)
        with self.assertRaisesRegex(MeasurementError, "not zero"):
            response_error_pct(measured, measured, 0.0)
        after = {frame: value for frame, value in measured.items() if frame >= 0}
        with self.assertRaisesRegex(MeasurementError, "before and after"):
            response_error_pct(after, after, 100 * PS)


if __name__ == "__main__":
    unittest.main()
