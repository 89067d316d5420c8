"""Start-in-lock prelude tests"""

import unittest

import numpy as np

from mdll import prelude
from mdll.prelude import PreludeError

NS = 1e-9
PS = 1e-12


def status(trims, locks, lols=()):
    """VCD-like signals: trim codes from (time, code) pairs, lock and lol from rise times."""
    signals = {}
    for index, name in enumerate(prelude.TRIM_BITS):
        bit = 4 - index
        signals[name] = (np.array([t for t, _ in trims]), np.array([(code >> bit) & 1 for _, code in trims]))
    for name, rises in (("lock_d", locks), ("lol_d", lols)):
        times = [0.0] + list(rises)
        signals[name] = (np.array(times), np.array([0] + [1] * len(rises)))
    return signals


def edge(cycle):
    """Time at which the logic's output follows the fast clock's edge of one cycle."""
    return prelude.FAST_START + cycle * prelude.FAST_PERIOD + prelude.LOGIC_DELAY


class WordChanges(unittest.TestCase):
    def test_known_changes(self):
        print("checking a trim word's changes", flush=True)
        signals = status([(0.0, 16), (10 * NS, 17), (20 * NS, 16)], [])
        self.assertEqual(prelude.word_changes(signals, prelude.TRIM_BITS), [(0.0, 16), (10 * NS, 17), (20 * NS, 16)])

    def test_missing_bit_fails(self):
        print("checking that a record without a trim bit fails", flush=True)
        signals = status([(0.0, 16)], [])
        del signals["trim2_d"]
        with self.assertRaises(PreludeError):
            prelude.word_changes(signals, prelude.TRIM_BITS)


class TrackerCut(unittest.TestCase):
    def test_cut_at_lock_after_step_onto_code(self):
        print("checking the prelude cut where lock follows the step onto the code", flush=True)
        signals = status([(0.0, 16), (edge(100), 18), (edge(164), 17), (edge(228), 18), (edge(292), 17)],
                         [edge(293)])
        cycles, moment, votes = prelude.tracker_cut(signals, 17)
        self.assertEqual((cycles, votes), (294, 1))
        self.assertAlmostEqual(moment, edge(293), delta=1 * PS)

    def test_cut_waits_for_the_code(self):
        print("checking that a lock on the other code waits for the next step", flush=True)
        signals = status([(0.0, 16), (edge(100), 18), (edge(164), 17), (edge(228), 18), (edge(292), 17)],
                         [edge(229)])
        cycles, moment, votes = prelude.tracker_cut(signals, 17)
        self.assertEqual((cycles, votes), (293, 0))
        self.assertAlmostEqual(moment, edge(292), delta=1 * PS)

    def test_no_lock_fails(self):
        print("checking that a prelude without lock fails", flush=True)
        with self.assertRaises(PreludeError):
            prelude.tracker_cut(status([(0.0, 16), (edge(100), 17)], []), 17)

    def test_never_on_code_fails(self):
        print("checking that a tracker that never reaches the code fails", flush=True)
        with self.assertRaises(PreludeError):
            prelude.tracker_cut(status([(0.0, 16), (edge(100), 18)], [edge(120)]), 17)
        with self.assertRaises(PreludeError):
            prelude.tracker_cut(status([(0.0, 17)], [edge(120)]), 17)

    def test_loss_of_lock_fails(self):
        print("checking that a loss of lock before the code fails", flush=True)
        signals = status([(0.0, 16), (edge(100), 18), (edge(164), 17)], [edge(120)], [edge(130)])
        with self.assertRaises(PreludeError):
            prelude.tracker_cut(signals, 17)

    def test_change_off_the_clock_fails(self):
        print("checking that a trim change between fast edges fails", flush=True)
        signals = status([(0.0, 16), (edge(100), 18), (edge(164) + 120 * PS, 17)], [edge(120)])
        with self.assertRaises(PreludeError):
            prelude.tracker_cut(signals, 17)


class PreludeText(unittest.TestCase):
    def test_cycles_set_the_fast_clock_and_switch(self):
        print("checking that the prelude's length follows its cycles", flush=True)
        fref = 85e6
        for cycles in (170, 300):
            lines = prelude.prelude_text(fref, 2 * NS, cycles).splitlines()[1:]
            times = np.array([float(line.split()[0]) for line in lines])
            ref = np.array([line.split()[2] == "1s" for line in lines])
            rises = times[1:][ref[1:] & ~ref[:-1]]
            self.assertEqual(rises.size, len(prelude.BURST) + cycles)
            switch = prelude.switch_time(fref, 2 * NS, cycles)
            self.assertGreater(switch, prelude.FAST_START + cycles * prelude.FAST_PERIOD)
            self.assertLess(switch, prelude.FAST_START + cycles * prelude.FAST_PERIOD + 1 / fref)
            self.assertAlmostEqual((switch - 2 * NS) * fref % 1, 0.75, places=6)


class OperatingPoint(unittest.TestCase):
    TEXT = "\n".join(["xdut.ibias = 8.500000e-01", "xdut.v_low = 5.000000e-01", "xdut.xring.vp = 1.196e+00",
                      "xdut.xring.vn = 8.55e-01", "vsupply#branch = -1e-04", "xdut.vctrl = 6.2e-01"])

    def test_known_lines(self):
        print("checking the initial conditions from an operating point", flush=True)
        text, values = prelude.operating_point(self.TEXT, 1.8)
        self.assertIn(".ic v(xdut.ibias)=0.85\n", text)
        self.assertIn(".ic v(xdut.xring.n2)=1.8\n", text)
        self.assertIn(".ic v(xdut.xring.n1)=0\n", text)
        self.assertNotIn("branch", text)
        self.assertAlmostEqual(values["xdut.vctrl"], 0.62)

    def test_missing_node_fails(self):
        print("checking that an operating point without v_low fails", flush=True)
        with self.assertRaises(PreludeError):
            prelude.operating_point(self.TEXT.replace("xdut.v_low", "xdut.v_high"), 1.8)

    def test_garbled_value_fails(self):
        print("checking that an unreadable value fails", flush=True)
        with self.assertRaises(PreludeError):
            prelude.operating_point(self.TEXT.replace("8.55e-01", "8.55e-0x"), 1.8)


class FirstOwnEdge(unittest.TestCase):
    def record(self, enable=30 * NS, windows=((20 * NS, 21 * NS), (36.5 * NS, 37 * NS), (48 * NS, 48.5 * NS))):
        time = np.arange(0, 50 * NS, 10 * PS)
        inj = np.where(time > enable, 1.8, 0.0)
        win = np.zeros_like(time)
        for opening, closing in windows:
            win[(time > opening) & (time < closing)] = 1.8
        # fb rises every 1.47 ns, one of them inside each window
        fb = np.where((time % (1.47 * NS)) < 0.735 * NS, 1.8, 0.0)
        return {"time": time, "v(inj_en)": inj, "v(xdut.xring.win)": win, "v(xdut.fb)": fb}

    def test_first_window_after_injection(self):
        print("checking the own edge in the first window after injection", flush=True)
        on, opening, own = prelude.first_own_edge(self.record(), 1.8)
        self.assertAlmostEqual(on, 30 * NS, delta=20 * PS)
        self.assertAlmostEqual(opening, 36.5 * NS, delta=20 * PS)
        self.assertAlmostEqual(own, 25 * 1.47 * NS, delta=20 * PS)

    def test_no_window_after_injection_fails(self):
        print("checking that a record with no window after injection fails", flush=True)
        with self.assertRaises(PreludeError):
            prelude.first_own_edge(self.record(enable=49 * NS), 1.8)

    def test_window_without_fb_rise_fails(self):
        print("checking that a window without an fb rise fails", flush=True)
        with self.assertRaises(PreludeError):
            prelude.first_own_edge(self.record(windows=((36.8 * NS, 37.2 * NS),)), 1.8)


class PresetCode(unittest.TestCase):
    DELAYS = {0: 80 * PS, 8: 40 * PS, 16: 0.0, 24: -40 * PS, 31: -75 * PS}

    def test_known_code(self):
        print("checking the code that cancels the path term", flush=True)
        self.assertEqual(prelude.preset_code(self.DELAYS, 0.0), 16)
        self.assertEqual(prelude.preset_code(self.DELAYS, 10 * PS), 18)
        self.assertEqual(prelude.preset_code(self.DELAYS, -10 * PS), 14)

    def test_kept_off_the_end_codes(self):
        print("checking that the preset stays off codes 0 and 31", flush=True)
        self.assertEqual(prelude.preset_code(self.DELAYS, 200 * PS), 30)
        self.assertEqual(prelude.preset_code(self.DELAYS, -200 * PS), 1)

    def test_rising_delay_fails(self):
        print("checking that a delay that rises with the code fails", flush=True)
        with self.assertRaises(PreludeError):
            prelude.preset_code({code: -value for code, value in self.DELAYS.items()}, 0.0)

    def test_garbled_delay_fails(self):
        print("checking that a missing delay fails", flush=True)
        with self.assertRaises(PreludeError):
            prelude.preset_code({**self.DELAYS, 8: float("nan")}, 0.0)
        with self.assertRaises(PreludeError):
            prelude.preset_code({16: 0.0}, 0.0)


if __name__ == "__main__":
    unittest.main()
