"""Run folder tests"""

import os
import shutil
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from mdll import spice

CASES = Path(__file__).resolve().parent / "cases"


class Prepare(unittest.TestCase):
    def setUp(self):
        scratch = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, scratch)
        self.folder = scratch / "run"
        told = {"SIGNOFF_HEADER": str(CASES / "spice_header.spice"),
                "SIGNOFF_NETLIST": str(CASES / "spice_cells.spice")}
        with mock.patch.dict(os.environ, told):
            spice.prepare(self.folder, {"name": "typical", "process": "tt", "vdd": 1.8, "temp": 25})

    def test_settings_match_signoff(self):
        print("checking the run folder's .spiceinit", flush=True)
        lines = (self.folder / ".spiceinit").read_text().splitlines()
        self.assertIn("set ngbehavior=hsa", lines)
        self.assertIn("set ng_nomodcheck", lines)
        self.assertIn("set num_threads=1", lines)

    def test_signoff_files_are_copied(self):
        print("checking the copied header and netlist", flush=True)
        self.assertEqual((self.folder / "header.spice").read_text(), (CASES / "spice_header.spice").read_text())
        self.assertEqual((self.folder / "cells.spice").read_text(), (CASES / "spice_cells.spice").read_text())

    def test_missing_header_fails(self):
        print("checking that a missing header fails", flush=True)
        with mock.patch.dict(os.environ, {"SIGNOFF_HEADER": str(CASES / "no_such_header.spice")}):
            with self.assertRaises(FileNotFoundError):
                spice.prepare(self.folder, {"name": "typical", "process": "tt", "vdd": 1.8, "temp": 25})



class Crossing(unittest.TestCase):
    def corner(self, name):
        told = {"MDLL_CORNER": name, "SIGNOFF_CORNER": "", "SIGNOFF_VDD": "", "SIGNOFF_TEMP": ""}
        with mock.patch.dict(os.environ, told):
            return spice.corner_from_environment()

    def test_crossing_takes_like_corner(self):
        print("checking that a crossing runs under its like corner", flush=True)
        corner = self.corner("fast_hot_low")
        self.assertEqual(corner["name"], "fast")
        self.assertEqual(corner["crossing"], "fast_hot_low")
        self.assertEqual((corner["process"], corner["vdd"], corner["temp"]), ("ff", 1.71, 125))
        self.assertIn("* fast_hot_low", spice.header_text(corner))
        self.assertIn(".temp 125", spice.header_text(corner))

    def test_passives_cross_the_transistors(self):
        print("checking that the passive crossings pair opposite corners", flush=True)
        slow, fast = self.corner("slow_passives_low"), self.corner("fast_passives_high")
        self.assertEqual((slow["process"], slow["res"], slow["cap"]), ("ss", "low", "low"))
        self.assertEqual((fast["process"], fast["res"], fast["cap"]), ("ff", "high", "high"))

    def test_limits_corner_is_unchanged(self):
        print("checking that a corner of the limits has no crossing", flush=True)
        corner = self.corner("slow")
        self.assertNotIn("crossing", corner)
        self.assertEqual(corner["temp"], 125)

    def test_unknown_corner_fails(self):
        print("checking that an unknown corner fails", flush=True)
        with self.assertRaises(spice.SimulationError):
            self.corner("nowhere")


class Seed(unittest.TestCase):
    def test_seed_switches_mismatch_on(self):
        print("checking that a seed turns the kit's mismatch on", flush=True)
        told = {"MDLL_CORNER": "typical", "MDLL_SEED": "3", "SIGNOFF_CORNER": ""}
        with mock.patch.dict(os.environ, told):
            corner = spice.corner_from_environment()
        text = spice.header_text(corner)
        self.assertIn(".param MC_MM_SWITCH=1", text)
        self.assertIn(".option seed=3", text)

    def test_no_seed_is_nominal(self):
        print("checking that no seed leaves the devices nominal", flush=True)
        with mock.patch.dict(os.environ, {"MDLL_CORNER": "typical", "MDLL_SEED": "", "SIGNOFF_CORNER": ""}):
            corner = spice.corner_from_environment()
        self.assertIn(".param MC_MM_SWITCH=0", spice.header_text(corner))


class Run(unittest.TestCase):
    def setUp(self):
        self.scratch = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.scratch)
        self.folder = self.scratch / "run"
        self.folder.mkdir()
        (self.folder / "cells.spice").write_text(".subckt divider top out\nr1 top out 1k\nr2 out 0 3k\n.ends\n")
        self.deck = self.scratch / "divide.sp"
        self.deck.write_text("* divider run\n.include cells.spice\n.include params.spice\nvin top 0 {vin}\n"
                             "x1 top out divider\n.control\nop\necho \"out = $&v(out)\"\n.endc\n.end\n")

    def test_run_in_its_own_folder(self):
        print("checking that a run writes its deck, parameters and log in its own folder", flush=True)
        text = spice.run(self.deck, self.folder, {"vin": 2.0})
        self.assertAlmostEqual(spice.printed(text, "out"), 1.5, places=6)
        for name in ("divide.sp", "params.spice", "divide.log"):
            self.assertTrue((self.folder / name).is_file(), name)

    def test_every_run_simulates(self):
        print("checking that a second run of the same deck simulates again", flush=True)
        spice.run(self.deck, self.folder, {"vin": 2.0})
        (self.folder / "cells.spice").write_text(".subckt divider top out\nr1 top out 3k\nr2 out 0 1k\n.ends\n")
        self.assertAlmostEqual(spice.printed(spice.run(self.deck, self.folder, {"vin": 2.0}), "out"), 0.5, places=6)

    def test_run_is_timed(self):
        print("checking that a run's own CPU and wall time are recorded", flush=True)
        before = len(spice.LEDGER)
        spice.run(self.deck, self.folder, {"vin": 2.0})
        self.assertEqual(len(spice.LEDGER), before + 1)
        entry = spice.LEDGER[-1]
        self.assertEqual((entry["folder"], entry["deck"]), (self.folder, "divide.sp"))
        self.assertGreater(entry["cpu"], 0)
        self.assertLess(entry["cpu"], 30)

    def test_run_over_its_time_fails(self):
        print("checking that a run over its time is stopped and fails", flush=True)
        endless = self.scratch / "endless.sp"
        endless.write_text("* endless loop\n.control\nlet i = 0\nwhile i >= 0\nlet i = i + 1\nend\n.endc\n.end\n")
        with self.assertRaises(spice.SimulationError):
            spice.run(endless, self.folder, timeout=1)

    def test_failed_run_raises(self):
        print("checking that a run with a missing subcircuit fails", flush=True)
        (self.folder / "cells.spice").write_text(".subckt divider top out\nx9 top out no_such_cell\n.ends\n")
        with self.assertRaises(spice.SimulationError):
            spice.run(self.deck, self.folder, {"vin": 2.0})

    def test_missing_figure_fails(self):
        print("checking that a figure the deck did not print fails", flush=True)
        text = spice.run(self.deck, self.folder, {"vin": 2.0})
        with self.assertRaises(spice.SimulationError):
            spice.printed(text, "gain")


if __name__ == "__main__":
    unittest.main()
