"""Register map and co-simulation port order of the logic"""

import argparse
import math
from dataclasses import dataclass
from pathlib import Path


class RegisterError(ValueError):
    pass


@dataclass(frozen=True)
class Field:
    name: str
    lsb: int
    width: int
    reset: int = 0
    access: str = "rw"


@dataclass(frozen=True)
class Register:
    name: str
    address: int
    fields: tuple

    def field(self, name):
        for field in self.fields:
            if field.name == name:
                return field
        known = ", ".join(field.name for field in self.fields)
        raise RegisterError(f"{self.name} has no field {name!r}; known: {known}")

    @property
    def reset(self):
        return sum(field.reset << field.lsb for field in self.fields)


# Access: rw is read and write, ro is read only, w1c clears on writing 1, and
# pulse reads 0 and acts once for each 1 written. CODES reads the reset codes
# once the first copy has crossed, a few reg_clk cycles after reset.
REGISTERS = (
    Register("CONTROL", 0, (
        Field("enable", 0, 1, 1),
        Field("restart", 1, 1, 0, "pulse"),
        Field("monitor_on", 2, 1, 1),
        Field("lor_on", 3, 1, 1),
        Field("band_manual", 4, 1),
        Field("trim_manual", 5, 1),
        Field("trim_step", 6, 1),
    )),
    Register("MANUAL", 1, (Field("trim", 0, 5, 16), Field("band", 8, 3, 4))),
    Register("WINDOW", 2, (Field("log2", 0, 4, 11),)),
    Register("LIMIT_LOW", 3, (Field("value", 0, 13, 506),)),
    Register("LIMIT_HIGH", 4, (Field("value", 0, 13, 518),)),
    Register("STATUS", 5, (
        Field("state", 0, 3, 0, "ro"),
        Field("lock", 4, 1, 0, "ro"),
        Field("lol", 8, 1, 0, "w1c"),
        Field("lor", 9, 1, 0, "w1c"),
        Field("rate_error", 10, 1, 0, "w1c"),
        Field("cal_fail", 11, 1, 0, "w1c"),
    )),
    Register("CODES", 6, (Field("trim", 0, 5, 16, "ro"), Field("band", 8, 3, 4, "ro"))),
    Register("COUNT", 7, (Field("value", 0, 13, 0, "ro"),)),
)

# Sequencer steps as read in STATUS.state and on the step outputs
STEPS = {0: "off", 1: "bias", 2: "band search", 3: "acquisition", 4: "trim", 5: "track",
         6: "holdover", 7: "failed"}

# Ports of mdll_cosim, most significant bit first, which is the order of the
# nodes on the d_cosim instance
INPUTS = (
    ("rst_n", 1), ("ref_clk", 1), ("div8", 1), ("div32", 1), ("bb", 1), ("early", 1),
    ("late_first", 1), ("reg_clk", 1), ("reg_en", 1), ("reg_we", 1), ("reg_addr", 3),
    ("reg_wdata", 16),
)
OUTPUTS = (
    ("band", 3), ("trim", 5), ("inj_en", 1), ("pump_on", 1), ("clamp", 1), ("bias_en", 1),
    ("lock", 1), ("lol", 1), ("search_done", 1), ("step", 3), ("count", 13), ("count_valid", 1),
)

# The register port, in the order of the d_source outputs
REGISTER_PORT = INPUTS[[name for name, _ in INPUTS].index("reg_clk"):]


def register(name):
    for entry in REGISTERS:
        if entry.name == name:
            return entry
    raise RegisterError(f"no register {name!r}; known: {', '.join(entry.name for entry in REGISTERS)}")


def bit_names(ports, suffix=""):
    """Node names of a port list, one a bit, most significant first (reg_addr2 before reg_addr0)."""
    names = []
    for name, width in ports:
        if width == 1:
            names.append(name + suffix)
        else:
            names += [f"{name}{bit}{suffix}" for bit in reversed(range(width))]
    return names


def word(register_name, **values):
    """Data word of one register from field values; a field left out is 0."""
    entry = register(register_name)
    data = 0
    for name, value in values.items():
        field = entry.field(name)
        if field.access == "ro":
            raise RegisterError(f"{entry.name}.{name} is read only")
        value = int(value)
        if not 0 <= value < 1 << field.width:
            raise RegisterError(f"{entry.name}.{name} = {value} does not fit in {field.width} bits")
        data |= value << field.lsb
    return data


def preset_writes(band, trim, short=True, manual=True):
    """Writes that restart the sequence from a preset band and trim code, the loop run's start.

    band_manual skips the band search, so the band is MANUAL.band and vctrl is never clamped.
    With manual false the trim code is only the MANUAL field's value and the sequencer runs its
    own search from mid-scale.
    """
    control = dict(enable=1, monitor_on=1, lor_on=1, band_manual=1, trim_manual=int(manual),
                   trim_step=int(short), restart=1)
    return [
        (register("MANUAL").address, word("MANUAL", band=band, trim=trim)),
        (register("CONTROL").address, word("CONTROL", **control)),
    ]


def source_text(writes, period, start, idle_cycles=3):
    """d_source input text for register writes, one a reg_clk cycle.

    reg_clk rises first at start and every period after, and the bus changes
    on its falling edges. idle_cycles come before the writes so that reg_clk
    releases its own reset, and one idle cycle follows them. reg_clk then stays
    low, so the register inputs are quiet for the rest of a run.
    """
    if not (isinstance(period, (int, float)) and math.isfinite(period) and period > 0):
        raise RegisterError(f"reg_clk period {period!r} must be a positive number of seconds")
    if not (isinstance(start, (int, float)) and math.isfinite(start) and start > period / 2):
        raise RegisterError(f"the first reg_clk edge ({start!r} s) must come after half a period")
    if int(idle_cycles) != idle_cycles or idle_cycles < 2:
        raise RegisterError(f"{idle_cycles!r} idle cycles cannot release reg_clk's reset")
    writes = list(writes)
    if not writes:
        raise RegisterError("no register writes")
    for address, data in writes:
        if int(address) != address or not 0 <= address < len(REGISTERS):
            raise RegisterError(f"address {address!r} is not one of 0 to {len(REGISTERS) - 1}")
        if int(data) != data or not 0 <= data <= 0xFFFF:
            raise RegisterError(f"data {data!r} at address {address} is not a 16-bit word")

    # bus value of each cycle: (reg_en, reg_we, reg_addr, reg_wdata)
    quiet = (0, 0, 0, 0)
    cycles = [quiet] * int(idle_cycles) + [(1, 1, int(a), int(d)) for a, d in writes] + [quiet]

    def line(time, clock, bus):
        enable, write, address, data = bus
        bits = [clock, enable, write] + [(address >> b) & 1 for b in (2, 1, 0)]
        bits += [(data >> b) & 1 for b in reversed(range(16))]
        return f"{time:.9e} " + " ".join(f"{bit}s" for bit in bits)

    lines = ["* " + " ".join(bit_names(REGISTER_PORT)), line(0.0, 0, quiet)]
    for index, bus in enumerate(cycles):
        rise = start + index * period
        lines.append(line(rise - period / 2, 0, bus))
        lines.append(line(rise, 1, bus))
    lines.append(line(start + (len(cycles) - 0.5) * period, 0, quiet))
    return "\n".join(lines) + "\n"


def write_source(path, writes, period, start, idle_cycles=3):
    """Write a d_source input file; returns the time at which the register port falls quiet."""
    text = source_text(writes, period, start, idle_cycles)
    Path(path).write_text(text)
    return start + (int(idle_cycles) + len(list(writes)) + 0.5) * period


def parse_write(text):
    """One write from REGISTER:field=value,field (a bare field is 1)."""
    name, _, body = text.partition(":")
    values = {}
    for item in filter(None, body.split(",")):
        field, _, value = item.partition("=")
        try:
            values[field.strip()] = int(value, 0) if value else 1
        except ValueError:
            raise RegisterError(f"{item!r} in {text!r} is not field=number") from None
    entry = register(name.strip())
    return entry.address, word(entry.name, **values)


def main():
    parser = argparse.ArgumentParser(description="write a d_source file of register writes")
    parser.add_argument("output", help="path of the d_source input file")
    parser.add_argument("--period", type=float, default=20e-9, help="reg_clk period in s")
    parser.add_argument("--start", type=float, default=100e-9, help="first reg_clk edge in s")
    parser.add_argument("--preset", nargs=2, type=int, metavar=("BAND", "TRIM"),
                        help="the loop run's preset start with the short trim counts")
    parser.add_argument("writes", nargs="*", help="REGISTER:field=value,... (a bare field is 1)")
    args = parser.parse_args()

    writes = preset_writes(*args.preset) if args.preset else []
    writes += [parse_write(text) for text in args.writes]
    quiet = write_source(args.output, writes, args.period, args.start)
    for address, data in writes:
        print(f"write {REGISTERS[address].name} 0x{data:04X}")
    print(f"register port quiet from {quiet * 1e9:.1f} ns; wrote {args.output}")


if __name__ == "__main__":
    main()
