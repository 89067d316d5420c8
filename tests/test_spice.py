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


if __name__ == "__main__":
    unittest.main()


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
