"""Logic prelude tests"""

import tempfile
import unittest
from pathlib import Path

from mdll import measure, prelude, registers, spice

LIBRARY = spice.ROOT / "build" / "cosim" / "mdll_logic.so"
DECK = spice.ROOT / "benches" / "decks" / "prelude.sp"
FREF = 85e6
STEP_BITS = ["step2_d", "step1_d", "step0_d"]


def run_prelude(folder, band, code, cycles, loss, reference=None):
    """The holdover bench's prelude on the logic alone; its signals and switch time."""
    corner = spice.corners()["typical"]
    spice.prepare(folder, corner)
    first = 2e-9
    (folder / "prelude.txt").write_text(prelude.prelude_text(FREF, first, cycles, prelude.QUICK_START,
                                                             prelude.QUICK_PERIOD, loss))
    registers.write_source(folder / "registers.txt", registers.preset_writes(band, code),
                           prelude.QUICK_REGISTER_PERIOD, prelude.QUICK_REGISTER_START)
    logic, outputs = prelude.logic_text(code, prelude.held_levels(band, code, 0, 0))
    (folder / "logic.spice").write_text(logic)
    (folder / "record.spice").write_text("eprvcd " + " ".join(outputs + ["sel", "ref_clk_in"]) + " > prelude.vcd\n")
    switch = prelude.switch_time(FREF, first, cycles, prelude.QUICK_START, prelude.QUICK_PERIOD)
    params = {"tstop": f"{switch + 30e-9:.6e}", "cosim_lib": f'"{LIBRARY}"'}
    if reference is not None:
        params.update(ref_start=f"{reference:.6e}", ref_period=f"{1 / FREF:.6e}")
    spice.run(DECK, folder, params)
    return measure.read_vcd(folder / "prelude.vcd"), switch


class Levels(unittest.TestCase):
    def test_held_levels(self):
        print("held levels: band 5, code 18, injection on and pump held")
        levels = prelude.held_levels(5, 18, inj_en=True, pump_on=False)
        self.assertEqual([levels[f"band{bit}"] for bit in (2, 1, 0)], [1, 0, 1])
        self.assertEqual([levels[f"trim{bit}"] for bit in (4, 3, 2, 1, 0)], [1, 0, 0, 1, 0])
        self.assertEqual((levels["inj_en"], levels["pump_on"], levels["clamp"], levels["bias_en"]), (1, 0, 0, 1))

    def test_held_outputs(self):
        print("logic text: each output cell takes its held level until sel")
        text, _ = prelude.logic_text(16, prelude.held_levels(4, 16, 1, 0))
        self.assertIn("ahold_inj_en [inj_en_d sel] inj_en_sel gate", text)
        self.assertIn("ahigh_inj_en [inj_en_sel ~sel] inj_en_h pick", text)
        self.assertNotIn("ahigh_pump_on", text)
        self.assertIn("inj_en_h", text.split("abridge_out")[1])
        plain, _ = prelude.logic_text(16)
        self.assertNotIn("ahold_", plain)

    def test_bad_levels_fail(self):
        print("logic text: a missing, unknown or non-binary held level fails")
        levels = prelude.held_levels(4, 16, 1, 1)
        for broken in ({k: v for k, v in levels.items() if k != "clamp"}, dict(levels, lock=1),
                       dict(levels, pump_on=2)):
            with self.assertRaises(prelude.PreludeError):
                prelude.logic_text(16, broken)

    def test_loss_in_the_fast_clock(self):
        print("prelude text: a loss leaves out the reference's rises and keeps div8")
        text = prelude.prelude_text(FREF, 2e-9, 10, 1e-9, 100e-12, loss=(4, 3))
        rows = [line.split() for line in text.splitlines()[1:]]
        rises = [float(row[0]) for before, row in zip(rows, rows[1:]) if before[2] == "0s" and row[2] == "1s"
                 and float(row[0]) > 0.9e-9]
        self.assertEqual(len(rises), 7)
        self.assertAlmostEqual(rises[4], 1e-9 + 7 * 100e-12, delta=1e-15)
        div8 = [row for before, row in zip(rows, rows[1:]) if before[4] == "0s" and row[4] == "1s"]
        self.assertEqual(len(div8), 10)


class OnTheLogic(unittest.TestCase):
    def setUp(self):
        if not LIBRARY.exists():
            self.fail(f"{LIBRARY} is missing; run make cosim")
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.folder = Path(scratch.name)

    def test_lock_at_switch(self):
        print("prelude on the logic: locked and tracking when the macro takes over, codes 1, 16 and 29")
        for code in (1, 16, 29):
            signals, switch = run_prelude(self.folder / f"lock{code}", 4, code, prelude.QUICK_LOCK_CYCLES, None)
            self.assertEqual(measure.word_from_vcd(signals, STEP_BITS, switch), 5)
            self.assertEqual(measure.level_at(signals["lock_d"], switch), 1)
            self.assertIn(measure.word_from_vcd(signals, prelude.TRIM_BITS, switch), (code, code + 1))

    def test_capture_at_switch(self):
        print("prelude on the logic: the capture after a holdover, pump held and codes kept, codes 1, 16 and 30")
        for code in (1, 16, 30):
            signals, switch = run_prelude(self.folder / f"return{code}", 4, code, prelude.QUICK_RETURN_CYCLES,
                                          prelude.LOSS)
            self.assertEqual(measure.word_from_vcd(signals, STEP_BITS, switch), 3)
            self.assertEqual((measure.level_at(signals["inj_en_d"], switch),
                              measure.level_at(signals["pump_on_d"], switch)), (1, 0))
            self.assertIn(measure.word_from_vcd(signals, prelude.TRIM_BITS, switch), (code, code + 1))
            self.assertEqual(measure.word_from_vcd(signals, ["band2_d", "band1_d", "band0_d"], switch), 4)

    def test_no_edge_at_switch(self):
        print("prelude on the logic: a macro reference that is high at sel reaches ref_clk at its next rise")
        period = 1 / FREF
        _, switch = run_prelude(self.folder / "probe", 4, 16, prelude.QUICK_LOCK_CYCLES, None, reference=1.0)
        reference = switch - period / 4
        signals, _ = run_prelude(self.folder / "high", 4, 16, prelude.QUICK_LOCK_CYCLES, None, reference=reference)
        edges = measure.rises(signals["ref_clk_in"])
        after = edges[edges > switch - 1e-12]
        self.assertAlmostEqual(after[0], reference + period, delta=60e-12)


if __name__ == "__main__":
    unittest.main()
