"""Offset trim search under mismatch"""

import re

import numpy as np

from mdll import measure, prelude, spice
from mdll.measure import MeasurementError
from mdll.runs import DECKS, REFERENCE, TARGET_RATIO, BenchError, run_folder, say

BITS = 5
MID_CODE = 16

# band that the search keeps on the nominal ring at the corner's reference, and the control
# level of its lock point there; the row is judged at typical only
OFFSET_POINTS = {"typical": (5, 0.625)}

# The zero-charge delay at code 16 moved by 6 ps from a 50th to a 100th of a ring cycle, and by
# 1.3 ps more at a 180th, so the search steps at a 100th.
OFFSET_STEPS = 100
OFFSET_START = 25e-9
OFFSET_FRAMES = 16

# the ring's frame may differ from the reference period by this share under mismatch
FRAME_SPREAD = 0.12

VOTES = {0: "stay", 1: "lower", 2: "past the timeout", 3: "before the opening"}
NUMBER = r"[-+0-9.eE]+"
FRAME_LINE = re.compile(
    rf"^frame (\d+) code (\d+) target ({NUMBER}) delay ({NUMBER}) charge ({NUMBER}) bb ([01]) early ([01])"
    rf" late_first ([01]) clean ([01]) lead ({NUMBER})\s*$")
TRIAL_LINE = re.compile(rf"^trial (\d+) zero ({NUMBER}) vote ([0-3])\s*$")
STARTUP_LINE = re.compile(rf"^startup: frame ({NUMBER}) timeout ({NUMBER})\s*$")
END_LINE = re.compile(r"^search end: frames (\d+) done ([0-2]) final (-?\d+)\s*$")


def _number(text, line):
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"{text!r} is not a number in: {line}") from None


def read_log(text):
    """Startup figures, frames, trials and the end of the search from the deck's log."""
    startup = end = None
    frames, trials = [], []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("startup:"):
            match = STARTUP_LINE.match(line)
            if not match:
                raise MeasurementError(f"startup line cannot be read: {line}")
            startup = {"frame": _number(match[1], line), "timeout": _number(match[2], line)}
        elif line.startswith("frame "):
            match = FRAME_LINE.match(line)
            if not match:
                raise MeasurementError(f"frame line cannot be read: {line}")
            frames.append({"index": int(match[1]), "code": int(match[2]), "target": _number(match[3], line),
                           "delay": _number(match[4], line), "charge": _number(match[5], line), "bb": int(match[6]),
                           "early": int(match[7]), "late_first": int(match[8]), "clean": int(match[9]),
                           "lead": _number(match[10], line)})
        elif line.startswith("trial "):
            match = TRIAL_LINE.match(line)
            if not match:
                raise MeasurementError(f"trial line cannot be read: {line}")
            trials.append({"code": int(match[1]), "zero": _number(match[2], line), "vote": int(match[3])})
        elif line.startswith("search end:"):
            match = END_LINE.match(line)
            if not match:
                raise MeasurementError(f"end line cannot be read: {line}")
            end = {"frames": int(match[1]), "done": int(match[2]), "final": int(match[3])}
    if startup is None or end is None:
        raise MeasurementError("the log holds no startup or no end of the search")
    if [frame["index"] for frame in frames] != list(range(len(frames))) or len(frames) != end["frames"]:
        raise MeasurementError(f"the log holds {len(frames)} frame lines for {end['frames']} frames")
    return {"startup": startup, "frames": frames, "trials": trials, "end": end}


def search(votes):
    """Final code of the logic's five-bit search from the vote of each trial code.

    A trial bit stays unless its trial votes lower. Votes past the timeout (late_first) vote
    higher, and votes before the opening (early) cast none, so both keep the bit.
    """
    decided = 0
    trials = []
    for bit in range(BITS - 1, -1, -1):
        trial = decided | 1 << bit
        if trial not in votes:
            raise MeasurementError(f"no vote for trial code {trial}")
        trials.append(trial)
        if votes[trial] != 1:
            decided = trial
    return decided, trials


def frame_error(out_edges, ref_before, ref_after, cycle):
    """Injected clk_out period less the mean of the other seven, over the frame between two references.

    The injected edge is the first clk_out rise from half a ring cycle after the reference
    edge, as in the loop bench.
    """
    if not ref_after > ref_before:
        raise MeasurementError("the frame's second reference edge does not follow its first")
    injected = measure.injected_edges(out_edges, np.array([ref_before, ref_after]) + cycle / 2, cycle)
    return float(measure.frame_errors(out_edges, injected, -np.inf, np.inf, least=1)[0])


def _column(data, name):
    if name not in data:
        raise MeasurementError(f"the offset record has no column {name}")
    return data[name]


def start_text(values):
    """Initial conditions for the ring's nodes and guesses for the rest, under this deck's names.

    The operating point comes from a smaller deck whose mismatch draws differ from this one's,
    so the bias and pump nodes only guide ngspice to this deck's own operating point.
    """
    lines = []
    for name, value in values.items():
        kind = ".ic" if name in prelude.RING_START else ".nodeset"
        if not name.startswith("xdut."):
            raise MeasurementError(f"operating point node {name} is not inside the macro")
        lines.append(f"{kind} v({name.removeprefix('xdut.')})={value:.6g}\n")
    if not any(line.startswith(".ic") for line in lines):
        raise MeasurementError("the operating point holds none of the ring's nodes")
    return "".join(lines)


def offset_sample(corner):
    """One mismatch sample: the trim search on the sampler, and the error at clk_out at its final code."""
    name = corner["name"]
    if name not in OFFSET_POINTS:
        raise BenchError(f"the offset bench has no lock point for corner {name}")
    band, vring = OFFSET_POINTS[name]
    fref = REFERENCE[name]
    cycle = 1 / (TARGET_RATIO * fref)
    vdd = corner["vdd"]

    # start point of the bias, the ring's control stage and the pump at code 16
    folder = spice.prepare(run_folder("offset"), corner)
    _, values = prelude.operating_start(folder, band, MID_CODE, vring, vdd)
    (folder / "start.spice").write_text(start_text(values))
    say(f"offset at {name}: band {band}, ring held at {vring:.3f} V, reference {fref / 1e6:.0f} MHz;"
        f" operating point with {len(values)} nodes preset")

    # the search, inside one run
    params = {"band": band, "vring": f"{vring:.4f}", "fref": f"{fref:.6g}", "tmax": f"{cycle / OFFSET_STEPS:.4e}",
              "start": f"{OFFSET_START:.4e}", "frames": OFFSET_FRAMES}
    text = spice.run(DECKS / "offset.sp", folder, params)
    log = read_log(text)
    return offset_figures(log, measure.read_wrdata(folder / "offset.data"), vdd, fref)


def offset_figures(log, data, vdd, fref):
    """Check the search in the log against the logic's rule and the record, and give its figures."""
    period = 1 / fref
    cycle = period / TARGET_RATIO
    startup, frames, end = log["startup"], log["frames"], log["end"]
    say(f"startup: ring frame {startup['frame'] * 1e9:.3f} ns against a reference period of {period * 1e9:.3f} ns,"
        f" timeout {startup['timeout'] * 1e12:.1f} ps after fb_g")
    if abs(startup["frame"] - period - startup["timeout"]) > FRAME_SPREAD * period:
        raise BenchError(f"the ring's free frame of {startup['frame'] * 1e9:.3f} ns is more than"
                         f" {FRAME_SPREAD:.0%} from the reference period")

    # frames as the control section saw them
    say("frame code target_ps delay_ps charge_uV bb early late_first")
    for frame in frames:
        say(f"  {frame['index']:2d} {frame['code']:2d} {frame['target'] * 1e12:+7.2f} {frame['delay'] * 1e12:+7.2f}"
            f" {frame['charge'] * 1e6:+8.1f} {frame['bb']} {frame['early']} {frame['late_first']}")
    for trial in log["trials"]:
        say(f"trial code {trial['code']}: zero-charge delay {trial['zero'] * 1e12:+.2f} ps, {VOTES[trial['vote']]}")
    if end["done"] != 1:
        reason = "a frame raised a flag" if end["done"] == 2 else f"it used all {end['frames']} frames"
        raise BenchError(f"the search did not settle, because {reason}")

    # the logic's rule on the same votes
    votes = {trial["code"]: trial["vote"] for trial in log["trials"]}
    final, trials = search(votes)
    if final != end["final"] or trials != [trial["code"] for trial in log["trials"]]:
        raise BenchError(f"the deck's search ended at code {end['final']} after trials"
                         f" {[trial['code'] for trial in log['trials']]}, the logic's rule at {final} after {trials}")
    past = [trial["code"] for trial in log["trials"] if trial["vote"] >= 2]
    if past:
        say(f"trial codes {past} put the zero-charge delay outside the window, where no frame was placed")

    # reference and output edges of the record against the log
    time = _column(data, "time")
    refs = measure.crossings(time, _column(data, "v(ref_in)"), vdd / 2, True)
    if refs.size != len(frames):
        raise MeasurementError(f"the record holds {refs.size} reference edges for {len(frames)} frames")
    ref_g = measure.crossings(time, _column(data, "v(ref_g)"), vdd / 2, True)
    fb_g = measure.crossings(time, _column(data, "v(fb_g)"), vdd / 2, True)
    for frame, ref in zip(frames, refs):
        delay = measure.first_between(ref_g, ref, ref + period / 2) - measure.first_between(fb_g, ref - cycle, ref + period / 2)
        if not abs(delay - frame["delay"]) < 0.2e-12:
            raise MeasurementError(f"frame {frame['index']}: the record gives a delay of {delay * 1e12:+.2f} ps,"
                                   f" the log {frame['delay'] * 1e12:+.2f} ps")

    # A frame's periods start at the previous frame's injection, so both frames must be clean.
    out_edges = measure.crossings(time, _column(data, "v(clk_out)"), vdd / 2, True)
    clean = []
    for index in range(1, len(frames)):
        if frames[index - 1]["clean"] and frames[index]["clean"]:
            frames[index]["error"] = frame_error(out_edges, refs[index - 1], refs[index], cycle)
            clean.append(frames[index])
    if len(clean) < 2:
        raise BenchError(f"only {len(clean)} clean frames follow a clean frame")

    # error at clk_out once the final code has settled
    last = frames[-1]
    if last is not clean[-1]:
        raise BenchError("the settled frame or the one before it raised a flag")
    if last["code"] != end["final"]:
        raise BenchError(f"the last frame is at code {last['code']}, not the final code {end['final']}")
    slope, intercept = np.polyfit([frame["delay"] for frame in clean], [frame["error"] for frame in clean], 1)
    say("error at clk_out by frame (ps): " + " ".join(f"{frame['index']}: {frame['error'] * 1e12:+.1f}" for frame in clean))
    say(f"error at clk_out {slope:.3f} ps per ps of delay and {intercept * 1e12:+.2f} ps at zero delay;"
        f" final code {end['final']} at {last['delay'] * 1e12:+.2f} ps gives {last['error'] * 1e12:+.2f} ps")

    # where the sampler's vote turns, and the ring's and the sampler's shares of the error
    flip = flip_bracket([frame for frame in frames if frame["clean"]])
    say(f"sampler votes lower up to {flip[0] * 1e12:+.2f} ps and stays from {flip[1] * 1e12:+.2f} ps of delay")
    inj = measure.crossings(time, _column(data, "v(inj)"), vdd / 2, True)
    own = measure.crossings(time, _column(data, "v(own)"), vdd / 2, True)
    for frame in clean:
        ref = refs[frame["index"]]
        frame["skew"] = measure.first_between(inj, ref, ref + period / 2) - measure.first_between(own, ref, ref + period / 2)
    shares = error_shares(clean, flip)
    if shares:
        say(f"inj less own at the sampler: {shares['skew_slope']:.3f} ps per ps of delay; the sampler turns at"
            f" {shares['offset'] * 1e12:+.2f} ps of inj less own, and clk_out's error is {shares['ring'] * 1e12:+.2f} ps"
            f" where inj and own coincide")
    return {"final": end["final"], "error": last["error"], "delay": last["delay"], "frames": len(frames),
            "trials": log["trials"], "slope": slope, "intercept": intercept, "flip": flip, "shares": shares}


def error_shares(frames, flip):
    """Sampler's offset (inj less own where its vote turns) and the error at clk_out where inj meets own.

    Returns None when the flip is not bracketed on both sides.
    """
    if not all(np.isfinite(flip)):
        return None
    delays = np.array([frame["delay"] for frame in frames])
    skews = np.array([frame["skew"] for frame in frames])
    errors = np.array([frame["error"] for frame in frames])
    if delays.size < 2 or np.ptp(delays) <= 0 or not np.all(np.isfinite(skews)):
        raise MeasurementError("the sampler's shares need two frames at different delays with both edges")
    skew_slope, skew_zero = np.polyfit(delays, skews, 1)
    error_slope, error_zero = np.polyfit(skews, errors, 1)
    return {"skew_slope": float(skew_slope), "offset": float(skew_zero + skew_slope * np.mean(flip)),
            "ring": float(error_zero)}


def flip_bracket(frames):
    """Latest delay at which the sampler voted lower and earliest at which it voted to stay (inf if none)."""
    if not frames:
        raise MeasurementError("no frames to place the sampler's flip")
    lower = [frame["delay"] for frame in frames if frame["bb"]]
    stay = [frame["delay"] for frame in frames if not frame["bb"]]
    bracket = (max(lower, default=-np.inf), min(stay, default=np.inf))
    if bracket[0] >= bracket[1]:
        raise MeasurementError(f"the sampler voted lower at {bracket[0] * 1e12:+.2f} ps and stayed at"
                               f" {bracket[1] * 1e12:+.2f} ps, out of order")
    return bracket
