"""Logic power tests"""

import unittest
from pathlib import Path

from mdll.logic_power import LogicPowerError, core_power, liberty, parse_total

CASES = Path(__file__).resolve().parent / "cases"


class ParseTotal(unittest.TestCase):
    def test_captured_report(self):
        text = (CASES / "logic_power_report.txt").read_text()
        self.assertAlmostEqual(parse_total(text), 6.149542e-04, delta=1e-12)

    def test_garbled_total_fails(self):
        with self.assertRaisesRegex(LogicPowerError, "do not add up"):
            parse_total((CASES / "logic_power_garbled.txt").read_text())

    def test_truncated_report_fails(self):
        with self.assertRaisesRegex(LogicPowerError, "0 total rows"):
            parse_total((CASES / "logic_power_truncated.txt").read_text())

    def test_zero_total_fails(self):
        text = (CASES / "logic_power_report.txt").read_text()
        row = next(line for line in text.splitlines() if line.startswith("Total"))
        zero = "Total                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%"
        with self.assertRaisesRegex(LogicPowerError, "no power"):
            parse_total(text.replace(row, zero))

    def test_empty_text_fails(self):
        with self.assertRaises(LogicPowerError):
            parse_total("")


class CorePower(unittest.TestCase):
    def test_missing_tool_fails(self):
        with self.assertRaisesRegex(LogicPowerError, "not on the PATH"):
            core_power("typical", 85e6, tool="sta_not_installed")

    def test_failing_tool_fails(self):
        with self.assertRaisesRegex(LogicPowerError, "exit code 1"):
            core_power("typical", 85e6, netlist=CASES / "logic_power_report.txt", tool="false")

    def test_unknown_corner_fails(self):
        with self.assertRaises(LogicPowerError):
            liberty("nominal")


if __name__ == "__main__":
    unittest.main()
