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
