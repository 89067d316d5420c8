"""Reference spur at the tracker's pair"""

import time

from mdll import loop as two_runs
from mdll import model as loop_model
from mdll import settle
from mdll.runs import BenchError, cpu_seconds, report_runs, say

# The bench's own references. At slow the search keeps band 7 from 91 MHz (band 7 runs at
# 674.8 MHz at v_low against the search's 682.5 MHz), and there the ring locks in the lowest part
# of its fastest band that the search leaves it, where the starve current is least for the
# output frequency.
PAIR_REFERENCE = {"slow": 91e6, "typical": 85e6, "fast": 75e6}
# measure.reference_spur_dbc needs 16 frames
MEASURED_FRAMES = 16
# held_figures closes the measured stretch on the next reference edge
AFTER_FRAMES = 1
HELD_RUNS = 4
CODES = range(32)
DIRECTIONS = {"higher": 1, "lower": -1}
TABLE_HEAD = "  code  bb frames  majority  spur (dBc)  error at clk_out (ps)"


class SpurPairError(BenchError):
    pass


def majority(flags, frames, steady):
    """The sampler's vote over a run's measured frames, "higher" or "lower".

    A bb frame votes for a lower code. A run with an early or late_first frame, one that had
    not settled, or one whose bb frames are exactly half gives no vote.
    """
    if not (isinstance(frames, int) and frames > 0):
        raise SpurPairError(f"{frames} measured frames cannot hold a majority")
    counts = {name: flags.get(name) for name in ("early", "late_first", "bb")}
    broken = [name for name, count in counts.items() if not (isinstance(count, int) and 0 <= count <= frames)]
    if broken:
        raise SpurPairError(f"the {', '.join(broken)} count is missing or outside 0 to {frames}")
    if counts["early"] or counts["late_first"]:
        raise SpurPairError(f"{counts['early']} early and {counts['late_first']} late_first frames out of {frames}"
                            " leave the sampler without a vote")
    if not steady:
        raise SpurPairError("the run had not settled over its measured frames")
    if 2 * counts["bb"] == frames:
        raise SpurPairError(f"bb was set in exactly half of {frames} frames")
    return "lower" if 2 * counts["bb"] > frames else "higher"


def checked(code, vote):
    """A held run's code and vote, refused unless the code is a trim code and the vote is one."""
    if vote not in DIRECTIONS:
        raise SpurPairError(f"{vote!r} is not a vote")
    if isinstance(code, bool) or not (isinstance(code, int) and code in CODES):
        raise SpurPairError(f"{code!r} is not a trim code")
    return code, vote


def next_code(code, vote):
    """The next trim code to hold, one step in the vote's direction."""
    code, vote = checked(code, vote)
    following = code + DIRECTIONS[vote]
    if following not in CODES:
        raise SpurPairError(f"the sampler votes {vote} at code {code}, which leaves the trim's range")
    return following


def tracker_pair(results):
    """The two codes between which the sampler's majority turns, lower first, or None before it turns.

    results holds (code, vote) for each held run in order. Each run must hold the code after
    the one before it in that one's direction, and the runs stop at the turn.
    """
    results = [checked(code, vote) for code, vote in results]
    if not results:
        raise SpurPairError("no held run to find a pair in")
    for (code, vote), (following, _) in zip(results, results[1:]):
        if following != next_code(code, vote):
            raise SpurPairError(f"code {following} does not follow code {code} voting {vote}")
    votes = [vote for _, vote in results]
    if any(vote != votes[0] for vote in votes[:-1]):
        raise SpurPairError("the majority turned before the last run")
    if votes[-1] == votes[0]:
        return None
    return tuple(sorted(code for code, _ in results[-2:]))


def table_row(code, flags, frames, vote, spur, error):
    return f"  {code:4d}  {flags['bb']:2d} of {frames:<4d} {vote:>8s}  {spur:10.2f}  {error * 1e12:+21.2f}"


def held_code(corner, fref, band, code, vstart, start, settle_frames):
    """One held run at a code from the shared start; its figures, vote and table row."""
    name = f"spur_pair_c{code}"
    folder, marks, cost = two_runs.held_run(corner, fref, name, band, code, vstart, start, settle_frames,
                                            MEASURED_FRAMES, after=AFTER_FRAMES)
    figures = two_runs.held_figures(folder, corner, fref, marks, name)
    frames = marks["step"] - marks["settled"]
    status = figures["status"]

    # refuse a run whose logic left the code, or whose spur is missing
    if not status["ok"] or status["moves"]:
        raise SpurPairError(f"{name}: the logic did not hold code {code} in lock through the run")
    if figures["spur"] is None:
        raise SpurPairError(f"{name}: {frames} measured frames gave no spur")

    # the sampler's vote, with the row printed before a refusal
    try:
        vote = majority(figures["flags"], frames, figures["steady"])
    except SpurPairError as error:
        say(TABLE_HEAD)
        say(table_row(code, figures["flags"], frames, "none", figures["spur"], figures["spe"]))
        raise SpurPairError(f"{name}: no majority at code {code}: {error}") from None
    row = table_row(code, figures["flags"], frames, vote, figures["spur"], figures["spe"])
    say(TABLE_HEAD)
    say(row)
    cost["layout"] = (f"{marks['last']} frames from the first injection, measured from frame {marks['settled']}"
                      f" to {marks['step'] - 1}")
    return {"code": code, "vote": vote, "spur": figures["spur"], "spe": figures["spe"], "row": row, "cost": cost}


def bench(corner):
    """Spur at the two codes where the transistor sampler's majority turns; prints spur_dbc."""
    fref = PAIR_REFERENCE[corner["name"]]
    say(f"spur pair bench at {corner['name']}, reference {fref / 1e6:.0f} MHz")
    started = time.time()

    # settling run, as in the loop bench
    settled = settle.settling_run(corner, fref, at_clamp=True)
    band, code, params = settled["band"], int(settled["code"]), settled["params"]
    say(f"settling run: locked {settled['locked']}, lock at frame {settled['lock_frame']}, band {band}, code {code},"
        f" vctrl {settled['vctrl']:.4f} V; {sum(settled['cpu'].values()):.0f} s CPU with its fit runs")
    if not settled["locked"]:
        raise SpurPairError("the settling run did not lock and hold, so no held run follows")

    # shared start of the held runs
    window = two_runs.capture(settled)
    vstart = settled["vctrl"]
    rest = two_runs.model_step(params, band, {"vctrl": vstart, "trim": code}, fref, window["step"], frames=1)
    target = two_runs.settled_error(rest) + two_runs.START_ERROR
    beta = loop_model.beta(params, band, fref)
    if beta is None:
        raise SpurPairError(f"the fitted model's band {band} cannot reach {8 * fref / 1e6:.0f} MHz")
    settle_frames = two_runs.settle_frames(beta, two_runs.SETTLE_ERROR, two_runs.SETTLE_TOLERANCE)
    say(f"held runs start at vctrl {vstart:.4f} V, settle for {settle_frames} frames at the model's beta of"
        f" {beta:.3f}, and measure {MEASURED_FRAMES} frames")
    start = two_runs.transistor_start(corner, fref, band, vstart, window, target)
    costs = [("loop_free", start["cost"])]

    # held runs from the settled code toward the turn
    results = []
    pair = None
    while pair is None:
        if len(results) == HELD_RUNS:
            raise SpurPairError(f"the sampler's majority did not turn in {HELD_RUNS} held runs from code"
                                f" {results[0]['code']} ({results[0]['vote']} at every code)")
        if results:
            code = next_code(code, results[-1]["vote"])
        result = held_code(corner, fref, band, code, vstart, start, settle_frames)
        results.append(result)
        costs.append((f"spur_pair_c{code}", result["cost"]))
        pair = tracker_pair((entry["code"], entry["vote"]) for entry in results)

    # table, run costs and figures
    say(f"sampler's majority by held code at band {band}, {fref / 1e6:.0f} MHz (schematic):")
    say(TABLE_HEAD)
    for result in results:
        say(result["row"])
    spurs = {result["code"]: result["spur"] for result in results if result["code"] in pair}
    say(f"the tracker's pair is codes {pair[0]} and {pair[1]}, whose spurs are {spurs[pair[0]]:.2f} and"
        f" {spurs[pair[1]]:.2f} dBc")
    for run, cost in costs:
        layout = f" ({cost['layout']})" if "layout" in cost else ""
        say(f"{run}: {cost['frames']:.1f} frames in all{layout}, {cost['steps']:.0f} time steps,"
            f" {cost['cpu']:.0f} s CPU, {cost['wall']:.0f} s wall")
    report_runs()
    say(f"spur pair bench: {time.time() - started:.0f} s wall, {cpu_seconds():.0f} s CPU")
    say(f"pair_low = {pair[0]}")
    say(f"pair_high = {pair[1]}")
    say(f"spur_dbc = {max(spurs.values()):.2f}")
