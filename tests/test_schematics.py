"""Generated schematic tests"""

import difflib
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPTS = ROOT / "scripts" / "schematics"
CELLS = ROOT / "cells"
NOTE = "Drawn by scripts/schematics/"


def generators():
    return sorted(path for path in SCRIPTS.glob("*.py") if not path.stem.endswith("_sheet"))


def notes(text):
    return [line for line in text.splitlines() if line.startswith("T {" + NOTE)]


class GeneratedSchematics(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.runs = {}
        cls.drawn = {}

        # draw every cell into its own generator's folder
        for script in generators():
            output = Path(cls.folder.name) / script.stem
            print(f"drawing {script.name}", flush=True)
            cls.runs[script.name] = subprocess.run([sys.executable, str(script), str(output)], cwd=cls.folder.name,
                                                   capture_output=True, text=True)
            for path in sorted([*output.glob("*.sch"), *output.glob("*.sym")]):
                cls.drawn.setdefault(path.name, []).append((script.name, path))

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_generators_found(self):
        self.assertTrue(self.runs, f"no generator in {SCRIPTS}")

    def test_generators_run(self):
        for name, run in self.runs.items():
            with self.subTest(generator=name):
                self.assertEqual(run.returncode, 0, f"{name} failed:\n{run.stderr}")
                self.assertTrue(any(script == name for drawn in self.drawn.values() for script, _ in drawn),
                                f"{name} drew nothing")

    def test_one_generator_per_file(self):
        for name, drawn in self.drawn.items():
            with self.subTest(file=name):
                self.assertEqual(len(drawn), 1, f"{name} drawn by {[script for script, _ in drawn]}")

    def test_drawn_files_match_cells(self):
        for name, drawn in self.drawn.items():
            script, path = drawn[0]
            with self.subTest(file=name):
                committed = CELLS / name
                self.assertTrue(committed.is_file(), f"{script} draws {name}, missing from cells/")
                expected = path.read_text()
                actual = committed.read_text()
                if actual != expected:
                    diff = difflib.unified_diff(expected.splitlines(), actual.splitlines(),
                                                f"{script} output", f"cells/{name}", lineterm="", n=1)
                    self.fail(f"cells/{name} differs from {script}; edit the script and run make schematics\n"
                              + "\n".join(list(diff)[:40]))

    def test_notes_name_their_generator(self):
        for name, drawn in self.drawn.items():
            script, path = drawn[0]
            if path.suffix != ".sch":
                continue
            with self.subTest(file=name):
                lines = notes(path.read_text())
                self.assertEqual(len(lines), 1, f"{name} needs one generated note")
                self.assertIn(f"{NOTE}{script}.", lines[0])

    def test_noted_cells_have_a_generator(self):
        for schematic in sorted(CELLS.glob("*.sch")):
            if not notes(schematic.read_text()):
                continue
            for name in (schematic.name, schematic.with_suffix(".sym").name):
                with self.subTest(file=name):
                    self.assertTrue(name in self.drawn, f"cells/{name} says it is generated, no generator draws it")


if __name__ == "__main__":
    unittest.main()
