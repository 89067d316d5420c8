"""Real-number model: fit, parameter files and runs"""

import math
import os
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from mdll.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[2]
BINARY = ROOT / "build" / "model" / "Vtb_model"
TRIM_POINTS = (0, 8, 16, 24, 31)
BANDS = range(8)
EDGE_BANDS = (0, 7)
EDGE_NAMES = ("lead", "timeout", "early_pump", "late_pump")
TARGET_RATIO = 8
REFERENCE_RANGE = (75e6, 95e6)
COLD_REFERENCE_COUNT = 5
COLD_PHASES = 48
COLD_LIMIT = 20e-6
SEARCH_KEEP = 30
SEARCH_WINDOW = 128
COUNT_DIVIDER = 32
CASE_LIMIT = 1800


class ModelError(RuntimeError):
    pass


# ring table, the same log-linear interpolation as the SystemVerilog model
def ring_frequency(params, band, vctrl):
    levels = params["levels"]
    segment = 0
    while segment < len(levels) - 2 and vctrl > levels[segment + 1]:
        segment += 1
    low, high = params["ring"][band][segment], params["ring"][band][segment + 1]
    share = (vctrl - levels[segment]) / (levels[segment + 1] - levels[segment])
    return low * math.exp(share * math.log(high / low))


def by_band(pair, band):
    return pair[0] + (pair[1] - pair[0]) * band / 7


def lock_vctrl(params, band, target):
    """Control voltage at which one band runs at the target, or None outside the table."""
    levels = params["levels"]
    if not params["ring"][band][0] <= target <= params["ring"][band][-1]:
        return None
    low, high = levels[0], levels[-1]
    for _ in range(60):
        middle = (low + high) / 2
        if ring_frequency(params, band, middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def beta(params, band, fref):
    """Loop gain G Icp / C_int at the lock point of one band, None where the band cannot reach 8 fref."""
    target = TARGET_RATIO * fref
    vctrl = lock_vctrl(params, band, target)
    if vctrl is None:
        return None
    delta = 1e-4
    periods = [TARGET_RATIO / ring_frequency(params, band, vctrl + way * delta) for way in (-1, 1)]
    gain = (periods[0] - periods[1]) / (2 * delta)
    return gain * by_band(params["icp"], band) / params["c_int"]


def loop_bandwidth(params, references=None):
    """Widest -3 dB bandwidth over every band and the reference range, with its band, reference and beta."""
    references = references if references is not None else np.linspace(*REFERENCE_RANGE, 21)
    widest = None
    for band in BANDS:
        for fref in references:
            gain = beta(params, band, fref)
            if gain is None:
                continue
            if not 0 < gain < 1:
                raise ModelError(f"beta {gain:.3f} at band {band}, {fref / 1e6:.1f} MHz leaves the loop unstable")
            width = -math.log(1 - gain) * fref / (2 * math.pi)
            if widest is None or width > widest[0]:
                widest = (width, band, float(fref), gain)
    if widest is None:
        raise ModelError("no band reaches 8 times the reference anywhere in the range")
    return widest


# held pump: C_int from a known charge, leakage from the quiet stretch before it
def hold_figures(time, vctrl, charge_start, charge_width, current):
    """C_int and the leakage current out of vctrl from a held-pump record."""
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if time.ndim != 1 or time.shape != vctrl.shape or time.size < 4:
        raise MeasurementError("time and vctrl must be vectors of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vctrl))) or np.any(np.diff(time) <= 0):
        raise MeasurementError("the held record is not finite or its time does not rise")
    quiet = (charge_start / 6, charge_start * 5 / 6)
    before = charge_start - charge_start / 30
    after = charge_start + charge_width + charge_start / 6
    if time[0] > quiet[0] or time[-1] < after:
        raise MeasurementError("the held record does not span the quiet stretch and the charge")
    values = np.interp([quiet[0], quiet[1], before, after], time, vctrl)
    slope = (values[1] - values[0]) / (quiet[1] - quiet[0])
    rise = values[3] - values[2] - slope * (after - before)
    if rise <= 0:
        raise MeasurementError("vctrl did not rise with the test charge")
    c_int = current * charge_width / rise
    return c_int, -slope * c_int


def fit(table, levels, edges, zero_charge, hold, sampler_offset, bias_start, vdd, v_low):
    """Model parameters from the block benches of one corner.

    table maps band to ring frequencies at levels; edges maps bands 0 and 7 to their window lead,
    timeout and the detector's charge time in early and late frames (early_pump, late_pump), all in
    stage delays; zero_charge maps bands 0 and 7 to (reference, {code: delay}, icp).
    """
    levels = [float(level) for level in levels]
    if len(levels) < 2 or any(b <= a for a, b in zip(levels, levels[1:])):
        raise ModelError("the control levels must rise")
    ring = {}
    for band in BANDS:
        if band not in table or len(table[band]) != len(levels):
            raise ModelError(f"band {band} has no rate at every control level")
        rates = [float(rate) for rate in table[band]]
        if any(rate <= 0 for rate in rates) or any(b <= a for a, b in zip(rates, rates[1:])):
            raise ModelError(f"band {band}'s rate does not rise with vctrl")
        ring[band] = rates
    missing = [band for band in EDGE_BANDS if band not in edges or band not in zero_charge]
    if missing:
        raise ModelError(f"no edge or zero-charge figures at bands {missing}")
    for band in EDGE_BANDS:
        absent = [name for name in EDGE_NAMES if not np.isfinite(edges[band].get(name, float("nan")))]
        if absent:
            raise ModelError(f"band {band} has no {', '.join(absent)}")
    trim = []
    icp = []
    for band in EDGE_BANDS:
        fref, delays, current = zero_charge[band]
        if current <= 0:
            raise ModelError(f"the pump gain at band {band} is not positive")
        absent = [code for code in TRIM_POINTS if code not in delays]
        if absent:
            raise ModelError(f"no zero-charge delay at band {band} for codes {absent}")
        icp.append(float(current))
        trim.append([float(current * delays[code] * fref) for code in TRIM_POINTS])
    c_int, leak = hold
    if c_int <= 0:
        raise ModelError("C_int must be positive")
    return {
        "levels": levels, "ring": ring,
        **{name: [float(edges[band][name]) for band in EDGE_BANDS] for name in EDGE_NAMES},
        "icp": icp, "trim": trim, "c_int": float(c_int), "leak": float(leak),
        "v_low": float(v_low), "vdd": float(vdd),
        "sampler_offset": float(sampler_offset), "bias_start": float(bias_start),
    }


def params_text(params, title=()):
    """Parameter file text, in SI units, read by the model at run time."""
    lines = [f"# {line}" for line in title]
    lines.append(f"levels {len(params['levels'])}")
    lines += [f"level_{index} {level:.6g}" for index, level in enumerate(params["levels"])]
    for band in BANDS:
        lines += [f"ring_b{band}_l{index} {rate:.9g}" for index, rate in enumerate(params["ring"][band])]
    for side, band in enumerate(EDGE_BANDS):
        lines += [f"{name}_b{band} {params[name][side]:.6g}" for name in EDGE_NAMES]
        lines.append(f"icp_b{band} {params['icp'][side]:.6g}")
        lines += [f"trim_b{band}_p{point} {value:.6g}" for point, value in enumerate(params["trim"][side])]
    for name in ("c_int", "leak", "v_low", "vdd", "sampler_offset", "bias_start"):
        lines.append(f"{name} {params[name]:.6g}")
    return "\n".join(lines) + "\n"


def read_params(path):
    """Parameters back from a file; every value must be there once."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split()
        try:
            if len(parts) != 2:
                raise ValueError
            value = float(parts[1])
        except ValueError:
            raise ModelError(f"{path}:{number} is not 'name value'") from None
        if parts[0] in values:
            raise ModelError(f"{path}:{number} repeats {parts[0]}")
        values[parts[0]] = value

    def take(name):
        if name not in values:
            raise ModelError(f"{path} has no {name}")
        return values.pop(name)

    count = int(take("levels"))
    params = {"levels": [take(f"level_{index}") for index in range(count)],
              "ring": {band: [take(f"ring_b{band}_l{index}") for index in range(count)] for band in BANDS}}
    for name in EDGE_NAMES + ("icp",):
        params[name] = [take(f"{name}_b{band}") for band in EDGE_BANDS]
    params["trim"] = [[take(f"trim_b{band}_p{point}") for point in range(len(TRIM_POINTS))] for band in EDGE_BANDS]
    for name in ("c_int", "leak", "v_low", "vdd", "sampler_offset", "bias_start"):
        params[name] = take(name)
    if values:
        raise ModelError(f"{path} holds unknown names {sorted(values)}")
    return params


# model runs
def run_case(params_path, case, fref=None, options=(), binary=BINARY):
    """Run one case of the model testbench; its checks, figures, frames and notes."""
    binary = Path(binary)
    if not binary.exists():
        raise ModelError(f"{binary} is missing; run make model")
    command = [str(binary), f"+params={params_path}", f"+case={case}"]
    if fref is not None:
        command.append(f"+fref={fref:.6e}")
    command += list(options)
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=CASE_LIMIT)
    except subprocess.TimeoutExpired:
        raise ModelError(f"case {case} ran past {CASE_LIMIT} s") from None
    return parse_output(result.stdout + result.stderr, case, result.returncode)


def parse_output(text, case, returncode=0):
    """Checks, figures and frames printed by one case; a case that did not finish raises."""
    record = {"checks": [], "figures": {}, "frames": {}, "notes": [], "text": text}
    finished = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "check" and len(words) >= 4:
                if words[3] not in ("pass", "fail"):
                    raise ValueError
                record["checks"].append((words[2], words[3] == "pass", " ".join(words[4:])))
            elif words[0] == "figure" and len(words) == 3:
                record["figures"].setdefault(words[1], []).append(float(words[2]))
            elif words[0] == "frame" and len(words) == 3:
                record["frames"][int(words[1])] = float(words[2]) * 1e-12
            elif words[0] == "done":
                finished = words[1] == case
            elif words[0] == "note":
                record["notes"].append(" ".join(words[1:]))
        except ValueError:
            raise ModelError(f"case {case} printed a line that cannot be read: {line!r}") from None
    errors = [line for line in text.splitlines() if line.startswith("%Error") or line.startswith("%Fatal")]
    if returncode != 0 or errors or not finished:
        detail = "; ".join(errors[:3]) or f"exit code {returncode}, finished {finished}"
        raise ModelError(f"case {case} did not finish cleanly: {detail}")
    return record


def write_params(params, path, title=()):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(params_text(params, title))
    return path


def cold_references(params, span=REFERENCE_RANGE, count=COLD_REFERENCE_COUNT):
    """Reference frequencies for the cold-start sweep: both ends of the span and band switches between.

    At a switch the fastest band the search can keep reads half a count over SEARCH_KEEP at v_low,
    so its starts keep that band or the next slower one by phase, and the sweep reaches the slowest
    starts that the search can give. Where more switches fall inside the span than there are places,
    those whose slower band starts slowest are taken; where fewer, the widest gaps are split.
    """
    low, high = span
    if count < 2:
        raise ModelError("the cold-start sweep needs at least its two end references")
    switches = []
    for band in range(1, len(BANDS)):
        fref = SEARCH_WINDOW / COUNT_DIVIDER * ring_frequency(params, band, params["v_low"]) / (SEARCH_KEEP + 0.5)
        if low < fref < high:
            slower = 1 - ring_frequency(params, band - 1, params["v_low"]) / (TARGET_RATIO * fref)
            switches.append((slower, fref))
    chosen = [fref for _, fref in sorted(switches, reverse=True)[:count - 2]]
    references = sorted([low, high] + chosen)
    while len(references) < count:
        gaps = [(b - a, index) for index, (a, b) in enumerate(zip(references, references[1:]))]
        width, index = max(gaps)
        references.insert(index + 1, references[index] + width / 2)
    return references


COLD_FIGURES = ("start_shift_ns", "start_phase", "start_band", "start_slow_pct", "acquire_frames", "lock_time_us")


def cold_sweep(params_path, references=None, starts=COLD_PHASES, say=print, runner=None, workers=2):
    """Model cold starts, band search included, over starting phases at each reference.

    Returns one dict a start with the figures in COLD_FIGURES (times in the testbench's units) and
    fref, failed and the failed checks. A start that does not lock, or fails a check, carries a lock
    time over COLD_LIMIT. Output that cannot be read raises.
    """
    runner = runner or run_case
    if references is None:
        references = cold_references(read_params(params_path))
    if int(starts) < 1:
        raise ModelError("the cold-start sweep needs at least one starting phase")

    def one(fref):
        return fref, runner(params_path, "cold_sweep", fref, [f"+phases={int(starts)}"])

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        records = list(pool.map(one, references))

    rows = []
    for fref, record in records:
        figures = record["figures"]
        missing = [name for name in COLD_FIGURES if len(figures.get(name, [])) != int(starts)]
        if missing:
            raise ModelError(f"the cold sweep at {fref / 1e6:.2f} MHz gave no {int(starts)} values of"
                             f" {', '.join(missing)}")
        failed_checks = {}
        for name, ok, detail in record["checks"]:
            head, _, index = name.rpartition("_")
            if not head or not index.isdigit() or int(index) >= int(starts):
                raise ModelError(f"the cold sweep at {fref / 1e6:.2f} MHz printed a check of no start: {name}")
            if not ok:
                failed_checks.setdefault(int(index), []).append(f"{head} ({detail})")
        for index in range(int(starts)):
            row = {name: figures[name][index] for name in COLD_FIGURES}
            row["fref"] = fref
            row["failed"] = failed_checks.get(index, [])
            if row["failed"] and not row["lock_time_us"] > COLD_LIMIT * 1e6:
                raise ModelError(f"start {index} at {fref / 1e6:.2f} MHz failed a check but gave a lock time of"
                                 f" {row['lock_time_us']} us")
            rows.append(row)

        # report each reference
        mine = [row for row in rows if row["fref"] == fref]
        slowest = max(mine, key=lambda row: row["lock_time_us"])
        locked = sum(not row["failed"] for row in mine)
        bands = sorted({int(row["start_band"]) for row in mine})
        say(f"model cold starts at {fref / 1e6:.2f} MHz: {locked} of {len(mine)} locked, slowest"
            f" {slowest['lock_time_us']:.2f} us (ring {slowest['start_shift_ns']:.2f} ns later, phase"
            f" {slowest['start_phase']:+.3f}), bands {', '.join(map(str, bands))} at"
            f" {min(row['start_slow_pct'] for row in mine):.1f} to {max(row['start_slow_pct'] for row in mine):.1f} %"
            f" slow, acquisition up to {max(row['acquire_frames'] for row in mine):.0f} frames")
        for index, row in enumerate(mine):
            if row["failed"]:
                say(f"model cold start at {fref / 1e6:.2f} MHz, ring {row['start_shift_ns']:.2f} ns later (start"
                    f" {index}) failed: " + "; ".join(row["failed"]))
    return rows


def lock_time(params_path, references=None, starts=COLD_PHASES, say=print, runner=None, workers=2):
    """Slowest model cold start to lock over the references and starting phases, in seconds.

    A start that ends in cal_fail, never locks or fails a check counts with a time over COLD_LIMIT.
    references defaults to cold_references of the parameter file, and starts is the number of
    starting phases at each.
    """
    rows = cold_sweep(params_path, references, starts, say, runner, workers)
    slowest = max(rows, key=lambda row: row["lock_time_us"])
    failed = sum(bool(row["failed"]) for row in rows)
    say(f"model cold starts: {len(rows) - failed} of {len(rows)} locked, slowest {slowest['lock_time_us']:.3f} us at"
        f" {slowest['fref'] / 1e6:.2f} MHz, ring {slowest['start_shift_ns']:.2f} ns later, starts"
        f" {min(row['start_slow_pct'] for row in rows):.1f} to {max(row['start_slow_pct'] for row in rows):.1f} % slow")
    return slowest["lock_time_us"] * 1e-6


def run_with_params(params, case, fref, options):
    """Run one case with parameters given as a dict, written to a scratch file, or as a file."""
    if not isinstance(params, dict):
        return run_case(Path(params), case, fref, options)
    with tempfile.TemporaryDirectory(dir=os.environ.get("TMPDIR", "/tmp")) as scratch:
        return run_case(write_params(params, Path(scratch) / "params.txt"), case, fref, options)


def phase_step(params, band, vctrl, trim, fref, step=100e-12, frames=40, settle=64):
    """Per-frame phase error after a reference phase step, from a preset lock on the model.

    params is a parameter dict or file. The error of frame k is the discarded (own) edge's time less
    the injected edge's, in seconds, at the detector; frame 0 is the first frame after the step and
    the four frames before it are returned at keys -4 to -1.
    """
    options = [f"+band={int(band)}", f"+trim={int(trim)}", f"+vctrl={vctrl:.6f}", f"+settle={int(settle)}",
               f"+frames={int(frames)}", f"+step_ps={step * 1e12:.6f}"]
    record = run_with_params(params, "step", fref, options)
    errors = record["frames"]
    expected = list(range(-4, frames))
    if sorted(errors) != expected:
        raise ModelError(f"the step run returned frames {sorted(errors)[:3]}... instead of -4 to {frames - 1}")
    return {frame: errors[frame] for frame in expected}


def preset_vctrl(params, band, fref, error):
    """Control voltage at which one band runs error seconds a frame slower than 8 fref."""
    vlock = lock_vctrl(params, band, TARGET_RATIO * fref)
    if vlock is None:
        raise ModelError(f"band {band} cannot reach {TARGET_RATIO * fref / 1e6:.1f} MHz in the model")
    delta = 1e-4
    periods = [TARGET_RATIO / ring_frequency(params, band, vlock + way * delta) for way in (-1, 1)]
    gain = (periods[0] - periods[1]) / (2 * delta)
    return vlock - error / gain


def settling_run(params, band, vctrl, fref, trim=16, manual=False, frames=1000, hold=32):
    """The sequence from a preset band and control voltage on the model, until lock has held for hold frames.

    With manual false the sequencer's own trim search starts from trim. Returns the figures
    lock_frame, lock_us, final_trim, final_band, final_vctrl and end_frame, and the checks.
    """
    options = [f"+band={int(band)}", f"+trim={int(trim)}", f"+vctrl={vctrl:.6f}", f"+manual={int(manual)}",
               f"+frames={int(frames)}", f"+hold={int(hold)}"]
    record = run_with_params(params, "preset", fref, options)
    figures = {name: values[-1] for name, values in record["figures"].items()}
    return figures, record["checks"]
