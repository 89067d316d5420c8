"""Measurement tests"""

import unittest
from pathlib import Path

import numpy as np

from mdll.measure import (
    MeasurementError,
    average_power,
    crossings,
    edges_between,
    first_between,
    flag_boundary,
    frequency,
    injected_edges,
    lead_floor,
    path_term,
    periods,
    phase_settled,
    read_wrdata,
    reference_spur_dbc,
    replica_error,
    static_phase_error,
    whole_windows,
    word_at,
)

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
NS = 1e-9


def locked_clock(frames, period, injected=0.0, after=0.0, begin=1e-6):
    """Output edges and injected indices of frames whose last period is long by injected."""
    lengths = np.full((frames, 8), period)
    lengths[:, 0] += after
    lengths[:, 7] += injected
    edges = begin + np.concatenate(([0.0], np.cumsum(lengths)))
    return edges, 8 * np.arange(frames + 1)


def spur_formula(f_out, spe):
    """Spur of a sawtooth phase whose injected period is long by spe against the other seven."""
    return 20 * np.log10(np.pi * f_out * spe / (8 * np.sin(np.pi / 8)))


class ReadWrdata(unittest.TestCase):
    def test_clock_file(self):
        data = read_wrdata(CASES / "measure_clock.data")
        self.assertEqual(list(data), ["time", "v(clk)", "i(vdd)"])
        self.assertEqual(data["time"].size, 101)
        self.assertAlmostEqual(data["time"][-1], 4 * NS, delta=1e-6 * PS)
        rising = crossings(data["time"], data["v(clk)"], 0.9)
        falling = crossings(data["time"], data["v(clk)"], 0.9, rising=False)
        np.testing.assert_allclose(rising, (np.arange(4) + 0.25) * NS, rtol=0, atol=1e-3 * PS)
        np.testing.assert_allclose(falling, (np.arange(4) + 0.75) * NS, rtol=0, atol=1e-3 * PS)

    def test_missing_file(self):
        with self.assertRaises(MeasurementError):
            read_wrdata(CASES / "measure_absent.data")

    def test_garbled_line(self):
        with self.assertRaises(MeasurementError):
            read_wrdata(CASES / "measure_garbled.data")

    def test_truncated_file(self):
        with self.assertRaises(MeasurementError):
            read_wrdata(CASES / "measure_truncated.data")

    def test_column_count(self):
        with self.assertRaises(MeasurementError):
            read_wrdata(CASES / "measure_columns.data")

    def test_time_goes_back(self):
        with self.assertRaises(MeasurementError):
            read_wrdata(CASES / "measure_backwards.data")

    def test_repeated_time_keeps_later_sample(self):
        clean = read_wrdata(CASES / "measure_clock.data")
        repeated = read_wrdata(CASES / "measure_repeated.data")
        self.assertEqual(repeated["time"].size, clean["time"].size)
        self.assertAlmostEqual(repeated["i(vdd)"][3], -3e-3)
        self.assertAlmostEqual(repeated["i(vdd)"][4], -2e-3)


class Crossings(unittest.TestCase):
    def setUp(self):
        # sample a 100 MHz sine off the grid
        self.f = 100e6
        self.time = 0.37 * NS + np.arange(4000) * 25e-12
        self.value = 0.9 + 0.9 * np.sin(2 * np.pi * self.f * self.time)

    def test_sine_both_directions(self):
        level = 0.9 + 0.45
        rising = crossings(self.time, self.value, level)
        falling = crossings(self.time, self.value, level, rising=False)
        np.testing.assert_allclose(rising, (np.arange(10) + 1 / 12) / self.f, rtol=0, atol=1 * PS)
        np.testing.assert_allclose(falling, (np.arange(10) + 5 / 12) / self.f, rtol=0, atol=1 * PS)

    def test_rising_never_falling(self):
        for level in (0.2, 0.9, 1.6):
            rising = crossings(self.time, self.value, level)
            slope = np.cos(2 * np.pi * self.f * rising)
            self.assertEqual(rising.size, 10)
            self.assertTrue(np.all(slope > 0), f"falling edge returned at level {level}")
            falling = crossings(self.time, self.value, level, rising=False)
            self.assertTrue(np.all(np.cos(2 * np.pi * self.f * falling) < 0))

    def test_level_outside_signal(self):
        self.assertEqual(crossings(self.time, self.value, 2.0).size, 0)

    def test_bad_input(self):
        with self.assertRaises(MeasurementError):
            crossings(self.time, self.value[:-1], 0.9)
        value = self.value.copy()
        value[100] = np.nan
        with self.assertRaises(MeasurementError):
            crossings(self.time, value, 0.9)


class Frequency(unittest.TestCase):
    def test_sine(self):
        time = np.arange(20000) * 10e-12
        value = 0.9 + 0.9 * np.sin(2 * np.pi * 660e6 * time)
        self.assertAlmostEqual(frequency(time, value, 0.9, 10 * NS, 190 * NS) / 660e6, 1, delta=1e-6)

    def test_clock_file(self):
        data = read_wrdata(CASES / "measure_clock.data")
        self.assertAlmostEqual(frequency(data["time"], data["v(clk)"], 0.9, 0, 4 * NS) / 1e9, 1, delta=1e-9)

    def test_too_few_edges(self):
        data = read_wrdata(CASES / "measure_clock.data")
        with self.assertRaises(MeasurementError):
            frequency(data["time"], data["v(clk)"], 0.9, 0, 2 * NS)

    def test_periods(self):
        np.testing.assert_allclose(periods([1.0, 3.0, 4.5]), [2.0, 1.5])
        with self.assertRaises(MeasurementError):
            periods([1.0])


class InjectedEdges(unittest.TestCase):
    def setUp(self):
        self.out = 2 * NS + np.arange(200) * 1.4 * NS
        self.ref = self.out[8:200:8] - 80 * PS

    def test_known_indices(self):
        index = injected_edges(self.out, self.ref, 100 * PS)
        np.testing.assert_array_equal(index, np.arange(8, 200, 8))

    def test_edge_before_reference_not_taken(self):
        ref = self.out[8:200:8] + 10 * PS
        np.testing.assert_array_equal(injected_edges(self.out, ref, 1.5 * NS), np.arange(9, 200, 8))
        with self.assertRaises(MeasurementError):
            injected_edges(self.out, ref, 200 * PS)

    def test_delay_beyond_limit(self):
        with self.assertRaises(MeasurementError):
            injected_edges(self.out, self.ref, 70 * PS)

    def test_two_references_one_edge(self):
        ref = np.sort(np.concatenate((self.ref, [self.out[40] - 60 * PS])))
        with self.assertRaises(MeasurementError):
            injected_edges(self.out, ref, 100 * PS)

    def test_reference_after_last_edge(self):
        ref = np.concatenate((self.ref, [self.out[-1] + 100 * PS]))
        with self.assertRaises(MeasurementError):
            injected_edges(self.out, ref, 100 * PS)

    def test_bad_input(self):
        ref = self.ref.copy()
        ref[3] = np.nan
        for out, ref, delay in (
            (self.out, ref, 100 * PS),
            (self.out, self.ref[::-1], 100 * PS),
            (self.out, [], 100 * PS),
            (self.out, self.ref, 0.0),
        ):
            with self.assertRaises(MeasurementError):
                injected_edges(out, ref, delay)


class StaticPhaseError(unittest.TestCase):
    def test_known_error_both_signs(self):
        for injected, expected in ((20 * PS, 19 * PS), (-20 * PS, -21 * PS)):
            edges, index = locked_clock(12, 1.4 * NS, injected=injected, after=7 * PS)
            spe, frames = static_phase_error(edges, index, edges[0], edges[-1])
            self.assertAlmostEqual(spe, expected, delta=1e-3 * PS)
            self.assertEqual(frames, 12)

    def test_window_keeps_whole_frames(self):
        edges, index = locked_clock(20, 1.4 * NS, injected=10 * PS)
        spe, frames = static_phase_error(edges, index, edges[20], edges[120])
        self.assertAlmostEqual(spe, 10 * PS, delta=1e-3 * PS)
        self.assertEqual(frames, 12)

    def test_mean_over_frames(self):
        edges, index = locked_clock(10, 1.4 * NS)
        lengths = np.diff(edges)
        lengths[7::8] += np.arange(10) * PS
        edges = edges[0] + np.concatenate(([0.0], np.cumsum(lengths)))
        spe, frames = static_phase_error(edges, index, edges[0], edges[-1])
        self.assertAlmostEqual(spe, 4.5 * PS, delta=1e-3 * PS)

    def test_frame_of_seven_or_nine(self):
        edges, index = locked_clock(12, 1.4 * NS)
        short = np.delete(edges, 44)
        long = np.insert(edges, 44, 0.5 * (edges[43] + edges[44]))
        with self.assertRaises(MeasurementError):
            static_phase_error(short, np.where(index > 44, index - 1, index), edges[0], edges[-1])
        with self.assertRaises(MeasurementError):
            static_phase_error(long, np.where(index >= 44, index + 1, index), edges[0], long[-1])

    def test_odd_frame_outside_window(self):
        edges, index = locked_clock(12, 1.4 * NS, injected=5 * PS)
        edges = np.delete(edges, 4)
        index = np.where(index > 4, index - 1, index)
        spe, frames = static_phase_error(edges, index, edges[7], edges[-1])
        self.assertAlmostEqual(spe, 5 * PS, delta=1e-3 * PS)
        self.assertEqual(frames, 11)

    def test_too_few_frames(self):
        edges, index = locked_clock(8, 1.4 * NS)
        self.assertEqual(static_phase_error(edges, index, edges[0], edges[-1])[1], 8)
        with self.assertRaises(MeasurementError):
            static_phase_error(edges, index, edges[1], edges[-1])

    def test_bad_input(self):
        edges, index = locked_clock(10, 1.4 * NS)
        garbled = edges.copy()
        garbled[30] = np.nan
        for out, inject in (
            (garbled, index),
            (edges, index.astype(float)),
            (edges, index + 8),
            (edges, index[::-1]),
        ):
            with self.assertRaises(MeasurementError):
                static_phase_error(out, inject, edges[0], edges[-1])


class PhaseSettled(unittest.TestCase):
    def clock_with_outlier(self, frame, error):
        edges, index = locked_clock(10, 1.4 * NS, injected=12 * PS)
        lengths = np.diff(edges)
        lengths[8 * frame + 7] += error
        return edges[0] + np.concatenate(([0.0], np.cumsum(lengths))), index

    def test_steady_frames(self):
        edges, index = locked_clock(10, 1.4 * NS, injected=12 * PS)
        self.assertTrue(phase_settled(edges, index, edges[0], edges[-1], 0.01 * PS))

    def test_outlier_first_or_last_either_sign(self):
        # the outlier sits 4.5 ps from the mean of ten frames
        for frame in (0, 9):
            for error in (5 * PS, -5 * PS):
                edges, index = self.clock_with_outlier(frame, error)
                self.assertFalse(phase_settled(edges, index, edges[0], edges[-1], 4.4 * PS), (frame, error))
                self.assertTrue(phase_settled(edges, index, edges[0], edges[-1], 4.6 * PS), (frame, error))

    def test_bad_input(self):
        edges, index = locked_clock(10, 1.4 * NS)
        with self.assertRaises(MeasurementError):
            phase_settled(edges, index, edges[0], edges[-1], -1 * PS)
        with self.assertRaises(MeasurementError):
            phase_settled(edges, index, edges[20], edges[-1], 1 * PS)


class ReferenceSpur(unittest.TestCase):
    def setUp(self):
        self.f_out = 760e6
        self.period = 1 / self.f_out
        self.n = np.arange(320)

    def spur(self, error, begin=2e-6, period=None):
        edges = begin + self.n * self.period + error
        return reference_spur_dbc(edges, 8 * (period or self.period), edges[0], edges[-1])

    def sawtooth(self, long, short):
        lengths = np.where(self.n[1:] % 8 == 0, self.period + long, self.period - short)
        return np.concatenate(([0.0], np.cumsum(lengths))) - self.n * self.period

    def test_sine_phase(self):
        for amplitude in (10 * PS, 20 * PS):
            for phase in (0.0, 1.1):
                value = self.spur(amplitude * np.cos(2 * np.pi * self.n / 8 + phase))
                self.assertAlmostEqual(value, 20 * np.log10(np.pi * self.f_out * amplitude), delta=0.01)

    def test_sawtooth_about_mean(self):
        value = self.spur(self.sawtooth(7 / 8 * 25 * PS, 25 * PS / 8))
        self.assertAlmostEqual(value, spur_formula(self.f_out, 25 * PS), delta=0.01)
        self.assertAlmostEqual(value, 20 * np.log10(self.f_out * 25 * PS) + 0.22, delta=0.01)
        self.assertTrue(-34.3 < value < -34.1)

    def test_spur_and_phase_error_agree(self):
        error = self.sawtooth(7 / 8 * 25 * PS, 25 * PS / 8)
        edges = 2e-6 + self.n * self.period + error
        spe, frames = static_phase_error(edges, np.arange(0, 320, 8), edges[0], edges[-1])
        self.assertAlmostEqual(spe, 25 * PS, delta=1e-3 * PS)
        spur = reference_spur_dbc(edges, 8 * self.period, edges[0], edges[-1])
        self.assertAlmostEqual(spur, spur_formula(self.f_out, spe), delta=0.01)

    def test_sawtooth_against_nominal(self):
        value = self.spur(self.sawtooth(25 * PS, 25 * PS / 8))
        self.assertAlmostEqual(value, spur_formula(self.f_out, 9 / 8 * 25 * PS), delta=0.01)

    def test_start_phase(self):
        error = self.sawtooth(7 / 8 * 25 * PS, 25 * PS / 8)
        edges = 2e-6 + self.n * self.period + error
        values = [reference_spur_dbc(edges, 8 * self.period, edges[skip], edges[-1]) for skip in range(8)]
        np.testing.assert_allclose(values, values[0], atol=0.02)

    def test_other_rate_rejected(self):
        value = self.spur(10 * PS * np.cos(2 * np.pi * self.n / 4))
        self.assertLess(value, -100)

    def test_clean_clock(self):
        for begin in (0.0, 2e-6, 50e-6):
            value = self.spur(np.zeros(self.n.size), begin=begin)
            self.assertTrue(np.isfinite(value))
            self.assertLess(value, -100)

    def test_too_few_frames(self):
        edges = 2e-6 + self.n * self.period
        self.assertLess(reference_spur_dbc(edges, 8 * self.period, edges[0], edges[127]), -100)
        with self.assertRaises(MeasurementError):
            reference_spur_dbc(edges, 8 * self.period, edges[0], edges[126])

    def test_bad_input(self):
        edges = 2e-6 + self.n * self.period
        garbled = edges.copy()
        garbled[50] = np.nan
        with self.assertRaises(MeasurementError):
            reference_spur_dbc(garbled, 8 * self.period, edges[0], edges[-1])
        with self.assertRaises(MeasurementError):
            reference_spur_dbc(edges, 8.5 * self.period, edges[0], edges[-1])
        with self.assertRaises(MeasurementError):
            reference_spur_dbc(edges, 8 * self.period, edges[-1] + NS, edges[-1] + 1e-6)


class WordAt(unittest.TestCase):
    def setUp(self):
        # switch 110 to 011 at 5 ns with 100 ps edges
        self.time = np.linspace(0, 10 * NS, 1001)
        rise = np.interp(self.time, [0, 5 * NS, 5.1 * NS, 10 * NS], [0, 0, 1.8, 1.8])
        self.bits = [1.8 - rise, np.full(self.time.size, 1.8), rise]

    def test_known_words(self):
        self.assertEqual(word_at(self.time, self.bits, 2 * NS, 0.9), 6)
        self.assertEqual(word_at(self.time, self.bits, 8 * NS, 0.9), 3)

    def test_mid_edge(self):
        with self.assertRaises(MeasurementError):
            word_at(self.time, self.bits, 5.05 * NS, 0.9)

    def test_band_edges(self):
        # 0.5 V lies outside 0.9 V +/- 0.36 V and 0.6 V inside
        self.assertEqual(word_at(self.time, self.bits, 5.0 * NS + 0.5 / 18 * NS, 0.9), 6)
        with self.assertRaises(MeasurementError):
            word_at(self.time, self.bits, 5.0 * NS + 0.6 / 18 * NS, 0.9)

    def test_bad_input(self):
        garbled = self.bits[1].copy()
        garbled[200] = np.nan
        for bits, at_time in (
            (self.bits, 11 * NS),
            ([], 2 * NS),
            ([self.bits[0][:-1]], 2 * NS),
            ([garbled], 2 * NS),
        ):
            with self.assertRaises(MeasurementError):
                word_at(self.time, bits, at_time, 0.9)


class AveragePower(unittest.TestCase):
    def setUp(self):
        # ramp the supply current with a 1 ns pulse on dense steps
        coarse = np.arange(11) * NS
        dense = np.linspace(4 * NS, 5 * NS, 201)
        self.time = np.union1d(coarse, dense)
        ramp = 1e-3 * (1 + self.time / (10 * NS))
        pulse = np.interp(self.time, [4 * NS, 4.5 * NS, 5 * NS], [0, 2e-3, 0])
        self.current = -(ramp + pulse)

    def test_uneven_steps(self):
        # 13.5 mA ns of ramp and 1 mA ns of pulse over 9 ns
        power = average_power(self.time, self.current, 1.8, 0.5 * NS, 9.5 * NS)
        self.assertAlmostEqual(power / 2.9e-3, 1, delta=1e-9)

    def test_clock_file(self):
        data = read_wrdata(CASES / "measure_clock.data")
        power = average_power(data["time"], data["i(vdd)"], 1.8, 0.1 * NS, 3.9 * NS)
        self.assertAlmostEqual(power / 3.6e-3, 1, delta=1e-9)

    def test_wrong_sign(self):
        with self.assertRaises(MeasurementError):
            average_power(self.time, -self.current, 1.8, 0.5 * NS, 9.5 * NS)

    def test_bad_input(self):
        garbled = self.current.copy()
        garbled[100] = np.nan
        for current, vdd, start, stop in (
            (garbled, 1.8, 0.5 * NS, 9.5 * NS),
            (self.current[:-1], 1.8, 0.5 * NS, 9.5 * NS),
            (self.current, 0.0, 0.5 * NS, 9.5 * NS),
            (self.current, 1.8, 9.5 * NS, 0.5 * NS),
            (self.current, 1.8, 0.5 * NS, 11 * NS),
            (np.zeros(self.time.size), 1.8, 0.5 * NS, 9.5 * NS),
        ):
            with self.assertRaises(MeasurementError):
                average_power(self.time, current, vdd, start, stop)


if __name__ == "__main__":
    unittest.main(verbosity=2)


class EdgesBetween(unittest.TestCase):
    def test_window_bounds(self):
        edges = np.array([1.0, 2.0, 3.0, 4.0]) * NS
        np.testing.assert_allclose(edges_between(edges, 2 * NS, 4 * NS), [2 * NS, 3 * NS])
        self.assertEqual(first_between(edges, 2.5 * NS, 5 * NS), 3 * NS)
        self.assertTrue(np.isnan(first_between(edges, 5 * NS, 6 * NS)))

    def test_empty_window(self):
        with self.assertRaises(MeasurementError):
            edges_between(np.array([1.0]), 2 * NS, 2 * NS)


class WholeWindows(unittest.TestCase):
    def test_pulses(self):
        # two whole windows from 2 to 3 ns and 6 to 8 ns, and one still open at the end
        time = np.arange(0, 10.01, 0.01) * NS
        window = np.where(((time > 2 * NS) & (time < 3 * NS)) | ((time > 6 * NS) & (time < 8 * NS))
                          | (time > 9.5 * NS), 1.8, 0.0)
        pairs = whole_windows(time, window, 0.9)
        self.assertEqual(len(pairs), 2)
        np.testing.assert_allclose(pairs, [(2 * NS, 3 * NS), (6 * NS, 8 * NS)], atol=0.01 * NS)

    def test_no_window(self):
        time = np.arange(0, 1.01, 0.01) * NS
        with self.assertRaises(MeasurementError):
            whole_windows(time, np.zeros_like(time), 0.9)


class PathTerm(unittest.TestCase):
    def test_known_answer(self):
        # injected n1 40 ps after ref_g's origin, own n1 25 ps after fb_g's: P is +15 ps
        self.assertAlmostEqual(path_term(140 * PS, 100 * PS, 125 * PS, 100 * PS), 15 * PS, delta=1e-3 * PS)

    def test_swapped_edges_change_sign(self):
        self.assertAlmostEqual(path_term(125 * PS, 100 * PS, 140 * PS, 100 * PS), -15 * PS, delta=1e-3 * PS)

    def test_missing_edge(self):
        with self.assertRaises(MeasurementError):
            path_term(140 * PS, float("nan"), 125 * PS, 100 * PS)


class ReplicaError(unittest.TestCase):
    def setUp(self):
        # a ring at 1 ns with n1 120 ps after fb, the replica 3 ps later, and one window
        self.fb = np.arange(20) * NS
        self.n1 = self.fb + 120 * PS
        self.own = self.n1 + 3 * PS
        self.windows = [(9.8 * NS, 10.5 * NS)]

    def test_known_answer(self):
        self.assertAlmostEqual(replica_error(self.fb, self.n1, self.own, self.windows, 300 * PS), 3 * PS,
                               delta=1e-3 * PS)

    def test_window_cycle_left_out(self):
        # a shift of 50 ps in the window cycle only must not move the result
        own = self.own.copy()
        own[10] += 50 * PS
        self.assertAlmostEqual(replica_error(self.fb, self.n1, own, self.windows, 300 * PS), 3 * PS,
                               delta=1e-3 * PS)

    def test_replica_early(self):
        self.assertAlmostEqual(replica_error(self.fb, self.n1, self.n1 - 2 * PS, self.windows, 300 * PS), -2 * PS,
                               delta=1e-3 * PS)

    def test_too_few_cycles(self):
        with self.assertRaises(MeasurementError):
            replica_error(self.fb[:3], self.n1[:3], self.own[:3], [(0.5 * NS, 1.5 * NS)], 300 * PS)

    def test_bad_guard(self):
        with self.assertRaises(MeasurementError):
            replica_error(self.fb, self.n1, self.own, self.windows, 0)


class FlagBoundaryTest(unittest.TestCase):
    def test_boundary_between_set_and_clear(self):
        print("flag boundary: set up to -10 ps, clear from +10 ps")
        boundary, step = flag_boundary(np.array([-30, -10, 10, 30]) * PS, [1, 1, 0, 0])
        self.assertAlmostEqual(boundary / PS, 0.0, places=6)
        self.assertAlmostEqual(step / PS, 20.0, places=6)
        boundary, step = flag_boundary(np.array([-30, -20, -10, 0]) * PS, [1, 1, 1, 0])
        self.assertAlmostEqual(boundary / PS, -5.0, places=6)
        self.assertAlmostEqual(step / PS, 10.0, places=6)

    def test_order_of_windows_does_not_matter(self):
        print("flag boundary: windows in either order")
        forward = flag_boundary(np.array([-24, -12, 12, 24]) * PS, [1, 1, 0, 0])
        backward = flag_boundary(np.array([24, 12, -12, -24]) * PS, [0, 0, 1, 1])
        self.assertEqual(forward, backward)

    def test_overlap_gives_its_middle(self):
        print("flag boundary: a set window after a clear one")
        boundary, step = flag_boundary(np.array([-20, -5, 5, 20]) * PS, [1, 0, 1, 0])
        self.assertAlmostEqual(boundary / PS, 0.0, places=6)
        self.assertAlmostEqual(step / PS, 10.0, places=6)

    def test_no_straddle_fails(self):
        print("flag boundary: every window set, or every window clear, fails")
        with self.assertRaises(MeasurementError):
            flag_boundary(np.array([-20, -10, 0]) * PS, [1, 1, 1])
        with self.assertRaises(MeasurementError):
            flag_boundary(np.array([-20, -10, 0]) * PS, [0, 0, 0])

    def test_garbled_input_fails(self):
        print("flag boundary: missing offsets, unequal lengths and odd flags fail")
        with self.assertRaises(MeasurementError):
            flag_boundary(np.array([-20, np.nan, 0]) * PS, [1, 0, 0])
        with self.assertRaises(MeasurementError):
            flag_boundary(np.array([-20, 0]) * PS, [1, 0, 0])
        with self.assertRaises(MeasurementError):
            flag_boundary(np.array([-20, 0]) * PS, [1, 2])


class LeadFloorTest(unittest.TestCase):
    def test_known_floor(self):
        print("lead floor: ref branch 30 ps slower, set-up 8 ps")
        floor = lead_floor(np.array([130, 131, 129]) * PS, np.array([100, 100, 100]) * PS, 8 * PS)
        self.assertAlmostEqual(floor / PS, 38.0, places=6)

    def test_faster_ref_branch_lowers_the_floor(self):
        print("lead floor: the sign of the branch difference")
        slower = lead_floor(np.array([120]) * PS, np.array([100]) * PS, 0.0)
        faster = lead_floor(np.array([100]) * PS, np.array([120]) * PS, 0.0)
        self.assertAlmostEqual(slower / PS, 20.0, places=6)
        self.assertAlmostEqual(faster / PS, -20.0, places=6)

    def test_missing_delay_fails(self):
        print("lead floor: a missing delay or set-up fails")
        with self.assertRaises(MeasurementError):
            lead_floor(np.array([120, np.nan]) * PS, np.array([100, 100]) * PS, 0.0)
        with self.assertRaises(MeasurementError):
            lead_floor(np.array([120]) * PS, np.array([100]) * PS, float("nan"))
        with self.assertRaises(MeasurementError):
            lead_floor(np.array([]), np.array([]), 0.0)
