"""Bench runs and their folders"""

import os
import resource
import sys
from pathlib import Path

from mdll import spice

DECKS = spice.ROOT / "benches" / "decks"
TARGET_RATIO = 8
REFERENCE = {"typical": 85e6, "slow": 95e6, "fast": 75e6}
STEPS_PER_CYCLE = 50
# One ngspice run a bench at a time by default, because sign-off counts a bench as one core
# and runs as many benches side by side as the machine has cores.
WORKERS = int(os.environ.get("MDLL_WORKERS", "1"))


class BenchError(RuntimeError):
    pass


class ShortPlateau(BenchError):
    pass


def say(text):
    # one write a line, so that lines from the worker threads never interleave
    sys.stdout.write(f"{text}\n")
    sys.stdout.flush()


def cpu_seconds():
    """User and system time of this process and its finished children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_folder(name):
    base = os.environ.get("SIGNOFF_DIR")
    if base:
        return Path(base) / name
    corner = os.environ.get("SIGNOFF_CORNER") or os.environ.get("MDLL_CORNER", "typical")
    return spice.ROOT / "build" / "runs" / f"bench-{corner}" / name


def report_runs():
    """Print the CPU and wall time of every ngspice run so far, and their sums."""
    say("ngspice runs (folder, deck, CPU, wall):")
    for entry in spice.LEDGER:
        say(f"  {entry['folder'].name:22s} {entry['deck']:14s} {entry['cpu']:7.1f} s {entry['wall']:7.1f} s")
    cpu = sum(entry["cpu"] for entry in spice.LEDGER)
    say(f"  {len(spice.LEDGER)} runs, {cpu:.1f} s of ngspice CPU")
    return cpu
