"""Loop bench in two runs"""

import time

import numpy as np

from mdll import holdover, measure, prelude, registers, spice
from mdll import model as loop_model
from mdll.runs import DECKS, TARGET_RATIO, BenchError, cpu_seconds, run_folder, say

# transistor runs, in reference frames from the first injected edge
# The logic runs the full trim counts here, so its tracker casts 64 votes a move and holds the
# code through every frame of a run; the settling run uses the short counts.
START_ERROR = 12e-12
# The settled frames start once an error of SETTLE_ERROR would have decayed under
# SETTLE_TOLERANCE at the model's loop gain. It covers the start's own error and a settled
# vctrl about 25 ps a frame off the transistor loop's (2.4 mV at 10.4 ns/V at typical).
SETTLE_ERROR = 30e-12
SETTLE_TOLERANCE = 3e-12
SETTLED_FRAMES = 16
UNTRIMMED_FRAMES = 9
STEP_BEFORE = 4
STEP_AFTER = 8
CORRECTION_PS = 3
SETTLED_PS = 15
# The error at clk_out must move less than this from the first four settled frames to the last
# four, so that their mean lies within about a tenth of the specification's 25 ps of its end.
STEADY_DRIFT = 5e-12
# A step under this cannot hold the model to the specification's 20 %, because the detector
# error of a settled transistor run still moves by about 2 ps from frame to frame.
MEANINGFUL_STEP = 10e-12
# The transistor runs step at most a hundredth of a ring cycle. At a fiftieth the fast corner's
# detector error moved by 3 ps from frame to frame and settled 4 ps away, from the step alone.
HELD_STEPS_PER_CYCLE = 100
# The model starts its step from the transistor run's vctrl and settles to its own lock point
# at the run's code first, which lies up to 3 mV away; in 64 frames it still drifted by 1 ps a
# frame at fast, and in 256 it has stopped.
MODEL_SETTLE = 256
FREE_FRAMES = 1.3
REFERENCE_DELAY = 2e-9
REFERENCE_EDGE = 100e-12
# The prelude's fast clock runs at 125 ps, which carries the logic to lock with the full trim
# counts in about 70 ns. It must stay longer than the logic's 100 ps output delay, because the
# prelude's sampler answers the trim code that the logic puts out.
LOGIC_PERIOD = 125e-12


class LoopError(BenchError):
    pass


def ring_step(fref):
    """Largest time step: a fiftieth of a ring cycle."""
    return 1 / (TARGET_RATIO * fref) / 50


def held_step(fref):
    """Largest time step of the transistor runs, which measure errors of a few ps."""
    return 1 / (TARGET_RATIO * fref) / HELD_STEPS_PER_CYCLE


def settle_frames(beta, error, tolerance):
    """Frames for a start error to decay under tolerance at a loop gain beta a frame."""
    if not (0 < beta < 1 and np.isfinite(beta)):
        raise LoopError(f"a loop gain of {beta} a frame does not settle")
    if not (tolerance > 0 and np.isfinite(error)):
        raise LoopError(f"error {error} and tolerance {tolerance} must be finite and the tolerance positive")
    if abs(error) <= tolerance:
        return 0
    return int(np.ceil(np.log(tolerance / abs(error)) / np.log(1 - beta)))


def correction(errors, vctrl, settle, threshold, spread_limit):
    """Whether the loop corrects each frame's error with the right sign, and whether it has settled.

    errors holds the detector error fb_g - ref_g of each frame (positive when the ring's own
    edge comes late, so the ring runs slow) and vctrl the control voltage at each frame's
    reference edge, one more than the errors. The frames from settle on give the settled error.
    The sign is right when every earlier frame whose error lies threshold or more from it moves
    vctrl against it (a slow ring speeds up), there are two such frames, and the error from
    settle on stays under the largest earlier one. The loop is steady when the frames from
    settle on lie within spread_limit of each other and within half the largest earlier error
    of their mean.
    """
    errors = np.asarray(errors, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if errors.ndim != 1 or vctrl.shape != (errors.size + 1,):
        raise LoopError("vctrl must hold one value more than the frame errors")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(vctrl))):
        raise LoopError("errors or vctrl hold a value that is not finite")
    if not 1 <= settle <= errors.size - 4:
        raise LoopError(f"{errors.size} frames leave no settled stretch after {settle}")
    if not (threshold > 0 and spread_limit > 0):
        raise LoopError(f"threshold {threshold} and spread_limit {spread_limit} must be positive")

    settled = float(errors[settle:].mean())
    early = errors[:settle] - settled
    moved = np.diff(vctrl)[:settle]
    judged = np.abs(early) >= threshold
    wrong = int(np.count_nonzero(judged & (np.sign(moved) != np.sign(early))))
    largest = float(early[np.argmax(np.abs(early))])
    left = float(np.abs(errors[settle:] - settled).max())
    spread = float(np.ptp(errors[settle:]))
    ok = bool(wrong == 0 and np.count_nonzero(judged) >= 2 and left < abs(largest))
    steady = bool(spread < spread_limit and left < abs(largest) / 2)
    return {"ok": ok, "steady": steady, "settled": settled, "first": float(early[0]), "largest": largest,
            "judged": int(judged.sum()), "wrong": wrong, "left": left, "spread": spread,
            "moved": float(vctrl[settle] - vctrl[0])}


def drift(errors, frames=4):
    """Mean of the last frames less the mean of the first, over a stretch of frame errors."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 * frames:
        raise LoopError(f"a drift over {frames} frames at each end needs {2 * frames} frames")
    if not np.all(np.isfinite(errors)):
        raise LoopError("a frame error is not finite")
    return float(errors[-frames:].mean() - errors[:frames].mean())


def edge_count(edges, start, stop):
    """Rising edges of a divided clock inside start <= t < stop."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise LoopError("edges must be a vector of finite times")
    if not stop > start:
        raise LoopError(f"window {start} to {stop} s is empty")
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def early_room(zero, bound, gap):
    """Time from the sampler's zero back to the earliest reference that the table run saw inject.

    The early bound lies halfway across the gap between the latest early window and the
    earliest injected one, so the room is counted from the injected window alone.
    """
    if not all(np.isfinite((zero, bound, gap))) or gap < 0:
        raise LoopError("the sampler's zero, the early bound or the gap that bounds it is missing")
    return zero - (bound + gap / 2)


def step_size(room, timeout):
    """Largest reference step inside the window's capture: half the room before the early bound, half the timeout."""
    if not (np.isfinite(room) and np.isfinite(timeout)):
        raise LoopError("the room before the early bound or the timeout is missing")
    if room <= 0:
        raise LoopError(f"the sampler's zero lies {-room * 1e12:.1f} ps before the earliest reference that injected")
    if timeout <= 0:
        raise LoopError(f"the timeout {timeout * 1e12:.1f} ps is not positive")
    return min(room / 2, timeout / 2)


def capture(settled):
    """The window's capture at the kept band from the settling run's table run, the step inside it
    and the detector error of each injected row, which places the first reference."""
    figures = settled["capture"]
    names = ("lead_ps", "timeout_ps", "early_bound_ps", "early_resolution_ps", "sampler_zero_ps")
    missing = [name for name in names if not np.isfinite(figures.get(name, float("nan")))]
    if missing:
        raise LoopError(f"the settling run gave no {', '.join(missing)}")
    lead, timeout, bound, gap, zero = (figures[name] * 1e-12 for name in names)
    room = early_room(zero, bound, gap)
    step = step_size(room, timeout)
    table = settled["params"].get("injection")
    if not table:
        raise LoopError("the settling run's model holds no injection rows")
    rows = [(row["reference"], table["window_fb_g"] - row["ref_g"]) for row in table["rows"]]
    say(f"window capture at band {settled['band']}: the sampler turns at a reference {zero * 1e12:+.1f} ps from the"
        f" ring's own fb rise, the earliest that injected came at {(bound + gap / 2) * 1e12:+.1f} ps (early bound"
        f" {bound * 1e12:+.1f} ps, within {gap * 1e12:.1f}), so {room * 1e12:.1f} ps of room; timeout"
        f" {timeout * 1e12:.1f} ps, lead {lead * 1e12:.1f} ps; reference steps of {step * 1e12:.1f} ps (the settling"
        f" run's ring edge runs, schematic)")
    return {"room": room, "timeout": timeout, "lead": lead, "zero": zero, "step": step, "rows": rows}


def first_rise(own, window, target):
    """Reference rise that gives the target detector error on the ring's own fb rise, and the error it aims at.

    Between two neighbouring table rows that span the target the reference's time is taken on
    the line through them. Outside them a reference that comes later by some time gives a
    detector error smaller by as much, from the row nearest the target, but the move from that
    row stays inside the window's capture, as a step does.
    """
    rows = sorted(window["rows"])
    if not rows or not np.all(np.isfinite(np.asarray(rows, dtype=float))):
        raise LoopError("the table rows that place the first reference are missing or broken")
    if not (np.isfinite(own) and np.isfinite(target) and window["step"] > 0):
        raise LoopError("the placement of the first reference is missing a figure")
    for (early, high), (late, low) in zip(rows, rows[1:]):
        if low <= target <= high and low < high:
            return own + early + (high - target) / (high - low) * (late - early), target
    reference, error = min(rows, key=lambda row: abs(row[1] - target))
    later = float(np.clip(error - target, -window["step"], window["step"]))
    return own + reference + later, error - later


def reference_text(fref, vdd, first, count, shifts=None):
    """PWL reference whose rises cross half the supply at first and a period apart, with 100 ps
    edges; shifts maps an edge index to the time that edge and every later one move by."""
    period = 1 / fref
    shifts = shifts or {}
    points = [(0.0, 0.0)]
    moved = 0.0
    for index in range(count):
        moved += shifts.get(index, 0.0)
        rise = first + index * period + moved
        half = REFERENCE_EDGE / 2
        points += [(rise - half, 0.0), (rise + half, vdd), (rise + period / 2 - half, vdd),
                   (rise + period / 2 + half, 0.0)]
    # Edge times keep 1 fs of resolution; six digits would round them by up to 0.5 ps.
    text = " ".join(f"{at:.9e} {level:g}" for at, level in points)
    return f"vref ref_source 0 pwl({text})\n"


def held_deck(corner, fref, name, band, code, vstart, start, reference, cycles, stop):
    """One run of the transistor loop deck with the logic's prelude; its folder, steps and CPU."""
    folder = spice.prepare(run_folder(name), corner)
    first, text = reference
    (folder / "reference.spice").write_text(text)
    (folder / "prelude.txt").write_text(prelude.prelude_text(fref, first, cycles, LOGIC_PERIOD))
    # The tracker starts one code up, so that its third step, after which it counts as in
    # lock, lands on the code.
    registers.write_source(folder / "registers.txt", registers.preset_writes(band, code + 1, short=False),
                           prelude.REGISTER_PERIOD, prelude.REGISTER_START)
    # The pump sees the run's code from the start: the prelude's tracker steps across the code
    # inside the run's first frames, and a step at a carry (15 to 16) moves vctrl by 0.6 mV.
    logic, outputs = prelude.logic_text(code, trim=code)
    (folder / "logic.spice").write_text(logic)
    (folder / "start.spice").write_text(start)
    (folder / "record.spice").write_text("eprvcd " + " ".join(outputs + ["sel"]) + " > loop.vcd\n")
    library = spice.ROOT / "build" / "cosim" / "mdll_logic.so"
    if not library.exists():
        raise LoopError(f"{library} is missing; run make cosim")

    cpu = cpu_seconds()
    started = time.time()
    text = spice.run(DECKS / "loop_held.sp", folder, {
        "fref": fref, "tstop": f"{stop:.9e}", "tstep": f"{held_step(fref):.4e}", "vstart": f"{vstart:.5f}",
        "cosim_lib": f'"{library}"'})
    cost = {"frames": stop * fref, "steps": spice.printed(text, "Accepted timepoints"),
            "cpu": cpu_seconds() - cpu, "wall": time.time() - started}
    say(f"{name}: {cost['frames']:.1f} frames, {cost['steps']:.0f} time steps ({cost['steps'] / cost['frames']:.0f}"
        f" a frame), {cost['cpu']:.0f} s CPU ({cost['cpu'] / cost['frames']:.1f} s a frame), {cost['wall']:.0f} s wall")
    return folder, cost


def prelude_cut(fref, band, code):
    """Fast cycles of the logic's prelude that hand the macro a locked tracker at code, from the logic alone."""
    if not 0 <= code < 31:
        raise LoopError(f"trim code {code} leaves the prelude's tracker no code above it")
    folder = run_folder(f"loop_logic_c{code}")
    cycles, moment, votes = prelude.prelude_cycles(folder, fref, band, code, short=False, preset=code + 1,
                                                   fast=LOGIC_PERIOD)
    say(f"logic alone at code {code}: lock and the tracker at code {code} at {moment * 1e9:.2f} ns, with"
        f" {votes} of its next block's votes cast; the prelude stops after {cycles} fast cycles")
    return cycles


def transistor_start(corner, fref, band, vstart, window, target):
    """Operating point and reference placement that both transistor runs share.

    A run without reference finds the ring's own fb rise in the first window after injection
    starts. The reference is placed there so that the detector sees the target error in that
    first frame, from the detector error of the settling run's table rows against the
    reference's time, but no further from a row than the step inside the window's capture.
    """
    period = 1 / fref
    vdd = corner["vdd"]
    folder = spice.prepare(run_folder("loop_operating_point"), corner)
    start, values = prelude.operating_start(folder, band, 16, vstart, vdd)
    say(f"operating point at band {band}, code 16, vctrl {vstart:.4f} V: ibias node {values['xdut.ibias']:.3f} V,"
        f" v_low {values['xdut.v_low']:.3f} V, vp {values['xdut.xring.vp']:.3f} V, vn {values['xdut.xring.vn']:.3f} V;"
        f" {len(values)} nodes preset")

    # injection time from the logic alone, then the ring's own edge after it
    signals = prelude.logic_alone(run_folder("loop_logic_start"), fref, band, 16, prelude.PRELUDE_CYCLES,
                                  short=False, preset=17, fast=LOGIC_PERIOD)
    enable = measure.rises(signals["inj_en_d"])
    if enable.size != 1:
        raise LoopError(f"the logic raised inj_en {enable.size} times in its prelude")
    loads = [moment for moment, code in prelude.word_changes(signals, prelude.TRIM_BITS) if code == 17]
    if not loads:
        raise LoopError("the logic never loaded its trim code in the prelude")
    load = loads[0]
    stop = float(enable[0]) + FREE_FRAMES * period
    free, cost = held_deck(corner, fref, "loop_free", band, 16, vstart, start, (REFERENCE_DELAY, "vref ref_source 0 0\n"),
                           prelude.PRELUDE_CYCLES, stop)

    # Give the held runs this run's operating point as a guess. They start from the same initial
    # conditions, and the gmin steps that found it took 45 to 50 s of CPU a run.
    guess = holdover.initial_solution((free / "loop_held.log").read_text(errors="replace"), prelude.SOURCE_NODES)
    fixed = set(values) | {"xdut.vctrl"}
    start += "".join(f".nodeset v({node})={value:.6g}\n" for node, value in guess.items() if node not in fixed)
    data = measure.read_wrdata(free / "loop.data")
    on, opening, own = prelude.first_own_edge(data, vdd)
    kick = np.interp([on - 1e-9, opening], data["time"], data["v(xdut.vctrl)"])

    # reference rises on a grid that puts one where the detector sees the target error
    placed, aimed = first_rise(own, window, target)
    first = placed - np.floor((placed - REFERENCE_DELAY) / period) * period
    index = int(round((placed - first) / period))
    say(f"run without reference: injection on at {on * 1e9:.3f} ns, first window opens at {opening * 1e9:.3f} ns,"
        f" fb rises in it at {own * 1e9:.3f} ns; vctrl {kick[0]:.5f} V before the pump came on and {kick[1]:.5f} V"
        f" at the opening; first injected reference rise at {placed * 1e9:.3f} ns, edge {index}, for a detector"
        f" error of {aimed * 1e12:+.1f} ps against a target of {target * 1e12:+.1f} ps;"
        f" the logic loads each run's own trim code at {load * 1e9:.2f} ns")
    return {"start": start, "first": first, "injected": index, "cost": cost}


def held_run(corner, fref, name, band, code, vstart, start, settle, settled, step=0.0, after=STEP_AFTER):
    """Transistor run at one code: the prelude to lock, settled frames, then a reference step.

    Frames count from the first injected reference edge. The logic takes the macro's pins at the
    handover frame, the settled stretch starts settle frames in and not before the handover, and
    the reference moves by step after it, for after frames. held_figures reads one frame after
    the settled stretch at least, and STEP_AFTER frames after a step.
    """
    if after < (STEP_AFTER if step else 1):
        raise LoopError(f"{after} frames after the settled stretch are too few for a step of {step * 1e12:+.1f} ps")
    period = 1 / fref
    cycles = prelude_cut(fref, band, code)
    first, index = start["first"], start["injected"]
    switch = prelude.switch_time(fref, first, cycles, LOGIC_PERIOD)
    handover = int(np.floor((switch - first) / period)) + 1 - index
    begin = max(settle, handover)
    step_at = begin + settled
    last = step_at + after
    reference = reference_text(fref, corner["vdd"], first, index + last + 1, {index + step_at: step})
    stop = first + (index + last - 0.25) * period + step
    folder, cost = held_deck(corner, fref, name, band, code, vstart, start["start"], (first, reference), cycles, stop)
    marks = {"first": first + index * period, "handover": handover, "settled": begin, "step": step_at,
             "last": last, "switch": switch, "shift": step, "code": code, "band": band, "cycles": cycles}
    return folder, marks, cost


def logic_status(signals, marks, end):
    """The logic's lock, trim and loss of lock from the handover to the end of a run."""
    moved = measure.rises(signals["sel"])
    if moved.size != 1:
        raise LoopError(f"the logic's inputs changed over {moved.size} times")
    switch = float(moved[0])
    changes = [(moment, code) for moment, code in prelude.word_changes(signals, prelude.TRIM_BITS) if moment > switch]
    status = {"switch": switch, "lock": measure.level_at(signals["lock_d"], switch),
              "trim": measure.word_from_vcd(signals, prelude.TRIM_BITS, switch),
              "lock_end": measure.level_at(signals["lock_d"], end), "moves": changes,
              "lol": [float(moment) for moment in measure.rises(signals["lol_d"])]}
    status["ok"] = (status["lock"] == 1 and status["trim"] == marks["code"] and status["lock_end"] == 1
                    and not status["lol"])
    return status


def frame_flags(time, data, edges, vdd):
    """Early, late_first and bb as the logic samples them at each reference edge: counts of frames set."""
    return {name: int(np.count_nonzero(np.interp(edges, time, data[f"v({name})"]) > vdd / 2))
            for name in ("early", "late_first", "bb")}


def divided_count(div32, inject_start, period, frames):
    """div32 rises in a whole number of its periods, starting midway between two of them."""
    div32 = np.asarray(div32, dtype=float)
    if frames % 4 or frames < 4:
        raise LoopError(f"{frames} frames are not a whole number of div32 periods")
    after = div32[div32 > inject_start]
    if after.size == 0:
        raise LoopError("div32 never rose after the first injection")
    start = float(after[0]) - 2 * period
    return edge_count(div32, start, start + frames * period), frames * TARGET_RATIO // 32


def held_figures(folder, corner, fref, marks, name):
    """Handover, correction, settled error, flags, count, spur and power, and the step response of one run.

    The spur and power need SETTLED_FRAMES settled frames and are left out of a shorter stretch.
    """
    period = 1 / fref
    ring = period / TARGET_RATIO
    vdd = corner["vdd"]
    data = measure.read_wrdata(folder / "loop.data")
    signals = measure.read_vcd(folder / "loop.vcd")
    t = data["time"]
    run = f"{name} (transistor run, schematic)"

    # logic at the handover and after it
    status = logic_status(signals, marks, float(t[-1]))
    moves = ", ".join(f"{code} at {moment * 1e9:.2f} ns" for moment, code in status["moves"]) or "none"
    say(f"{run}: logic on the macro's pins from {status['switch'] * 1e9:.2f} ns, frame {marks['handover']}, with"
        f" lock {status['lock']} and trim {status['trim']}; tracker steps after it: {moves}; lock at the end"
        f" {status['lock_end']}; loss of lock {', '.join(f'{x * 1e9:.2f} ns' for x in status['lol']) or 'never'}")

    # reference, detector and output edges from the first injected reference edge on
    edges = {node: measure.crossings(t, data[f"v({node})"], vdd / 2)
             for node in ("clk_out", "ref_in", "xdut.ref_g", "xdut.fb_g", "div32")}
    refs = edges["ref_in"][edges["ref_in"] > marks["first"] - period / 4][:marks["last"]]
    if refs.size != marks["last"]:
        raise LoopError(f"{name}: {refs.size} reference edges after the first injection, {marks['last']} expected")
    detector = measure.detector_errors(refs, edges["xdut.ref_g"], edges["xdut.fb_g"], period / 2, ring / 2)
    out_edges = edges["clk_out"]
    inject = measure.injected_edges(out_edges, refs + ring / 2, ring)
    injected = out_edges[inject]

    # correction from the start, up to the step
    begin, step_at = marks["settled"], marks["step"]
    vctrl = np.interp(refs[:step_at + 1], t, data["v(xdut.vctrl)"])
    corrected = correction(detector[:step_at], vctrl, begin, CORRECTION_PS * 1e-12, SETTLED_PS * 1e-12)
    say(f"{run}: detector error {corrected['first'] * 1e12:+.1f} ps from its settled {corrected['settled'] * 1e12:+.1f} ps"
        f" at the first injection, at most {corrected['largest'] * 1e12:+.1f} ps before frame {begin} and"
        f" {corrected['left'] * 1e12:.1f} ps from frame {begin} on (spread {corrected['spread'] * 1e12:.1f} ps);"
        f" vctrl moved against the error in {corrected['judged'] - corrected['wrong']} of {corrected['judged']} frames"
        f" over {CORRECTION_PS} ps off, {corrected['moved'] * 1e3:+.2f} mV in all; right sign {corrected['ok']},"
        f" steady from frame {begin} {corrected['steady']}")
    say("  detector error fb_g - ref_g by frame (ps): " + " ".join(f"{value * 1e12:+.1f}" for value in detector[:step_at]))
    say("  vctrl at each reference edge (mV): " + " ".join(f"{value * 1e3:.2f}" for value in vctrl))

    # settled stretch: error at clk_out and flags
    start, stop = injected[begin], injected[step_at] - ring / 2
    spe, frames = measure.static_phase_error(out_edges, inject, start, stop)
    errors = measure.frame_errors(out_edges, inject, injected[0], stop)
    flags = frame_flags(t, data, refs[begin:step_at], vdd)
    moved = drift(errors[-frames:])
    steady = corrected["steady"] and abs(moved) < STEADY_DRIFT
    say(f"{run}: static phase error {spe * 1e12:+.2f} ps at clk_out over frames {begin} to {step_at - 1}"
        f" ({frames} injected periods at code {marks['code']}), which moved {moved * 1e12:+.1f} ps from their first"
        f" four to their last four; steady {steady}; early {flags['early']}, late_first {flags['late_first']} and"
        f" bb {flags['bb']} in those {step_at - begin} frames")
    say("  injected period less the other seven by frame (ps): " + " ".join(f"{value * 1e12:+.1f}" for value in errors))

    # spur and power over the same frames
    spur = power = None
    if step_at - begin >= SETTLED_FRAMES:
        spur = measure.reference_spur_dbc(out_edges, period, start, stop)
        supply = data["i(vdda)"] + data["i(vddl)"]
        power = measure.average_power(t, supply, vdd, start, stop)
        say(f"{run}: spur {spur:.2f} dBc and macro power {power * 1e3:.3f} mW with the logic's output cells"
            f" over frames {begin} to {step_at - 1}")

    # ring cycles on div32 from the first injection
    count = divided_count(edges["div32"], injected[0], period, 4 * (marks["last"] // 4))
    say(f"{run}: div32 rose {count[0]} times in {4 * (marks['last'] // 4)} frames from the first injection,"
        f" {count[1]} expected")

    # detector error by frame around the step
    response = None
    if marks["shift"]:
        step_time = refs[step_at] - period / 2
        response = measure.step_response(refs, edges["xdut.ref_g"], edges["xdut.fb_g"], step_time, STEP_BEFORE,
                                         STEP_AFTER, period / 2, ring / 2)
        before = (t > refs[step_at - STEP_BEFORE]) & (t < refs[step_at])
        state = {"vctrl": float(np.mean(data["v(xdut.vctrl)"][before])), "trim": marks["code"]}
        say(f"{run}: reference step of {marks['shift'] * 1e12:+.1f} ps at frame {step_at}, vctrl {state['vctrl']:.4f} V"
            f" before it; detector error fb_g - ref_g by frame (ps):")
        say("  " + " ".join(f"{frame}:{value * 1e12:+.1f}" for frame, value in response.items()))

        # Flags of the windows from the step on, each read at the next reference edge and the
        # last at the end of the run, show whether the step left the window's capture.
        after = frame_flags(t, data, np.append(refs[step_at + 1:], t[-1]), vdd)
        say(f"{run}: early {after['early']} and late_first {after['late_first']} in the {marks['last'] - step_at}"
            f" frames from the step")
        response = {"measured": response, "state": state, "flags": after}
    return {"status": status, "correction": corrected, "spe": spe, "spe_frames": frames, "spur": spur,
            "power": power, "flags": flags, "count": count, "response": response, "steady": steady, "drift": moved}


def worst_step_error(pairs):
    """The largest model error over steps, each given as (measured, model, step), in percent of its step."""
    pairs = list(pairs)
    if not pairs:
        raise LoopError("no step to hold the model against")
    return max(measure.response_error_pct(measured, model, step) for measured, model, step in pairs)


def captured(runs):
    """Whether every step stayed inside the window's capture: no early or late_first frame after it."""
    return all(run["response"]["flags"]["early"] == 0 and run["response"]["flags"]["late_first"] == 0
               for run in runs)


def loop_figures(locked, trimmed, untrimmed, steps, core):
    """The loop bench's figures from the settling run's lock, both transistor runs and the steps,
    and the reason for each figure left out.

    A run that was not steady over its settled frames gives no error, spur or step figure, so
    that their rows fail rather than take the tail of its start, and a step that left the
    window's capture gives no step figure.
    """
    counted, expected = trimmed["count"]
    figures = {"locked": int(bool(locked) and counted == expected and trimmed["correction"]["ok"]
                             and trimmed["status"]["ok"]),
               "count_error": abs(counted - expected)}
    left_out = {}
    if trimmed["steady"]:
        figures["spe_ps"] = f"{abs(trimmed['spe']) * 1e12:.3f}"
        figures["spur_dbc"] = f"{trimmed['spur']:.2f}"
    else:
        left_out.update(dict.fromkeys(("spe_ps", "spur_dbc"), "loop_held had not settled"))
    if untrimmed["steady"]:
        figures["spe_untrimmed_ps"] = f"{abs(untrimmed['spe']) * 1e12:.3f}"
    else:
        left_out["spe_untrimmed_ps"] = "loop_held_16 had not settled"
    if not (trimmed["steady"] and untrimmed["steady"]):
        left_out["model_error_pct"] = "a run had not settled before its step"
    elif not captured((trimmed, untrimmed)):
        left_out["model_error_pct"] = "a step left the window's capture"
    else:
        figures["model_error_pct"] = f"{worst_step_error(steps):.2f}"
    figures["power_mw"] = f"{(trimmed['power'] + core) * 1e3:.3f}"
    return figures, left_out


def model_step(params, band, state, fref, step, frames=STEP_AFTER):
    """The model's detector error by frame for the same signed step from the same band, trim and vctrl,
    from STEP_BEFORE frames ahead of it."""
    response = loop_model.phase_step(params, band, state["vctrl"], state["trim"], fref, step, frames,
                                     settle=MODEL_SETTLE, before=STEP_BEFORE)
    say(f"model's answer to the {step * 1e12:+.1f} ps step from band {band}, code {state['trim']}, vctrl"
        f" {state['vctrl']:.4f} V (ps):")
    say("  " + " ".join(f"{frame}:{value * 1e12:+.1f}" for frame, value in response.items()))
    return response


def settled_error(response):
    """Mean detector error of a step response over the frames before the step."""
    ahead = [value for frame, value in response.items() if frame < 0]
    if not ahead or not np.all(np.isfinite(ahead)):
        raise LoopError("the response holds no finite frame before the step")
    return float(np.mean(ahead))
