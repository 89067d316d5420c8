"""Start-in-lock prelude tests"""

import tempfile
import unittest
from pathlib import Path

import numpy as np

from mdll import measure, prelude, registers, spice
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


class Held(unittest.TestCase):
    def test_held_levels(self):
        print("checking the held levels of band 5, code 18, injection on and pump held", flush=True)
        levels = prelude.held_levels(5, 18, inj_en=True, pump_on=False)
        self.assertEqual([levels[f"band{bit}"] for bit in (2, 1, 0)], [1, 0, 1])
        self.assertEqual([levels[f"trim{bit}"] for bit in (4, 3, 2, 1, 0)], [1, 0, 0, 1, 0])
        self.assertEqual((levels["inj_en"], levels["pump_on"], levels["clamp"], levels["bias_en"]), (1, 0, 0, 1))

    def test_held_outputs(self):
        print("checking that each output cell takes its held level until sel", flush=True)
        text, _ = prelude.logic_text(16, held=prelude.held_levels(4, 16, 1, 0))
        self.assertIn("ahold_inj_en [inj_en_d sel] inj_en_sel gate", text)
        self.assertIn("ahigh_inj_en [inj_en_sel ~sel] inj_en_h pick", text)
        self.assertNotIn("ahigh_pump_on", text)
        self.assertIn("inj_en_h", text.split("abridge_out")[1])
        plain, _ = prelude.logic_text(16)
        self.assertNotIn("ahold_", plain)

    def test_trim_held(self):
        print("checking that the trim bits alone take code 21's levels until sel", flush=True)
        text, _ = prelude.logic_text(21, trim=21)
        bridge = text.split("abridge_out")[1].split("]")[0].split()
        for bit, level in zip((4, 3, 2, 1, 0), (1, 0, 1, 0, 1)):
            self.assertIn(f"ahold_trim{bit} [trim{bit}_d sel] trim{bit}_sel gate", text)
            self.assertIn(f"trim{bit}_h" if level else f"trim{bit}_sel", bridge)
            self.assertEqual(f"ahigh_trim{bit}" in text, bool(level))
        self.assertIn("inj_en_d", bridge)
        self.assertNotIn("ahold_inj_en", text)
        for bad in ({"trim": 32}, {"trim": 16, "held": prelude.held_levels(4, 16, 1, 0)}):
            with self.assertRaises(PreludeError):
                prelude.logic_text(16, **bad)

    def test_bad_levels_fail(self):
        print("checking that a missing, unknown or non-binary held level fails", flush=True)
        levels = prelude.held_levels(4, 16, 1, 1)
        for broken in ({k: v for k, v in levels.items() if k != "clamp"}, dict(levels, lock=1),
                       dict(levels, pump_on=2)):
            with self.assertRaises(PreludeError):
                prelude.logic_text(16, held=broken)

    def test_loss_in_the_fast_clock(self):
        print("checking that a loss leaves out the reference's rises and keeps div8", flush=True)
        text = prelude.prelude_text(85e6, 2 * NS, 10, 200 * PS, start=1 * NS, loss=(4, 3))
        rows = [line.split() for line in text.splitlines()[1:]]
        rises = [float(row[0]) for before, row in zip(rows, rows[1:]) if before[2] == "0s" and row[2] == "1s"
                 and float(row[0]) > 0.9 * NS]
        self.assertEqual(len(rises), 7)
        self.assertAlmostEqual(rises[4], 1 * NS + 7 * 200 * PS, delta=1e-15)
        div8 = [row for before, row in zip(rows, rows[1:]) if before[4] == "0s" and row[4] == "1s"]
        self.assertEqual(len(div8), 10)


class QuickPrelude(unittest.TestCase):
    STEP_BITS = ["step2_d", "step1_d", "step0_d"]

    def setUp(self):
        if not (spice.ROOT / "build" / "cosim" / "mdll_logic.so").exists():
            self.fail("build/cosim/mdll_logic.so is missing; run make cosim")
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.folder = Path(scratch.name)

    def at_end(self, code, cycles, loss):
        signals = prelude.logic_alone(self.folder / f"{code}_{cycles}", 85e6, 4, code, cycles,
                                      fast=prelude.QUICK_PERIOD, start=prelude.QUICK_START, loss=loss)
        end = prelude.QUICK_START + (cycles + 2) * prelude.QUICK_PERIOD
        return signals, end

    def test_lock_at_its_cycle(self):
        print("checking the quick prelude on the logic: locked at its cycle and at the end, codes 1, 16, 29",
              flush=True)
        for code in (1, 16, 29):
            signals, end = self.at_end(code, prelude.QUICK_LOCK_CYCLES, None)
            locks = measure.rises(signals["lock_d"])
            cycle = (locks[0] - prelude.LOGIC_DELAY - prelude.QUICK_START) / prelude.QUICK_PERIOD
            self.assertAlmostEqual(cycle, prelude.QUICK_LOCKED, delta=0.1)
            self.assertEqual(measure.word_from_vcd(signals, self.STEP_BITS, end), 5)
            self.assertEqual(measure.level_at(signals["lock_d"], end), 1)
            self.assertIn(measure.word_from_vcd(signals, prelude.TRIM_BITS, end), (code, code + 1))

    def test_capture_at_the_end(self):
        print("checking the quick prelude on the logic: the capture after a holdover, pump held, codes kept",
              flush=True)
        for code in (1, 16, 30):
            signals, end = self.at_end(code, prelude.QUICK_RETURN_CYCLES, prelude.LOSS)
            self.assertEqual(measure.word_from_vcd(signals, self.STEP_BITS, end), 3)
            self.assertEqual((measure.level_at(signals["inj_en_d"], end), measure.level_at(signals["pump_on_d"], end)),
                             (1, 0))
            self.assertIn(measure.word_from_vcd(signals, prelude.TRIM_BITS, end), (code, code + 1))
            # one cycle less leaves the logic in holdover
            signals, end = self.at_end(code, prelude.QUICK_RETURN_CYCLES - 1, prelude.LOSS)
            self.assertEqual(measure.word_from_vcd(signals, self.STEP_BITS, end), 6)


class ReferenceAtSwitch(unittest.TestCase):
    DECK = spice.ROOT / "benches" / "decks" / "prelude_reference.sp"

    def setUp(self):
        self.library = spice.ROOT / "build" / "cosim" / "mdll_logic.so"
        if not self.library.exists():
            self.fail(f"{self.library} is missing; run make cosim")
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.folder = Path(scratch.name)

    def run_with_reference(self, name, reference):
        fref = 85e6
        folder = spice.prepare(self.folder / name, spice.corners()["typical"])
        first = 2 * NS
        cycles = prelude.QUICK_LOCK_CYCLES
        (folder / "prelude.txt").write_text(prelude.prelude_text(fref, first, cycles, prelude.QUICK_PERIOD,
                                                                 prelude.QUICK_START))
        registers.write_source(folder / "registers.txt", registers.preset_writes(4, 16), prelude.REGISTER_PERIOD,
                               prelude.REGISTER_START)
        text, _ = prelude.logic_text(16, held=prelude.held_levels(4, 16, 1, 1))
        (folder / "logic.spice").write_text(text)
        (folder / "record.spice").write_text("eprvcd sel ref_clk_in > prelude.vcd\n")
        switch = prelude.switch_time(fref, first, cycles, prelude.QUICK_PERIOD, prelude.QUICK_START)
        spice.run(self.DECK, folder, {"tstop": f"{switch + 30 * NS:.6e}", "cosim_lib": f'"{self.library}"',
                                      "ref_start": f"{reference:.6e}", "ref_period": f"{1 / fref:.6e}"})
        return measure.read_vcd(folder / "prelude.vcd"), switch

    def test_no_edge_at_switch(self):
        print("checking that a macro reference high at sel reaches ref_clk at its next rise", flush=True)
        period = 1 / 85e6
        switch = prelude.switch_time(85e6, 2 * NS, prelude.QUICK_LOCK_CYCLES, prelude.QUICK_PERIOD,
                                     prelude.QUICK_START)
        reference = switch - period / 4
        signals, _ = self.run_with_reference("high", reference)
        edges = measure.rises(signals["ref_clk_in"])
        after = edges[edges > switch - 1 * PS]
        self.assertAlmostEqual(after[0], reference + period, delta=60 * PS)


if __name__ == "__main__":
    unittest.main()
