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


class Cache(unittest.TestCase):
    def setUp(self):
        self.scratch = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.scratch)
        self.cell = self.scratch / "divider.spice"
        self.cell.write_text(".subckt divider top out\nr1 top out 1k\nr2 out 0 3k\n.ends\n")
        self.deck = self.scratch / "divide.sp"
        self.deck.write_text("* divider run\n.include cells.spice\n.include params.spice\nvin top 0 {vin}\n"
                             "x1 top out divider\n.control\nop\necho \"out = $&v(out)\"\n.endc\n.end\n")
        patches = [mock.patch.object(spice, "CACHE", self.scratch / "cache"),
                   mock.patch.dict(os.environ, {"MDLL_CACHE": "1", "SPICE_USERINIT_DIR": ""})]
        for patch in patches:
            patch.start()
            self.addCleanup(patch.stop)

    def folder(self, name, comment="* the cells of one bench"):
        folder = self.scratch / name
        folder.mkdir()
        (folder / "cells.spice").write_text(f'{comment}\n.include "{self.cell}"\n')
        return folder

    def run_counted(self, folder, vin):
        calls = []
        real = spice._ngspice

        def counted(*args):
            calls.append(args)
            return real(*args)

        with mock.patch.object(spice, "_ngspice", counted):
            text = spice.run(self.deck, folder, {"vin": vin})
        return spice.printed(text, "out"), len(calls)

    def test_same_run_is_shared(self):
        print("checking that a second bench takes the same run from the cache", flush=True)
        first = self.run_counted(self.folder("a"), 2.0)
        second = self.run_counted(self.folder("b", "* the cells of another bench"), 2.0)
        self.assertEqual(first, (1.5, 1))
        self.assertEqual(second, (1.5, 0))
        self.assertTrue((self.scratch / "b" / "divide.log").is_file())

    def test_other_parameter_runs_again(self):
        print("checking that another parameter misses the cache", flush=True)
        self.assertEqual(self.run_counted(self.folder("a"), 2.0), (1.5, 1))
        self.assertEqual(self.run_counted(self.folder("b"), 4.0), (3.0, 1))

    def test_changed_netlist_runs_again(self):
        print("checking that an edited included netlist misses the cache", flush=True)
        self.assertEqual(self.run_counted(self.folder("a"), 2.0), (1.5, 1))
        self.cell.write_text(".subckt divider top out\nr1 top out 3k\nr2 out 0 1k\n.ends\n")
        self.assertEqual(self.run_counted(self.folder("b"), 2.0), (0.5, 1))

    def test_unused_subcircuit_is_left_out(self):
        print("checking that an edit to a subcircuit the run does not use keeps the cache", flush=True)
        body = self.cell.read_text()
        self.cell.write_text(body + ".subckt spare a b\nr1 a b 1k\n.ends\n")
        self.assertEqual(self.run_counted(self.folder("a"), 2.0), (1.5, 1))
        self.cell.write_text(body + ".subckt spare a b\nr1 a b 2k\n.ends\n")
        self.assertEqual(self.run_counted(self.folder("b"), 2.0), (1.5, 0))
        self.cell.write_text(body.replace("r2 out 0 3k", "r2 out 0 1k") + ".subckt spare a b\nr1 a b 2k\n.ends\n")
        self.assertEqual(self.run_counted(self.folder("c"), 2.0), (1.0, 1))

    def test_copy_elsewhere_shares_runs(self):
        print("checking that the same netlist in another place takes the cached run", flush=True)
        self.assertEqual(self.run_counted(self.folder("a"), 2.0), (1.5, 1))
        moved = self.scratch / "copy" / "divider.spice"
        moved.parent.mkdir()
        shutil.copyfile(self.cell, moved)
        folder = self.scratch / "b"
        folder.mkdir()
        (folder / "cells.spice").write_text(f'* the cells of a copy\n.include "{moved}"\n')
        self.assertEqual(self.run_counted(folder, 2.0), (1.5, 0))

    def test_failed_run_is_not_kept(self):
        print("checking that a failed run fails again instead of coming from the cache", flush=True)
        self.cell.write_text(".subckt divider top out\nr1 top out 1k\nx9 out 0 no_such_cell\n.ends\n")
        for name in ("a", "b"):
            with self.assertRaises(spice.SimulationError):
                self.run_counted(self.folder(name), 2.0)
        self.assertEqual([path.name for path in (self.scratch / "cache").iterdir() if path.is_dir()], [])


class Slots(unittest.TestCase):
    def test_one_slot_runs_one_at_a_time(self):
        print("checking that runs wait for a free slot", flush=True)
        import threading
        scratch = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, scratch)
        inside = []
        most = []
        lock = threading.Lock()

        def work():
            with spice._slot():
                with lock:
                    inside.append(1)
                    most.append(len(inside))
                threading.Event().wait(0.3)
                with lock:
                    inside.pop()

        with mock.patch.object(spice, "SLOTS", 1), mock.patch.object(spice, "ROOT", scratch):
            threads = [threading.Thread(target=work) for _ in range(3)]
            for thread in threads:
                thread.start()
            for thread in threads:
                thread.join()
        self.assertEqual(max(most), 1)
        self.assertEqual(len(most), 3)
