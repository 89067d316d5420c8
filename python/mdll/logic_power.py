"""Logic core power from OpenSTA"""

import math
import os
import re
import shutil
import subprocess

from mdll import spice

NETLIST = spice.ROOT / "build" / "rtl" / "mdll_logic_mapped.v"
SCRIPT = spice.ROOT / "scripts" / "logic_power.tcl"
LIBERTY_DIR = spice.KIT / "libs.ref" / "sky130_fd_sc_hd" / "lib"

# The kit has no slow library at 125 C or 1.71 V, so slow uses its nearest, ss at 100 C and 1.60 V.
LIBERTY = {
    "typical": "sky130_fd_sc_hd__tt_025C_1v80.lib",
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
TOTAL_ROW = re.compile(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+\d+(?:\.\d*)?%\s*$", re.MULTILINE)


class LogicPowerError(spice.SimulationError):
    pass


def liberty(corner_name):
    """Liberty file of sky130_fd_sc_hd for one corner."""
    if corner_name not in LIBERTY:
        raise LogicPowerError(f"no Liberty file for corner {corner_name!r}; known: {', '.join(LIBERTY)}")
    return LIBERTY_DIR / LIBERTY[corner_name]


def parse_total(text):
    """Total power in watts from the design table of report_power."""
    rows = TOTAL_ROW.findall(text)
    if len(rows) != 1:
        raise LogicPowerError(f"the power report holds {len(rows)} total rows, not one")
    internal, switching, leakage, total = (float(value) for value in rows[0])
    if not all(math.isfinite(value) and value >= 0 for value in (internal, switching, leakage, total)):
        raise LogicPowerError("the power report's total row holds a negative or non-finite value")
    if total <= 0:
        raise LogicPowerError("the power report gives no power")

    # check the parts against the total, which a cut or merged row would break
    if abs(internal + switching + leakage - total) > 1e-3 * total:
        raise LogicPowerError(
            f"the power report's parts ({internal:g} + {switching:g} + {leakage:g} W) do not add up to {total:g} W")
    return total


def core_power(corner_name, fref, netlist=NETLIST, tool="sta", timeout=300):
    """Power of the mapped logic core in watts at one corner, with ref_clk at fref and div32 at fref/4."""
    program = shutil.which(tool)
    if program is None:
        raise LogicPowerError(f"OpenSTA ({tool}) is not on the PATH")
    if not (fref > 0 and math.isfinite(fref)):
        raise LogicPowerError(f"reference frequency {fref} must be positive")
    library = liberty(corner_name)
    for path in (netlist, library, SCRIPT):
        if not path.exists():
            hint = "; run make rtl-netlist" if path == netlist else ""
            raise LogicPowerError(f"{path} is missing{hint}")

    # run the report in batch
    environment = dict(os.environ, LOGIC_LIBERTY=str(library), LOGIC_NETLIST=str(netlist), LOGIC_FREF=repr(float(fref)))
    try:
        result = subprocess.run(
            [program, "-no_init", "-no_splash", "-exit", str(SCRIPT)],
            cwd=spice.ROOT,
            env=environment,
            capture_output=True,
            text=True,
            timeout=timeout,
        )
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LogicPowerError(f"{tool} did not run: {error}") from None
    text = result.stdout + result.stderr
    errors = [line for line in text.splitlines() if re.match(r"^\s*Error", line)]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:3] or text.strip().splitlines()[-1:]) or "no output"
        raise LogicPowerError(f"{tool} failed with exit code {result.returncode}: {detail}")
    return parse_total(text)
