"""Sampler measurement tests"""

import unittest
from pathlib import Path

import numpy as np

from mdll.measure import MeasurementError, read_wrdata
from mdll.sampler import (
    flip_point,
    frames,
    input_charge,
    outside_changes,
    rise_time,
    settle_times,
    summary,
    sweeps,
    wrong_decisions,
)

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
FF = 1e-15
VDD = 1.8
CYCLE = 1.5e-9
STAGE = CYCLE / 10
START = 1e-9


def compared(frame, cycle_index=0):
    return START + (8 * frame + cycle_index) * CYCLE + 0.3 * CYCLE


def edges_waveform(times, rise, vdd=VDD):
    """Inputs that cross half supply at each time going up and half a cycle later going down."""
    ramp = rise / 0.8
    points = [(0.0, 0.0)]
    for at in times:
        points += [(at - ramp / 2, 0.0), (at + ramp / 2, vdd),
                   (at + CYCLE / 2 - ramp / 2, vdd), (at + CYCLE / 2 + ramp / 2, 0.0)]
    return points


def record(offsets, decisions, stray=5 * PS, rise=80 * PS, settle=400 * PS, slew=60 * PS,
           inj_charge=3.6 * FF, own_charge=3.6 * FF, extra_bb=None, step=1 * PS):
    """A sampler record with one window a frame; bb moves settle after the first compared edge."""
    count = len(offsets)
    stop = START + 8 * count * CYCLE
    time = np.arange(0, stop, step)

    # inputs: window cycle at the frame's offset, the seven others at stray
    inj_times, own_times = [], []
    for frame, offset in enumerate(offsets):
        for index in range(8):
            own_times.append(compared(frame, index))
            inj_times.append(compared(frame, index) + (offset if index == 0 else stray))
    inj_points = edges_waveform(inj_times, rise)
    own_points = edges_waveform(own_times, rise)

    # window from 1.5 stage delays before the own edge to 3 after it
    samp_points = [(0.0, 0.0)]
    for frame in range(count):
        at = compared(frame)
        samp_points += [(at - 1.5 * STAGE - 10 * PS, 0.0), (at - 1.5 * STAGE + 10 * PS, VDD),
                        (at + 3 * STAGE - 10 * PS, VDD), (at + 3 * STAGE + 10 * PS, 0.0)]

    # bb reaches half supply at settle - slew/2 and its new rail at settle + slew/2 after the first edge
    level = VDD * (1 - decisions[0])
    bb_points = [(0.0, level)]
    for frame, (offset, decision) in enumerate(zip(offsets, decisions)):
        first = compared(frame) + min(offset, 0.0)
        target = VDD * decision
        if target != level:
            bb_points += [(first + settle - slew, level), (first + settle, target)]
            level = target
    # a pulse on bb away from every decision, at the level held in its frame
    if extra_bb is not None:
        held = VDD * decisions[int((extra_bb - START) // (8 * CYCLE))]
        bb_points += [(extra_bb, held), (extra_bb + slew, VDD - held), (extra_bb + 2 * slew, VDD - held),
                      (extra_bb + 3 * slew, held)]
        bb_points.sort()

    # input currents: a triangle of the given charge at every rising input edge
    def current(times, charge):
        points = [(0.0, 0.0)]
        for at in times:
            points += [(at - 50 * PS, 0.0), (at, charge / (50 * PS)), (at + 50 * PS, 0.0)]
        return points

    columns = {"time": time}
    for name, points in (("v(inj)", inj_points), ("v(own)", own_points), ("v(samp)", samp_points),
                         ("v(bb)", bb_points), ("i(vinj_probe)", current(inj_times, inj_charge)),
                         ("i(vown_probe)", current(own_times, own_charge))):
        at, value = zip(*points)
        columns[name] = np.interp(time, at, value)
    return columns


class Frames(unittest.TestCase):
    def test_offsets_and_decisions(self):
        data = record([-3 * PS, 3 * PS, -7 * PS], [1, 0, 1])
        result = frames(data, VDD, CYCLE)
        self.assertEqual([r["decision"] for r in result], [1, 0, 1])
        np.testing.assert_allclose([r["offset"] for r in result], [-3 * PS, 3 * PS, -7 * PS], atol=0.01 * PS)
        self.assertTrue(all(r["resolved"] for r in result))

    def test_unresolved_level(self):
        data = record([-3 * PS, 3 * PS], [1, 0])
        near = (data["time"] > compared(1) + 3e-9 - 200 * PS) & (data["time"] < compared(1) + 3e-9 + 200 * PS)
        data["v(bb)"][near] = VDD / 2
        result = frames(data, VDD, CYCLE)
        self.assertEqual([r["resolved"] for r in result], [True, False])

    def test_missing_column(self):
        data = record([-3 * PS, 3 * PS], [1, 0])
        del data["v(own)"]
        with self.assertRaises(MeasurementError):
            frames(data, VDD, CYCLE)

    def test_window_without_edge(self):
        data = record([-3 * PS, 3 * PS], [1, 0])
        data["v(inj)"] = np.zeros_like(data["v(inj)"])
        with self.assertRaises(MeasurementError):
            frames(data, VDD, CYCLE)

    def test_window_that_never_closes(self):
        with self.assertRaises(MeasurementError):
            frames(read_wrdata(CASES / "sampler_unclosed.data"), VDD, CYCLE)

    def test_garbled_file(self):
        with self.assertRaises(MeasurementError):
            read_wrdata(CASES / "sampler_garbled.data")


class FlipPoint(unittest.TestCase):
    def test_known_flip(self):
        flip, band = flip_point(np.array([-2, -1, 0, 1, 2]) * PS, [1, 1, 1, 0, 0])
        self.assertAlmostEqual(flip / PS, 0.5, places=9)
        self.assertEqual(band, 0.0)

    def test_either_order(self):
        offsets = np.array([-2, -1, 0, 1, 2]) * PS
        decisions = [1, 1, 0, 0, 0]
        first, _ = flip_point(offsets, decisions)
        second, _ = flip_point(offsets[::-1], decisions[::-1])
        self.assertAlmostEqual(first / PS, -0.5, places=9)
        self.assertAlmostEqual(second / PS, -0.5, places=9)

    def test_mixed_band(self):
        flip, band = flip_point(np.array([-2, -1, 0, 1, 2]) * PS, [1, 0, 1, 0, 0])
        self.assertAlmostEqual(flip / PS, -0.5, places=9)
        self.assertAlmostEqual(band / PS, 1.0, places=9)

    def test_reversed_sign_fails(self):
        with self.assertRaises(MeasurementError):
            flip_point(np.array([-2, -1, 1, 2]) * PS, [0, 0, 1, 1])

    def test_no_flip_fails(self):
        with self.assertRaises(MeasurementError):
            flip_point(np.array([-2, -1, 1, 2]) * PS, [1, 1, 1, 1])

    def test_garbled_decisions_fail(self):
        with self.assertRaises(MeasurementError):
            flip_point(np.array([-2, -1, 1, 2]) * PS, [1, 2, 0, 0])
        with self.assertRaises(MeasurementError):
            flip_point(np.array([-2, -1, 1]) * PS, [1, 0])


class Timing(unittest.TestCase):
    def test_settle_time(self):
        data = record([-3 * PS, 3 * PS, 3 * PS], [1, 0, 0], settle=400 * PS, slew=60 * PS)
        result = frames(data, VDD, CYCLE)
        settle = settle_times(data, VDD, result)

        # the first two frames move bb and the third holds it
        self.assertEqual(settle.size, 2)
        np.testing.assert_allclose(settle / PS, 400 - 0.1 * 60, atol=0.5)

    def test_settle_from_the_first_edge(self):
        data = record([-3 * PS, -20 * PS], [0, 1], settle=300 * PS)
        settle = settle_times(data, VDD, frames(data, VDD, CYCLE))
        np.testing.assert_allclose(settle / PS, [294, 294], atol=0.5)

    def test_outside_changes(self):
        quiet = record([-3 * PS, 3 * PS, -3 * PS], [1, 0, 1])
        self.assertEqual(outside_changes(quiet, VDD, frames(quiet, VDD, CYCLE), CYCLE), (0, 1))
        glitch = record([-3 * PS, 3 * PS, -3 * PS], [1, 0, 1], extra_bb=compared(1, 1))
        self.assertEqual(outside_changes(glitch, VDD, frames(glitch, VDD, CYCLE), CYCLE), (2, 1))

    def test_two_changes_in_one_window(self):
        data = record([-3 * PS, 3 * PS, -3 * PS], [1, 0, 1], extra_bb=compared(1) + 600 * PS)
        self.assertEqual(outside_changes(data, VDD, frames(data, VDD, CYCLE), CYCLE), (0, 3))

    def test_rise_time(self):
        data = record([-3 * PS, 3 * PS], [1, 0], rise=80 * PS)
        result = frames(data, VDD, CYCLE)
        self.assertAlmostEqual(rise_time(data, "inj", VDD, result) / PS, 80, delta=0.5)
        slow = record([-3 * PS, 3 * PS], [1, 0], rise=160 * PS)
        self.assertAlmostEqual(rise_time(slow, "own", VDD, frames(slow, VDD, CYCLE)) / PS, 160, delta=0.5)


class Capacitance(unittest.TestCase):
    def test_unequal_inputs(self):
        data = record([-3 * PS, 3 * PS], [1, 0], inj_charge=3.6 * FF, own_charge=7.2 * FF)
        result = frames(data, VDD, CYCLE)
        self.assertAlmostEqual(input_charge(data, result, "inj", CYCLE) / VDD / FF, 2.0, places=3)
        self.assertAlmostEqual(input_charge(data, result, "own", CYCLE) / VDD / FF, 4.0, places=3)


class Sweep(unittest.TestCase):
    OFFSETS = [-4, -4, -2, -1, 1, 2, 4, 4, 2, 1, -1, -2, -4, 0.1, -0.1]

    def test_summary(self):
        offsets = [value * PS for value in self.OFFSETS]
        decisions = [int(value < 1.5) for value in self.OFFSETS]
        decisions[-2:] = [0, 1]
        figures = summary(record(offsets, decisions, settle=400 * PS), VDD, CYCLE)
        self.assertAlmostEqual(figures["flip_rising"] / PS, 1.5, delta=0.01)
        self.assertAlmostEqual(figures["flip_falling"] / PS, 1.5, delta=0.01)
        self.assertAlmostEqual(figures["offset"] / PS, 1.5, delta=0.01)
        self.assertEqual(figures["tail_frames"], 2)
        self.assertEqual(figures["tail_wrong"], 0)
        self.assertEqual(figures["outside_changes"], 0)
        self.assertAlmostEqual(figures["settle"] / PS, 394, delta=1)
        self.assertAlmostEqual(figures["lead"], 1.5, delta=0.01)
        self.assertAlmostEqual(figures["lag"], 3.0, delta=0.01)

    def test_split(self):
        fake = [{"offset": value * PS} for value in self.OFFSETS]
        rising, falling, tail = sweeps(fake)
        self.assertEqual(len(rising), 6)
        self.assertEqual(len(falling), 6)
        self.assertEqual(len(tail), 2)

    def test_wrong_decisions(self):
        fake = [{"offset": 0.1 * PS, "decision": 0}, {"offset": -0.1 * PS, "decision": 0}]
        self.assertEqual(wrong_decisions(fake), 1)

    def test_no_turn_fails(self):
        with self.assertRaises(MeasurementError):
            sweeps([{"offset": value * PS} for value in (-4, -3, -2, -1, 0)])


if __name__ == "__main__":
    unittest.main()
