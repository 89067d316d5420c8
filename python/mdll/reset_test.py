"""Reset test of the logic in Icarus"""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TESTBENCH = ROOT / "benches" / "reset_tb.sv"
TOP = ROOT / "rtl" / "mdll_logic.sv"

OUTPUT_ROW = re.compile(r"^output (\w+) bits (\d+) unknown (\d+)$")
FIGURE_ROW = re.compile(r"^unknown_outputs = (\d+)$")
PORT = re.compile(r"^\s*output\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)\s*,?\s*$")


class ResetTestError(RuntimeError):
    pass


def output_ports(path=TOP):
    """Output ports of the logic top and their widths, from its source."""
    ports = {}
    for line in Path(path).read_text().splitlines():
        match = PORT.match(line)
        if match:
            ports[match.group(2)] = int(match.group(1) or 0) + 1
    if not ports:
        raise ResetTestError(f"no output ports found in {path}")
    return ports


def parse_report(text, ports):
    """Unknown output bits from the testbench's report.

    Every output must be reported at each look with its own width, the looks
    must agree with the figure, and the figure must come exactly once.
    """
    looks = []
    figures = []
    for line in text.splitlines():
        row = OUTPUT_ROW.match(line.strip())
        if row:
            name, width, unknown = row.group(1), int(row.group(2)), int(row.group(3))
            if not looks or name in looks[-1]:
                looks.append({})
            if unknown > width:
                raise ResetTestError(f"{name}: {unknown} unknown bits of {width}")
            looks[-1][name] = (width, unknown)
            continue
        figure = FIGURE_ROW.match(line.strip())
        if figure:
            figures.append(int(figure.group(1)))
        elif line.startswith("output") or line.startswith("unknown_outputs"):
            raise ResetTestError(f"unreadable report line {line!r}")

    if len(figures) != 1:
        raise ResetTestError(f"the report gives unknown_outputs {len(figures)} times, not once")
    if not looks:
        raise ResetTestError("the report lists no outputs")
    for index, look in enumerate(looks, 1):
        widths = {name: width for name, (width, _) in look.items()}
        if widths != ports:
            missing = sorted(set(ports) - set(widths))
            extra = sorted(set(widths) - set(ports))
            wrong = sorted(name for name in set(ports) & set(widths) if ports[name] != widths[name])
            raise ResetTestError(f"look {index} does not match the logic's outputs:"
                                 f" missing {missing}, unknown names {extra}, wrong widths {wrong}")
    worst = max(sum(unknown for _, unknown in look.values()) for look in looks)
    if figures[0] != worst:
        raise ResetTestError(f"unknown_outputs = {figures[0]}, but the looks add up to {worst}")
    return worst


def run(folder, timeout=600):
    """Build and run the testbench in folder; returns the report text."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not on the PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    build = [shutil.which("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
             "-s", "reset_tb", str(TESTBENCH), *sources]
    for command, log in ((build, "build.log"), ([shutil.which("vvp"), "-n", str(image)], "run.log")):
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=timeout, cwd=folder)
        except subprocess.TimeoutExpired:
            raise ResetTestError(f"{Path(command[0]).name} timed out after {timeout} s") from None
        (folder / log).write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise ResetTestError(f"{Path(command[0]).name} failed with exit code {result.returncode};"
                                 f" see {folder / log}")
    return result.stdout
