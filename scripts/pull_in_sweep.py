#!/usr/bin/env python3
"""Acquisition pull-in on the model from preset starts 3 to 15% slow"""

import argparse
import copy
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from mdll import model  # noqa: E402

REFERENCES = (75e6, 85e6, 95e6)
SLOW = (0.03, 0.06, 0.09, 0.12, 0.15)
PHASES = 4
LIMIT = 400


def kept_band(params, fref):
    """The band the search keeps: the fastest that reads at most SEARCH_KEEP counts at v_low."""
    kept = 0
    for band in model.BANDS:
        count = model.SEARCH_WINDOW / model.COUNT_DIVIDER * model.ring_frequency(params, band, params["v_low"]) / fref
        if count < model.SEARCH_KEEP + 1:
            kept = band
    return kept


def with_beta(params, band, fref, beta):
    """Parameters with Icp and the trim currents scaled so that beta at the lock point is as given."""
    scaled = copy.deepcopy(params)
    if beta is not None:
        factor = beta / model.beta(params, band, fref)
        scaled["icp"] = [value * factor for value in scaled["icp"]]
        scaled["trim"] = [[value * factor for value in side] for side in scaled["trim"]]
    return scaled


def slow_vctrl(params, band, fref, slow):
    """Control voltage at which the band runs the given fraction under 8 fref."""
    low, high = params["levels"][0] - 0.5, params["levels"][-1]
    for _ in range(60):
        middle = (low + high) / 2
        if model.ring_frequency(params, band, middle) < model.TARGET_RATIO * fref * (1 - slow):
            low = middle
        else:
            high = middle
    return low


def pull_in(params, fref, slow, beta, shift):
    """Reference cycles in acquisition from one preset start, and whether the run locked."""
    band = kept_band(params, fref)
    scaled = with_beta(params, band, fref, beta)
    options = [f"+band={band}", "+trim=16", f"+vctrl={slow_vctrl(scaled, band, fref, slow):.6f}", "+manual=0",
               "+frames=2000", "+hold=32", "+trace", f"+ring_shift={shift * 1e9:.4f}"]
    record = model.run_with_params(scaled, "preset", fref, options)
    cycles = sum(1 for line in record["text"].splitlines() if line.startswith("trace ") and " step 3 " in line)
    if cycles == 0:
        raise model.ModelError(f"no acquisition step seen at {fref / 1e6:.0f} MHz, {slow * 100:.0f}% slow")
    return cycles, "lock_frame" in record["figures"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", nargs="+", help="model parameter files, one a corner")
    parser.add_argument("--beta", action="append", type=float, default=[],
                        help="beta at the lock point (default: the fitted one, then 0.1)")
    args = parser.parse_args()
    betas = args.beta or [None, 0.1]
    failed = 0
    for path in args.params:
        params = model.read_params(path)
        print(f"{path}: reference cycles in acquisition, worst of {PHASES} ring start shifts, limit {LIMIT}", flush=True)
        for beta in betas:
            for fref in REFERENCES:
                band = kept_band(params, fref)
                label = f"fitted {model.beta(params, band, fref):.3f}" if beta is None else f"{beta:.2f}"
                jobs = [(slow, shift / PHASES / fref) for slow in SLOW for shift in range(PHASES)]
                with ThreadPoolExecutor(max_workers=2) as pool:
                    results = list(pool.map(lambda job: pull_in(params, fref, job[0], beta, job[1]), jobs))
                cells = []
                for slow in SLOW:
                    mine = [result for job, result in zip(jobs, results) if job[0] == slow]
                    worst = max(cycles for cycles, _ in mine)
                    misses = sum(not locked for _, locked in mine)
                    failed += misses
                    cells.append(f"{slow * 100:.0f}%: {worst}" + (f" ({misses} not locked)" if misses else ""))
                print(f"  {fref / 1e6:.0f} MHz, band {band}, beta {label}: " + ", ".join(cells), flush=True)
    print(f"starts not locked: {failed}")


if __name__ == "__main__":
    main()
