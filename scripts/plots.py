#!/usr/bin/env python3
"""bromdll plots"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import mdll_bench  # noqa: E402
from mdll import measure, prelude, spice  # noqa: E402


def tuning(runs, output):
    """Ring frequency against vctrl for every band at every corner, from the blocks bench runs."""
    corners = [name for name in ("slow", "typical", "fast") if (runs / f"bench-{name}").is_dir()]
    if not corners:
        raise SystemExit(f"no blocks bench runs under {runs}")
    figure, axes = plt.subplots(1, len(corners), figsize=(4 * len(corners), 3.6), sharey=True)
    axes = np.atleast_1d(axes)
    for axis, corner in zip(axes, corners):
        # one run a control level, every band stepped inside it
        vdd = spice.corners()[corner]["vdd"]
        columns = [mdll_bench.plateau_rates(runs / f"bench-{corner}" / f"ring_tune_v{level:.2f}", vdd)
                   for level in mdll_bench.VCTRL_LEVELS]
        for band in mdll_bench.BANDS:
            rates = np.array([column[band] for column in columns])
            axis.plot(mdll_bench.VCTRL_LEVELS, rates / 1e6, marker=".", label=f"band {band}")
        axis.axhspan(600, 760, color="0.9", zorder=0)
        axis.set_title(f"{corner} (schematic)")
        axis.set_xlabel("vctrl (V)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("ring frequency (MHz)")
    axes[-1].legend(fontsize=6, loc="upper left")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def lock(folder, output):
    """Control voltage, output period and the logic's codes through a loop run."""
    data = measure.read_wrdata(folder / "loop.data")
    signals = measure.read_vcd(folder / "loop.vcd")
    time = data["time"]
    vdd = float(np.max(data["v(ref_in)"]))
    edges = measure.crossings(time, data["v(clk_out)"], vdd / 2)
    changes = prelude.word_changes(signals, prelude.TRIM_BITS)
    lock_rises = measure.rises(signals["lock_d"])

    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    step = max(1, time.size // 20000)
    axes[0].plot(time[::step] * 1e6, data["v(xdut.vctrl)"][::step], linewidth=0.6)
    axes[0].set_ylabel("vctrl (V)")
    axes[1].plot(edges[1:] * 1e6, np.diff(edges) * 1e12, ".", markersize=1)
    axes[1].set_ylabel("output period (ps)")
    periods = np.diff(edges) * 1e12
    axes[1].set_ylim(0.8 * np.percentile(periods, 1), 1.2 * np.percentile(periods, 99))
    times = [change[0] * 1e6 for change in changes] + [time[-1] * 1e6]
    codes = [change[1] for change in changes]
    axes[2].step(times[:-1], codes, where="post")
    axes[2].set_ylabel("trim code")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        for rise in lock_rises:
            axis.axvline(rise * 1e6, color="tab:green", linewidth=0.8)
        axis.grid(True, linewidth=0.3)
    status = "green: lock" if lock_rises.size else "lock never set"
    axes[0].set_title(f"closed loop on transistors (schematic), typical; {status}")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def phase_noise(folder, output):
    """Phase noise by source from the jitter budget's written results."""
    data = measure.read_wrdata(folder / "phase_noise.data")
    frequency = data.pop("frequency")
    figure, axis = plt.subplots(figsize=(6, 4))
    for name, values in data.items():
        style = {"color": "black", "linewidth": 1.6} if name == "total" else {"linewidth": 1.0}
        axis.semilogx(frequency, values, label=name.replace("_", " "), **style)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_title("estimated phase noise at the output, typical (schematic)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description="bromdll plots")
    parser.add_argument("kind", choices=["tuning", "lock", "phase_noise"])
    parser.add_argument("source", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args()
    print(f"plotting {args.kind} from {args.source}", flush=True)
    {"tuning": tuning, "lock": lock, "phase_noise": phase_noise}[args.kind](args.source, args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
