"""Reset test report tests"""

import unittest
from pathlib import Path
from unittest import mock

from mdll import reset_test
from mdll.reset_test import ResetTestError, output_ports, parse_report

CASES = Path(__file__).resolve().parent / "cases"


class Ports(unittest.TestCase):
    def test_logic_outputs(self):
        ports = output_ports()
        print(f"\nmdll_logic: {len(ports)} outputs, {sum(ports.values())} bits")
        self.assertEqual(ports["reg_rdata"], 16)
        self.assertEqual(ports["count"], 13)
        self.assertEqual(ports["band"], 3)
        self.assertEqual(ports["lock"], 1)
        self.assertNotIn("ref_clk", ports)

    def test_file_without_outputs_fails(self):
        with self.assertRaises(ResetTestError):
            output_ports(CASES / "reset_report.txt")


class Report(unittest.TestCase):
    def setUp(self):
        self.ports = output_ports()

    def test_clean_report(self):
        self.assertEqual(parse_report((CASES / "reset_report.txt").read_text(), self.ports), 0)

    def test_worst_look_in_both_orders(self):
        text = (CASES / "reset_unknown.txt").read_text()
        self.assertEqual(parse_report(text, self.ports), 29)
        head, second = text.split("second look")
        first_rows, figure = head.split("first look")[1], second.split("unknown_outputs")[1]
        second_rows = second.split("unknown_outputs")[0]
        swapped = "first look" + second_rows + "second look" + first_rows + "unknown_outputs" + figure
        self.assertEqual(parse_report(swapped, self.ports), 29)

    def test_figure_that_disagrees_fails(self):
        text = (CASES / "reset_unknown.txt").read_text().replace("unknown_outputs = 29", "unknown_outputs = 13")
        with self.assertRaisesRegex(ResetTestError, "add up to 29"):
            parse_report(text, self.ports)

    def test_garbled_line_fails(self):
        with self.assertRaisesRegex(ResetTestError, "unreadable"):
            parse_report((CASES / "reset_garbled.txt").read_text(), self.ports)

    def test_missing_output_fails(self):
        text = (CASES / "reset_report.txt").read_text()
        cut = "\n".join(line for line in text.splitlines() if not line.startswith("output lor "))
        with self.assertRaisesRegex(ResetTestError, "missing \\['lor'\\]"):
            parse_report(cut, self.ports)

    def test_wrong_width_fails(self):
        text = (CASES / "reset_report.txt").read_text().replace("output count bits 13", "output count bits 12")
        with self.assertRaisesRegex(ResetTestError, "wrong widths \\['count'\\]"):
            parse_report(text, self.ports)

    def test_missing_or_repeated_figure_fails(self):
        text = (CASES / "reset_report.txt").read_text()
        with self.assertRaisesRegex(ResetTestError, "0 times"):
            parse_report(text.replace("unknown_outputs = 0", ""), self.ports)
        with self.assertRaisesRegex(ResetTestError, "2 times"):
            parse_report(text + "unknown_outputs = 0\n", self.ports)

    def test_empty_report_fails(self):
        with self.assertRaises(ResetTestError):
            parse_report("", self.ports)


class Run(unittest.TestCase):
    def test_missing_simulator_fails(self):
        with mock.patch.object(reset_test.shutil, "which", return_value=None):
            with self.assertRaisesRegex(ResetTestError, "iverilog is not on the PATH"):
                reset_test.run(Path("/tmp/reset_test_unused"))


if __name__ == "__main__":
    unittest.main()
