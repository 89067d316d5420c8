"""Tests of the reference's arrival through the ring"""

import unittest

import numpy as np

from mdll import injection
from mdll.measure import MeasurementError

VDD = 1.8
PERIOD = 1.47e-9
PS = 1e-12
RAMP = 20e-12


def waveform(time, toggles, initial=0):
    """Levels of a signal that switches at the given (time, level) points with linear 20 ps ramps."""
    points = [(0.0, VDD * initial)]
    for moment, level in sorted(toggles):
        points += [(moment - RAMP / 2, points[-1][1]), (moment + RAMP / 2, VDD * level)]
    times, values = zip(*points)
    return np.interp(time, times, values)


def ring_record(windows, cycles=40, start=1e-9):
    """An edge run's record: fb every PERIOD, with the windows given by cycle index.

    Each window maps edge names to times after its fb rise, and may carry the extra length of
    its cycle (carry), a reference time (reference) and the flags early, late_first and bb.
    """
    time = np.arange(0, start + (cycles + 1) * PERIOD, 0.5 * PS)
    rises = []
    moment = start
    for cycle in range(cycles):
        rises.append(moment)
        moment += PERIOD + windows.get(cycle, {}).get("carry", 0.0)
    toggles = {name: [] for name in ("fb", "n1", "own1", "ref_in", "rs", "ref_g", "fb_g", "inj", "own", "samp",
                                     "win", "early", "late_first", "bb")}
    for cycle, rise in enumerate(rises):
        window = windows.get(cycle)
        toggles["fb"] += [(rise, 1), (rise + PERIOD / 2, 0)]
        n1 = window["n1"] if window else 140 * PS
        own1 = window["own1"] if window else 140 * PS
        toggles["n1"] += [(rise + n1, 0), (rise + PERIOD / 2 + 140 * PS, 1)]
        toggles["own1"] += [(rise + own1, 0), (rise + PERIOD / 2 + 140 * PS, 1)]
        inj = window["inj"] if window else 250 * PS
        own = window["own"] if window else 250 * PS
        toggles["inj"] += [(rise + inj, 1), (rise + inj + PERIOD / 2, 0)]
        toggles["own"] += [(rise + own, 1), (rise + own + PERIOD / 2, 0)]
        if not window:
            continue
        toggles["win"] += [(rise - 300 * PS, 1), (rise + 550 * PS, 0)]
        toggles["samp"] += [(rise + window["samp"], 1), (rise + window["samp_fall"], 0)]
        for name in ("ref_g", "fb_g"):
            toggles[name] += [(rise + window[name], 1), (rise + window[f"{name}_fall"], 0)]
        if window.get("reference") is not None:
            toggles["ref_in"] += [(rise + window["reference"], 1), (rise + window["reference"] + 4 * PERIOD, 0)]
            toggles["rs"] += [(rise + window["reference"] + 280 * PS, 1), (rise + window["reference"] + 2 * PERIOD, 0)]
        for name in ("early", "late_first", "bb"):
            toggles[name].append((rise + 200 * PS, window[name]))
    data = {"time": time}
    columns = {"fb": "v(fb)", "n1": "v(xring.n1)", "own1": "v(xring.own1)", "ref_in": "v(ref_in)",
               "rs": "v(xring.rs)", "win": "v(xring.win)"}
    for name, points in toggles.items():
        initial = 1 if name in ("n1", "own1") else 0
        data[columns.get(name, f"v({name})")] = waveform(time, points, initial)
    return data


def window(reference, n1, ref_g, fb_g, inj, own, carry, early=0, late_first=0, bb=0):
    return {"reference": reference, "n1": n1, "own1": 140 * PS, "ref_g": ref_g, "ref_g_fall": 560 * PS,
            "fb_g": fb_g, "fb_g_fall": 570 * PS, "inj": inj, "own": own, "samp": -250 * PS,
            "samp_fall": 500 * PS, "carry": carry, "early": early, "late_first": late_first, "bb": bb}


class WindowRows(unittest.TestCase):
    def setUp(self):
        self.windows = {5: window(-300 * PS, 120 * PS, 350 * PS, 390 * PS, 330 * PS, 375 * PS, -60 * PS, bb=1),
                        13: window(-230 * PS, 170 * PS, 400 * PS, 388 * PS, 384 * PS, 374 * PS, -25 * PS),
                        21: window(None, 215 * PS, 470 * PS, 392 * PS, 460 * PS, 378 * PS, 76 * PS, late_first=1)}
        self.data = ring_record(self.windows)

    def test_known_edges(self):
        print("checking window edges and the carried shift against a drawn record", flush=True)
        rows, period = injection.window_rows(self.data, VDD)
        self.assertEqual(len(rows), 3)
        self.assertAlmostEqual(period / PERIOD, 1.0, places=3)
        for row, cycle in zip(rows, (5, 13, 21)):
            given = self.windows[cycle]
            for name in ("n1", "own1", "ref_g", "fb_g", "inj", "own", "samp", "samp_fall", "ref_g_fall", "fb_g_fall"):
                self.assertAlmostEqual(row[name] / PS, given[name] / PS, delta=0.5, msg=name)
            self.assertAlmostEqual(row["carry"] / PS, given["carry"] / PS, delta=0.5)
            self.assertEqual((row["early"], row["late_first"], row["bb"]),
                             (given["early"], given["late_first"], given["bb"]))
        self.assertAlmostEqual(rows[0]["reference"] / PS, -300, delta=0.5)
        self.assertTrue(np.isnan(rows[2]["reference"]))

    def test_missing_column_fails(self):
        print("checking that a record without the sampler's vote fails", flush=True)
        del self.data["v(bb)"]
        with self.assertRaisesRegex(MeasurementError, "bb"):
            injection.window_rows(self.data, VDD)

    def test_short_record_fails(self):
        print("checking that a record of a few cycles fails", flush=True)
        short = {name: values[:int(6 * PERIOD / (0.5 * PS))] for name, values in self.data.items()}
        with self.assertRaises(MeasurementError):
            injection.window_rows(short, VDD)


class ReferencePath(unittest.TestCase):
    def record(self, reference, rs):
        time = np.arange(0, 3e-9, 0.5 * PS)
        return {"time": time, "v(ref_in)": waveform(time, [(reference, 1)]),
                "v(xring.rs)": waveform(time, [(0.2e-9, 1), (0.4e-9, 0), (rs, 1)])}

    def test_known_path(self):
        print("checking the path from ref_in to rs of a probe", flush=True)
        self.assertAlmostEqual(injection.reference_path(self.record(1e-9, 1.283e-9), VDD, 1e-9) / PS, 283, delta=0.5)

    def test_no_rs_fails(self):
        print("checking that a probe whose reference never reaches rs fails", flush=True)
        with self.assertRaises(MeasurementError):
            injection.reference_path(self.record(1e-9, 0.9e-9), VDD, 1e-9)

    def test_missing_reference_fails(self):
        print("checking that a probe without its reference edge fails", flush=True)
        with self.assertRaises(MeasurementError):
            injection.reference_path(self.record(1e-9, 1.283e-9), VDD, 2e-9)


class EdgeTime(unittest.TestCase):
    def test_known_ramp(self):
        print("checking the 10 to 90 % time of a known ramp", flush=True)
        time = np.arange(0, 4e-9, 1 * PS)
        value = np.clip((np.mod(time, 2e-9) - 0.5e-9) / (50 * PS), 0, 1) * VDD
        value[np.mod(time, 2e-9) > 1.5e-9] = 0
        self.assertAlmostEqual(injection.edge_time(time, value, VDD, True) / PS, 40, delta=1)

    def test_no_edge_fails(self):
        print("checking that a flat record has no edge time", flush=True)
        time = np.arange(0, 1e-9, 1 * PS)
        with self.assertRaises(MeasurementError):
            injection.edge_time(time, 0 * time, VDD, True)


def row(reference, ring, early=0, late_first=0, bb=0):
    """A window row as window_rows gives it, with the detector's and sampler's edges from the shift."""
    return {"fb": 0.0, "reference": reference, "carry": ring, "n1": 140 * PS + ring, "own1": 140 * PS,
            "ref_g": 370 * PS + ring, "fb_g": 390 * PS, "inj": 355 * PS + ring, "own": 375 * PS,
            "samp": -250 * PS, "samp_fall": 500 * PS + ring, "ref_g_fall": 560 * PS, "fb_g_fall": 570 * PS,
            "early": early, "late_first": late_first, "bb": bb}


class Table(unittest.TestCase):
    def setUp(self):
        self.rows = [row(-420 * PS, -150 * PS, early=1, bb=1), row(-300 * PS, -80 * PS, bb=1),
                     row(-260 * PS, -45 * PS, bb=1), row(-240 * PS, -30 * PS), row(-200 * PS, 0.0),
                     row(150 * PS, 76 * PS, late_first=1)]
        self.free = [row(float("nan"), 78 * PS, late_first=1)]

    def test_bounds_and_rows(self):
        print("checking the early and late bounds and the injected rows", flush=True)
        table = injection.injection_table(self.rows, self.free)
        self.assertAlmostEqual(table["early"]["reference"] / PS, -360, places=6)
        self.assertAlmostEqual(table["late"]["reference"] / PS, -25, places=6)
        self.assertEqual([round(entry["reference"] / PS) for entry in table["rows"]], [-300, -260, -240, -200])
        self.assertAlmostEqual(table["rows"][0]["ring"] / PS, -80, places=6)
        self.assertAlmostEqual(table["rows"][0]["ref_g"] / PS, 290, places=6)
        self.assertAlmostEqual(table["late"]["ring"] / PS, 76, places=6)
        self.assertAlmostEqual(table["window_fb_g"] / PS, 390, places=6)
        # ref_g falls at 560 ps and samp at 500 ps plus the shift, so the median is 90 ps
        self.assertAlmostEqual(table["fall_ref_g"] / PS, 90, places=6)

    def test_rows_in_either_order(self):
        print("checking that the rows come out sorted whatever the run's order", flush=True)
        forward = injection.injection_table(self.rows, self.free)
        backward = injection.injection_table(self.rows[::-1], self.free)
        self.assertEqual(forward["rows"], backward["rows"])

    def test_near_rows_merge(self):
        print("checking that rows under a picosecond apart are averaged", flush=True)
        rows = self.rows + [row(-199.5 * PS, 10 * PS)]
        table = injection.injection_table(rows, self.free)
        self.assertEqual(len(table["rows"]), 4)
        self.assertAlmostEqual(table["rows"][-1]["ring"] / PS, 5, places=6)

    def test_missing_kind_fails(self):
        print("checking that a run without an early or a late window fails", flush=True)
        with self.assertRaisesRegex(MeasurementError, "early"):
            injection.injection_table(self.rows[1:], self.free)
        with self.assertRaisesRegex(MeasurementError, "late"):
            injection.injection_table(self.rows[:-1], self.free)

    def test_overlap_fails(self):
        print("checking that an early window after an injected one fails", flush=True)
        rows = self.rows + [row(-250 * PS, -40 * PS, early=1)]
        with self.assertRaisesRegex(MeasurementError, "overlap"):
            injection.injection_table(rows, self.free)

    def test_lost_edge_fails(self):
        print("checking that a placed window without its fb_g fails", flush=True)
        rows = [dict(entry) for entry in self.rows]
        rows[2]["fb_g"] = float("nan")
        with self.assertRaisesRegex(MeasurementError, "lacks"):
            injection.injection_table(rows, self.free)

    def test_replica_edges_held(self):
        print("checking that ref_g and inj keep their distance from a replica edge taken as one time", flush=True)
        rows = [dict(entry) for entry in self.rows]
        rows[1]["fb_g"] += 4 * PS
        rows[1]["own"] -= 2 * PS
        table = injection.injection_table(rows, self.free)
        first = table["rows"][0]
        self.assertAlmostEqual(table["window_fb_g"] / PS, 390, places=6)
        self.assertAlmostEqual(table["window_own"] / PS, 375, places=6)
        self.assertAlmostEqual((first["ref_g"] - table["window_fb_g"]) / PS, 290 - 394, places=6)
        self.assertAlmostEqual((first["inj"] - table["window_own"]) / PS, 275 - 373, places=6)

    def test_sampler_zero(self):
        print("checking the sampler's zero between its last high and first low vote", flush=True)
        table = injection.injection_table(self.rows, self.free)
        zero, resolution, offset = injection.sampler_zero(self.rows, table)
        self.assertAlmostEqual(zero / PS, -250, places=6)
        self.assertAlmostEqual(resolution / PS, 20, places=6)
        # inj less own is ring - 20 ps, and the ring's shift is -37.5 ps at -250 ps
        self.assertAlmostEqual(offset / PS, -57.5, places=6)

    def test_sampler_without_turn_fails(self):
        print("checking that a sampler that never turns gives no zero", flush=True)
        rows = [dict(entry, bb=1) for entry in self.rows]
        table = injection.injection_table(rows, self.free)
        with self.assertRaises(MeasurementError):
            injection.sampler_zero(rows, table)


if __name__ == "__main__":
    unittest.main()
