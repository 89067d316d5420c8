"""Register map tests"""

import math
import re
import tempfile
import unittest
from pathlib import Path

from mdll.registers import (
    INPUTS,
    OUTPUTS,
    REGISTER_PORT,
    REGISTERS,
    STEPS,
    RegisterError,
    bit_names,
    parse_write,
    preset_writes,
    register,
    source_text,
    word,
    write_source,
)

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9


def read_source(text):
    """Rows of a d_source text as (time, bits) with the bits in port order."""
    rows = []
    for line in text.splitlines():
        if line.startswith("*"):
            continue
        time, *states = line.split()
        if any(state not in ("0s", "1s") for state in states):
            raise ValueError(f"bad state in {line!r}")
        rows.append((float(time), [int(state[0]) for state in states]))
    return rows


def bus_writes(text):
    """(time, address, data) of every rising reg_clk edge with reg_en and reg_we high."""
    writes = []
    clock = 0
    for time, bits in read_source(text):
        if bits[0] and not clock and bits[1] and bits[2]:
            address = int("".join(map(str, bits[3:6])), 2)
            data = int("".join(map(str, bits[6:22])), 2)
            writes.append((time, address, data))
        clock = bits[0]
    return writes


class MatchesTheLogic(unittest.TestCase):
    def test_addresses_and_fields_match_regs(self):
        text = (ROOT / "rtl" / "regs.sv").read_text()
        addresses = {name: int(value) for name, value in re.findall(r"localparam logic \[2:0\] (\w+)\s*=\s*3'd(\d+);", text)}
        positions = {name: int(value) for name, value in re.findall(r"localparam int unsigned (\w+)\s*=\s*(\d+);", text)}
        print(f"\nregs.sv: {len(addresses)} addresses, {len(positions)} field positions")
        self.assertEqual(addresses, {entry.name: entry.address for entry in REGISTERS})
        expected = {f"{entry.name}_{field.name.upper()}": field.lsb for entry in REGISTERS for field in entry.fields}
        self.assertEqual(positions, expected)

    def test_port_order_matches_the_wrapper(self):
        text = (ROOT / "rtl" / "mdll_cosim.sv").read_text()
        widths = {name: int(msb) + 1 for msb, name in re.findall(r"(?:input|output)\s+logic\s+\[(\d+):0\]\s+(\w+)", text)}
        self.assertEqual(widths, {"inputs": 29, "outputs": 32})
        for vector, ports in (("inputs", INPUTS), ("outputs", OUTPUTS)):
            found = []
            for name, msb, lsb in re.findall(rf"\.(\w+)\s*\({vector}\[(\d+)(?::(\d+))?\]\)", text):
                found.append((name, int(msb), int(lsb or msb)))
            top = widths[vector]
            expected = []
            for name, width in ports:
                expected.append((name, top - 1, top - width))
                top -= width
            self.assertEqual(top, 0)
            self.assertEqual(found, expected)

    def test_steps_match_the_sequencer(self):
        text = (ROOT / "rtl" / "sequencer.sv").read_text()
        codes = {int(value): name for name, value in re.findall(r"localparam logic \[2:0\] (\w+)\s*=\s*3'd(\d+);", text)}
        print(f"\nsequencer.sv: steps {codes}")
        self.assertEqual(sorted(codes), sorted(STEPS))
        words = {"OFF": "off", "BIAS": "bias", "SEARCH": "band search", "ACQUIRE": "acquisition",
                 "TRIM": "trim", "TRACK": "track", "HOLDOVER": "holdover", "FAILED": "failed"}
        self.assertEqual({code: words[name] for code, name in codes.items()}, STEPS)

    def test_bit_names(self):
        names = bit_names(INPUTS, "_d")
        self.assertEqual(len(names), 29)
        self.assertEqual(names[:4], ["rst_n_d", "ref_clk_d", "div8_d", "div32_d"])
        self.assertEqual(names[10:13], ["reg_addr2_d", "reg_addr1_d", "reg_addr0_d"])
        self.assertEqual(names[13], "reg_wdata15_d")
        self.assertEqual(names[-1], "reg_wdata0_d")
        self.assertEqual(len(bit_names(OUTPUTS)), 32)
        self.assertEqual(bit_names(OUTPUTS)[-2:], ["count0", "count_valid"])
        self.assertEqual(bit_names(REGISTER_PORT)[:4], ["reg_clk", "reg_en", "reg_we", "reg_addr2"])
        self.assertEqual(len(bit_names(REGISTER_PORT)), 22)


class Words(unittest.TestCase):
    def test_reset_values(self):
        resets = {entry.name: entry.reset for entry in REGISTERS}
        self.assertEqual(resets, {
            "CONTROL": 0x000D, "MANUAL": 0x0410, "WINDOW": 11, "LIMIT_LOW": 506,
            "LIMIT_HIGH": 518, "STATUS": 0, "CODES": 0x0410, "COUNT": 0,
        })

    def test_known_words(self):
        self.assertEqual(word("MANUAL", band=5, trim=9), 0x0509)
        self.assertEqual(word("MANUAL", band=1), 0x0100)
        self.assertEqual(word("CONTROL", enable=1, restart=1), 0x0003)
        self.assertEqual(word("STATUS", lol=1), 0x0100)
        self.assertEqual(word("LIMIT_HIGH", value=518), 518)

    def test_preset(self):
        (manual, band_trim), (control, data) = preset_writes(3, 22)
        self.assertEqual((manual, band_trim), (1, 0x0316))
        self.assertEqual((control, data), (0, 0x007F))
        self.assertEqual(preset_writes(3, 22, short=False)[1], (0, 0x003F))
        self.assertEqual(preset_writes(3, 16, manual=False)[1], (0, 0x005F))

    def test_bad_words_fail(self):
        with self.assertRaisesRegex(RegisterError, "does not fit"):
            word("MANUAL", trim=32)
        with self.assertRaisesRegex(RegisterError, "does not fit"):
            word("MANUAL", band=-1)
        with self.assertRaisesRegex(RegisterError, "no field"):
            word("MANUAL", code=3)
        with self.assertRaisesRegex(RegisterError, "read only"):
            word("CODES", trim=3)
        with self.assertRaisesRegex(RegisterError, "no register"):
            word("GAIN", value=1)

    def test_parse_write(self):
        self.assertEqual(parse_write("MANUAL:band=5,trim=9"), (1, 0x0509))
        self.assertEqual(parse_write("CONTROL:enable,restart"), (0, 0x0003))
        self.assertEqual(parse_write("LIMIT_LOW:value=0x1F4"), (3, 500))
        with self.assertRaises(RegisterError):
            parse_write("MANUAL:band=five")
        with self.assertRaises(RegisterError):
            register("manual")


class Source(unittest.TestCase):
    def test_one_write(self):
        text = source_text([(3, 0xA5C3)], 20 * NS, 100 * NS, idle_cycles=2)
        rows = read_source(text)
        self.assertTrue(all(len(bits) == 22 for _, bits in rows))
        self.assertEqual([time for time, _ in rows], sorted(time for time, _ in rows))
        self.assertEqual(len({time for time, _ in rows}), len(rows))
        writes = bus_writes(text)
        self.assertEqual(len(writes), 1)
        time, address, data = writes[0]
        self.assertAlmostEqual(time, 140 * NS, delta=1e-15)
        self.assertEqual((address, data), (3, 0xA5C3))

        # reg_clk rises every period and the port ends quiet with the clock low
        edges = [time for (time, bits), (_, before) in zip(rows[1:], rows) if bits[0] and not before[0]]
        self.assertEqual(len(edges), 4)
        for index, edge in enumerate(edges):
            self.assertAlmostEqual(edge, (100 + 20 * index) * NS, delta=1e-15)
        self.assertEqual(rows[-1][1], [0] * 22)

    def test_bus_changes_on_falling_edges(self):
        rows = read_source(source_text([(1, 0x0509), (0, 0x006F)], 20 * NS, 100 * NS))
        for (time, bits), (_, before) in zip(rows[1:], rows):
            if bits[1:] != before[1:]:
                self.assertEqual(bits[0], 0, f"bus moved with reg_clk high at {time}")

    def test_period_scales_and_bit_order(self):
        writes = bus_writes(source_text([(1, 0x0001), (6, 0x8000)], 40 * NS, 100 * NS))
        self.assertEqual([(address, data) for _, address, data in writes], [(1, 0x0001), (6, 0x8000)])
        self.assertAlmostEqual(writes[0][0], 220 * NS, delta=1e-15)
        self.assertAlmostEqual(writes[1][0], 260 * NS, delta=1e-15)

    def test_preset_sequence(self):
        writes = bus_writes(source_text(preset_writes(5, 9), 20 * NS, 100 * NS))
        self.assertEqual([(address, data) for _, address, data in writes], [(1, 0x0509), (0, 0x007F)])

    def test_file_and_quiet_time(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "registers.txt"
            quiet = write_source(path, preset_writes(5, 9), 20 * NS, 100 * NS)
            rows = read_source(path.read_text())
        self.assertAlmostEqual(quiet, 210 * NS, delta=1e-15)
        self.assertAlmostEqual(rows[-1][0], quiet, delta=1e-15)

    def test_bad_inputs_fail(self):
        for period in (0.0, -20 * NS, math.nan, math.inf, "20n"):
            with self.assertRaises(RegisterError):
                source_text([(0, 1)], period, 100 * NS)
        with self.assertRaises(RegisterError):
            source_text([(0, 1)], 20 * NS, 5 * NS)
        with self.assertRaises(RegisterError):
            source_text([(8, 1)], 20 * NS, 100 * NS)
        with self.assertRaises(RegisterError):
            source_text([(0, 0x10000)], 20 * NS, 100 * NS)
        with self.assertRaises(RegisterError):
            source_text([(0, -1)], 20 * NS, 100 * NS)
        with self.assertRaises(RegisterError):
            source_text([], 20 * NS, 100 * NS)
        with self.assertRaises(RegisterError):
            source_text([(0, 1)], 20 * NS, 100 * NS, idle_cycles=1)


if __name__ == "__main__":
    unittest.main()
