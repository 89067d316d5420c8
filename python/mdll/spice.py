"""ngspice runs"""

import os
import re
import shutil
import subprocess
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "mdll.limits.toml"
CROSSINGS = ROOT / "benches" / "crossings.toml"
CELL_DIR = ROOT / "build" / "cells"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
COMBINED = KIT / "libs.tech" / "combined"
STDCELLS = KIT / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

# ngspice settings of the sign-off runs, for runs outside signoff
# ngspice reads .spiceinit from SPICE_USERINIT_DIR before the run folder, so under signoff its
# own copy wins. Without ngbehavior=hsa the loop deck took 8 to 11 s longer to read the models.
SPICEINIT = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck")

# CPU and wall time of every ngspice run of this process, in the order they ended
LEDGER = []

ERROR_PATTERNS = (
    re.compile(r"^\s*Error", re.IGNORECASE),
    re.compile(r"could not find a valid modelname"),
    re.compile(r"simulation\(s\) aborted"),
    re.compile(r"doAnalyses: TRAN:  Timestep too small"),
    re.compile(r"no such vector"),
    re.compile(r"Cannot open shared library"),
    re.compile(r"cannot open", re.IGNORECASE),
)


class SimulationError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    return {entry["name"]: entry for entry in limits["corner"]}


def crossings():
    with open(CROSSINGS, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["crossing"]}


def corner_from_environment():
    """Corner of a signoff run, or the one named by MDLL_CORNER (default typical)."""
    name = os.environ.get("SIGNOFF_CORNER") or os.environ.get("MDLL_CORNER", "typical")
    table = corners()
    crossing = crossings() if name not in table else {}
    if name in crossing:
        # Run a crossing under the name of its like corner, so that the benches take that
        # corner's reference and guesses; its own name stays in crossing.
        corner = dict(crossing[name])
        corner["crossing"] = corner.pop("name")
        corner["name"] = corner.pop("like")
    elif name in table:
        corner = dict(table[name])
    else:
        raise SimulationError(f"unknown corner {name!r}; known: {', '.join([*table, *crossing])}")
    if os.environ.get("MDLL_SEED"):
        corner["seed"] = int(os.environ["MDLL_SEED"])
    if os.environ.get("SIGNOFF_VDD"):
        corner["vdd"] = float(os.environ["SIGNOFF_VDD"])
    if os.environ.get("SIGNOFF_TEMP"):
        corner["temp"] = float(os.environ["SIGNOFF_TEMP"])
    return corner


def header_text(corner):
    """Model includes for one corner, in the same form as signoff's header."""
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    rescap = {"typ": "typical", "high": "high", "low": "low"}
    fet = corner["process"]
    lines = [
        f"* {corner.get('crossing', corner['name'])}",
        f".param MC_MM_SWITCH={1 if corner.get('seed') else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{fet}.spice",
        f".include {COMBINED}/continuous/parameters_res_{'nom' if res == 'typ' else res}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{'nom' if cap == 'typ' else cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {COMBINED}/continuous/models_{part}.spice")
    pair = f"res_{rescap[res]}__cap_{rescap[cap]}"
    lines += [
        f".include {COMBINED}/corners/{fet}.spice",
        f".include {COMBINED}/corners/{fet}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{pair}.spice",
        f".include {COMBINED}/rescap/{pair}__lin.spice",
        f".option seed={corner.get('seed') or 1}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def cells_text():
    """Block netlists built by make, for runs outside signoff."""
    files = sorted(CELL_DIR.glob("*.spice"))
    if not files:
        raise SimulationError(f"no block netlists in {CELL_DIR}; run make netlists")
    return "".join(f'.include "{path}"\n' for path in files)


def prepare(folder, corner):
    """Write header.spice, cells.spice, stdcells.spice and .spiceinit into a run folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header:
        shutil.copyfile(header, folder / "header.spice")
    else:
        (folder / "header.spice").write_text(header_text(corner))
    if netlist:
        shutil.copyfile(netlist, folder / "cells.spice")
    else:
        (folder / "cells.spice").write_text(cells_text())
    (folder / "stdcells.spice").write_text(f'.include "{STDCELLS}"\n')
    (folder / "top.spice").write_text(f'.include "{ROOT / "loop" / "mdll.sp"}"\n')
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    return folder


def write_params(folder, params):
    lines = [f".param {name}={value}" for name, value in params.items()]
    (Path(folder) / "params.spice").write_text("\n".join(lines) + "\n")


def run(deck, folder, params=None, timeout=None, log_name=None):
    """Copy a deck into a prepared folder, run ngspice in batch there and check its log."""
    folder = Path(folder)
    target = folder / Path(deck).name
    shutil.copyfile(deck, target)
    write_params(folder, params or {})
    log = folder / (log_name or target.with_suffix(".log").name)
    started = time.time()
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", target.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        expired = threading.Event()

        def stop():
            expired.set()
            process.kill()

        timer = threading.Timer(timeout, stop) if timeout else None
        if timer:
            timer.start()

        # Reap the run here rather than through Popen, to read its own CPU time.
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        if timer:
            timer.cancel()
    LEDGER.append({"folder": folder, "deck": target.name, "cpu": usage.ru_utime + usage.ru_stime,
                   "wall": time.time() - started})
    if expired.is_set():
        raise SimulationError(f"{target.name} in {folder} ran over its {timeout} s")
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if any(p.search(line) for p in ERROR_PATTERNS)]
    if process.returncode != 0 or bad:
        detail = "; ".join(bad[:5]) or f"exit code {process.returncode}"
        raise SimulationError(f"{target.name} failed in {folder}: {detail}")
    return text


def printed(text, name):
    """Value of a 'name = number' line that a deck echoed; the last one wins."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
    values = pattern.findall(text)
    if not values:
        raise SimulationError(f"the deck printed no value for {name}")
    return float(values[-1])
