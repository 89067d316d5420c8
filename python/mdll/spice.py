"""ngspice runs"""

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import time
import tomllib
from contextlib import contextmanager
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

# Finished runs are kept by the hash of everything they read, so that the benches of one corner
# share the block runs that each of them needs instead of repeating them. MDLL_CACHE=0 turns it off.
CACHE = ROOT / "build" / "spice-cache"
# At most this many ngspice runs at once, over every bench of a sign-off run. A step costs about
# half as much CPU again with every core busy (13.4 ms against 9.1 ms in the loop deck at typical).
SLOTS = int(os.environ.get("MDLL_SLOTS") or max(2, (os.cpu_count() or 2) // 2))
INCLUDE = re.compile(r"""^\s*\.(?:include|lib)\s+"?([^"\s]+)"?""", re.IGNORECASE)
QUOTED_PATH = re.compile(r'"(/[^"]+)"')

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


TOKEN = re.compile(r"[A-Za-z_][\w.]*")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


def _text_lines(path):
    """Lines of a text file without its comment lines."""
    return [line for line in Path(path).read_text(errors="replace").splitlines() if not line.startswith("*")]


def _hash_file(digest, path, seen, texts, libraries):
    """Add one input file to a run's hash, with the files it includes outside the PDK.

    An included file that defines subcircuits goes to libraries instead, so that a run's hash
    holds only the subcircuits that the run uses.
    """
    path = Path(path).resolve()
    if path in seen:
        return
    seen.add(path)
    if not path.is_file():
        raise SimulationError(f"a run reads {path}, which is missing")
    digest.update(path.name.encode() + b"\0")
    if path.suffix not in (".sp", ".spice", ".txt", ".cir") and path.name != ".spiceinit":
        digest.update(path.read_bytes())
        return

    # Comment lines name the bench that wrote a file and do not change the run.
    lines = _text_lines(path)
    texts.append(lines)
    for line in lines:
        found = INCLUDE.match(line)
        targets = [found.group(1)] if found else []
        targets += QUOTED_PATH.findall(line)

        # A project file enters by its content, so that a copy of the project elsewhere shares runs.
        for name in targets:
            target = (path.parent / name) if not os.path.isabs(name) else Path(name)
            if str(target.resolve()).startswith(str(KIT.resolve())) or not target.is_file():
                continue
            line = line.replace(name, target.name)
            if target.suffix in (".sp", ".spice") and any(SUBCKT.match(text) for text in _text_lines(target)):
                libraries.append(target.resolve())
            else:
                _hash_file(digest, target, seen, texts, libraries)
        digest.update(line.encode() + b"\n")


def _used_subcircuits(digest, texts, libraries):
    """Add the subcircuits that the run's files name, and those they use in turn, to its hash."""
    bodies = {}
    outside = []
    for library in sorted(set(libraries)):
        name = None
        for line in _text_lines(library):
            found = SUBCKT.match(line)
            if found:
                name = found.group(1).lower()
                bodies[name] = []
            if name is None:
                outside.append(line)
            else:
                bodies[name].append(line)
            if ENDS.match(line):
                name = None
    for line in outside:
        digest.update(line.encode() + b"\n")

    # Walk from every name that the run's own files mention.
    wanted = [token.lower() for lines in texts for line in lines for token in TOKEN.findall(line)]
    used = set()
    while wanted:
        name = wanted.pop()
        if name in bodies and name not in used:
            used.add(name)
            wanted += [token.lower() for line in bodies[name] for token in TOKEN.findall(line)]
    for name in sorted(used):
        digest.update("\n".join(bodies[name]).encode() + b"\n")


def run_key(deck, folder, log_name=""):
    """Hash of a prepared run: its deck, every file in its folder and the subcircuits that they use."""
    digest = hashlib.sha256(log_name.encode() + b"\0")
    seen = set()
    texts = []
    libraries = []
    _hash_file(digest, Path(folder) / Path(deck).name, seen, texts, libraries)
    for path in sorted(Path(folder).iterdir()):
        if path.is_file():
            _hash_file(digest, path, seen, texts, libraries)
    userinit = os.environ.get("SPICE_USERINIT_DIR")
    if userinit and (Path(userinit) / ".spiceinit").is_file():
        _hash_file(digest, Path(userinit) / ".spiceinit", seen, texts, libraries)
    _used_subcircuits(digest, texts, libraries)
    return digest.hexdigest()[:32]


@contextmanager
def _slot():
    """Hold one of SLOTS run slots while ngspice runs."""
    folder = ROOT / "build" / "spice-slots"
    folder.mkdir(parents=True, exist_ok=True)
    handles = [open(folder / f"slot{index}", "w") for index in range(SLOTS)]
    try:
        while True:
            for handle in handles:
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    continue
                yield
                return
            time.sleep(0.5)
    finally:
        for handle in handles:
            handle.close()


def _ngspice(deck, folder, log, timeout):
    with _slot(), open(log, "w") as handle:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=folder,
            stdout=handle,
            stderr=subprocess.STDOUT,
            timeout=timeout,
        )
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if any(p.search(line) for p in ERROR_PATTERNS)]
    if result.returncode != 0 or bad:
        detail = "; ".join(bad[:5]) or f"exit code {result.returncode}"
        raise SimulationError(f"{deck.name} failed in {folder}: {detail}")
    return text


def run(deck, folder, params=None, timeout=None, log_name=None):
    """Copy a deck into a prepared folder, run ngspice in batch and check its log.

    A run that another bench has already made, or is making, is taken from the cache.
    """
    folder = Path(folder)
    deck = Path(deck)
    target = folder / deck.name
    shutil.copyfile(deck, target)
    write_params(folder, params or {})
    log = folder / (log_name or deck.with_suffix(".log").name)
    if os.environ.get("MDLL_CACHE", "1") == "0":
        return _ngspice(target, folder, log, timeout)

    # Wait for a bench that is making the same run, then take its files.
    key = run_key(deck, folder, log.name)
    CACHE.mkdir(parents=True, exist_ok=True)
    stored = CACHE / key
    with open(CACHE / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (stored / "finished").is_file():
            for path in stored.iterdir():
                if path.name != "finished":
                    shutil.copyfile(path, folder / path.name)
            return log.read_text(errors="replace")
        text = _ngspice(target, folder, log, timeout)

        # Store every file of the folder and mark the entry complete last.
        partial = CACHE / f"{key}.partial"
        shutil.rmtree(partial, ignore_errors=True)
        partial.mkdir()
        for path in folder.iterdir():
            if path.is_file():
                shutil.copyfile(path, partial / path.name)
        (partial / "finished").write_text(f"{folder}\n")
        shutil.rmtree(stored, ignore_errors=True)
        partial.rename(stored)
    return text


def printed(text, name):
    """Value of a 'name = number' line that a deck echoed; the last one wins."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
    values = pattern.findall(text)
    if not values:
        raise SimulationError(f"the deck printed no value for {name}")
    return float(values[-1])
