"""Whole sequence on transistors"""

import os
import time

import numpy as np

from mdll import logic_power, measure, prelude, registers, spice
from mdll.edges import report_edges, ring_edges
from mdll.fit import block_fit
from mdll.loop import model_step, ring_step
from mdll.pump import zero_charge_delays
from mdll.ring import MODEL_LEVELS, VCTRL_LEVELS, lock_point, ring_band, ring_bias, ring_table, search_band
from mdll.runs import DECKS, REFERENCE, TARGET_RATIO, BenchError, cpu_seconds, run_folder, say

# loop run in reference frames from reset
# Lock came between frames 175 and 208 in typical runs before the 40 uA bias core, which ends
# acquisition about 13 frames later, so the typical run keeps 30 frames beyond the sequence and
# one tracker cycle, and the phase step follows. A whole sequence at slow or fast takes longer
# than half of the bench's limit, so those corners run the start of it only.
RESET = 5e-9
REFERENCE_DELAY = 2e-9
REGISTER_PERIOD = 10e-9
SEQUENCE_FRAMES = {"typical": 275, "slow": 60, "fast": 60}
SEARCH_FRAMES = {True: 370, False: 860}
STEP_PHASE = 100e-12
STEP_BEFORE = 4
STEP_AFTER = 16
UNTRIMMED_FRAMES = 16
TRACK_FRAMES = {True: 16, False: 64}
PHASE_ERROR = 200e-12
SETTLED_PS = 15
STEP = {"acquisition": 3, "trim": 4, "track": 5}
BITS = {
    "trim": [f"trim{bit}_d" for bit in range(4, -1, -1)],
    "count": [f"count{bit}_d" for bit in range(12, -1, -1)],
    "step": [f"step{bit}_d" for bit in range(2, -1, -1)],
}


def ring_path(corner, band, rates, fref, bias):
    """The ring's path term at one band, from its edge runs with the reference placed."""
    window = np.array([rates[0], rates[-1]])
    figures = report_edges(band, *ring_edges(corner, band, window, fref, bias, setup=False))
    return figures["path_ps"] * 1e-12


def loop_start(corner, fref):
    """Band by the search's rule, the lock point of that band and the preset control voltage."""
    target = TARGET_RATIO * fref
    bias = ring_bias(corner)
    lows = ring_table(corner, levels=MODEL_LEVELS, bias=bias)
    band = search_band({band: rates[0] for band, rates in lows.items()}, target)
    rates = ring_band(corner, band, VCTRL_LEVELS, bias)
    vlock, gain = lock_point(rates, target)
    vpre = vlock - PHASE_ERROR / gain
    say(f"band {band}: {' '.join(f'{rate / 1e6:.1f}' for rate in rates)} MHz at vctrl 0.5 to 1.2 V;"
        f" lock near vctrl {vlock:.3f} V, gain {gain * 1e9:.2f} ns/V over 8 periods;"
        f" preset {vpre:.3f} V for a {PHASE_ERROR * 1e12:.0f} ps error a frame")
    return bias, band, rates, vlock, vpre


def reference_source(fref, vdd, edges, step_at=None, step=0.0, first=REFERENCE_DELAY):
    """PWL reference with 100 ps edges, as pulse() gives them, whose edges from step_at on come step later."""
    period = 1 / fref
    points = [(0.0, 0.0)]
    for index in range(edges):
        rise = first + index * period + (step if step_at is not None and index >= step_at else 0.0)
        points += [(rise, 0.0), (rise + 100e-12, vdd), (rise + period / 2, vdd), (rise + period / 2 + 100e-12, 0.0)]
    # Edge times keep 1 fs of resolution; six digits would round them by up to 0.5 ps.
    text = " ".join(f"{at:.9e} {level:g}" for at, level in points)
    return f"vref ref_source 0 pwl({text})\n"


def loop_run(corner, fref, name, band, code, vpre, frames, manual=True, short=True, step_at=None):
    """Closed loop on transistors with the logic co-simulated from reset; the run folder and its figures.

    The bias, the ring's control stage and the pump start from their operating point at vpre,
    and nothing holds vctrl afterwards. With step_at, the reference edges from that one on come
    STEP_PHASE later.
    """
    period = 1 / fref
    tstop = RESET + frames * period
    folder = spice.prepare(run_folder(name), corner)
    (folder / "reference.spice").write_text(
        reference_source(fref, corner["vdd"], frames + 1, step_at, STEP_PHASE))
    library = spice.ROOT / "build" / "cosim" / "mdll_logic.so"
    if not library.exists():
        raise BenchError(f"{library} is missing; run make cosim")
    registers.write_source(folder / "registers.txt", registers.preset_writes(band, code, short, manual),
                           REGISTER_PERIOD, RESET + REGISTER_PERIOD)
    start, values = prelude.operating_start(folder, band, 16, vpre, corner["vdd"])
    (folder / "start.spice").write_text(start)
    params = {
        "fref": fref, "tstop": tstop, "tstep": ring_step(fref), "vpre": f"{vpre:.4f}",
        "reset": RESET, "cosim_lib": f'"{library}"',
    }
    started = time.time()
    before = cpu_seconds()
    text = spice.run(DECKS / "loop.sp", folder, params)
    wall = time.time() - started
    cpu = cpu_seconds() - before

    # solver counts from ngspice's own statistics
    points = spice.printed(text, "Transient timepoints")
    accepted = spice.printed(text, "Accepted timepoints")
    rejected = spice.printed(text, "Rejected timepoints")
    iterations = spice.printed(text, "Total iterations")
    say(f"loop run {name}: {frames} frames, {accepted:.0f} time steps ({accepted / frames:.1f} a frame),"
        f" {rejected:.0f} rejected, {iterations / points:.2f} Newton iterations a point;"
        f" {wall:.0f} s wall, {cpu:.0f} s CPU, {1e3 * cpu / accepted:.1f} ms CPU a step")
    step_time = REFERENCE_DELAY + step_at * period if step_at is not None else None
    figures = loop_figures(folder, corner, fref, code, step_time, short)
    figures.pop("steps")
    return folder, figures


def step_figures(folder, corner, fref, step_at):
    """Detector error of each frame around the reference phase step, and the loop's state before it."""
    period = 1 / fref
    signals = measure.read_vcd(folder / "loop.vcd")
    data = measure.read_wrdata(folder / "loop.data")
    step_time = REFERENCE_DELAY + (step_at - 0.5) * period
    t = data["time"]
    half = corner["vdd"] / 2
    edges = {name: measure.crossings(t, data[f"v({node})"], half)
             for name, node in (("ref", "ref_in"), ("ref_g", "xdut.ref_g"), ("fb_g", "xdut.fb_g"))}
    response = measure.step_response(edges["ref"], edges["ref_g"], edges["fb_g"], step_time, STEP_BEFORE,
                                     STEP_AFTER, period / 2, period / TARGET_RATIO / 2)
    before = (t > step_time - STEP_BEFORE * period) & (t < step_time)

    # state of the loop over the frames before the step
    state = {"vctrl": float(np.mean(data["v(xdut.vctrl)"][before])),
             "trim": measure.word_from_vcd(signals, BITS["trim"], step_time),
             "lock": measure.level_at(signals["lock_d"], step_time)}
    say(f"reference phase step of {STEP_PHASE * 1e12:.0f} ps (later) at {step_time * 1e6:.3f} us, lock {state['lock']},"
        f" vctrl {state['vctrl']:.4f} V, trim code {state['trim']}; detector error fb_g - ref_g by frame (ps):")
    say("  " + " ".join(f"{frame}:{value * 1e12:+.1f}" for frame, value in response.items()))
    late = late_first_frames(signals, step_time, step_time + STEP_AFTER * period)
    say(f"  late_first frames after the step: {late}")
    return response, state


def late_first_frames(signals, start, stop):
    """Frames in which late passed instead of the reference, from the logic's input."""
    rises = measure.rises(signals["late_first_d"])
    count = int(np.count_nonzero((rises > start) & (rises <= stop)))
    return count + measure.level_at(signals["late_first_d"], start)


def step_start(signals, step):
    """Time at which the sequencer first enters a step, or None."""
    for moment, value in prelude.word_changes(signals, BITS["step"]):
        if value == step:
            return moment
    return None


def loop_figures(folder, corner, fref, preset, step_time=None, short=True):
    """Figures of one closed-loop run from its analog record and the logic's status.

    A figure that the run cannot give (no trim step, no count word) is left out and said so,
    so that its row fails.
    """
    period = 1 / fref
    data = measure.read_wrdata(folder / "loop.data")
    signals = measure.read_vcd(folder / "loop.vcd")
    figures = {"steps": data["time"].size, "locked": 0}

    # edges at the output
    half = corner["vdd"] / 2
    t = data["time"]
    end = t[-1] if step_time is None else step_time
    cycle = 2 * TRACK_FRAMES[short] * period
    out_edges = measure.crossings(t, data["v(clk_out)"], half)
    ref_edges = measure.crossings(t, data["v(ref_in)"], half)
    ref_edges = ref_edges[ref_edges < end]
    ring_period = period / TARGET_RATIO
    trim_start = step_start(signals, STEP["trim"])
    start, stop = end - cycle - 2 * period, end - 2 * period

    if trim_start is None:
        final = measure.word_from_vcd(signals, BITS["step"], end)
        late = late_first_frames(signals, start, stop)
        say(f"the sequencer is still in step {final} at the end of the run and never started the trim,"
            f" so neither static phase error is measured and lock is 0; late_first frames in the last"
            f" {round(cycle / period)} frames: {late}")
    else:
        # injected edges from the untrimmed frames on
        first = trim_start - (UNTRIMMED_FRAMES + 1) * period
        ref_edges = ref_edges[(ref_edges > first) & (ref_edges + 1.5 * ring_period < out_edges[-1])]
        inject = measure.injected_edges(out_edges, ref_edges + ring_period / 2, ring_period)

        # untrimmed error over the last frames of acquisition, at mid-scale
        untrimmed = trim_start - UNTRIMMED_FRAMES * period
        if measure.word_from_vcd(signals, BITS["trim"], untrimmed) != 16:
            raise BenchError("the trim was not at mid-scale before the trim step")
        spe_untrimmed, frames_untrimmed = measure.static_phase_error(out_edges, inject, untrimmed, trim_start)
        say(f"untrimmed static phase error {spe_untrimmed * 1e12:+.2f} ps over {frames_untrimmed} frames,"
            f" late_first frames {late_first_frames(signals, untrimmed, trim_start)}")
        figures["spe_untrimmed_ps"] = f"{abs(spe_untrimmed) * 1e12:.3f}"

        # lock and the trimmed error over whole tracker cycles
        trims = prelude.word_changes(signals, BITS["trim"])
        codes = " ".join(f"{code}@{moment * 1e6:.3f}us" for moment, code in trims if moment < end)
        say(f"trim step at {trim_start * 1e6:.3f} us; trim codes {codes}")
        lock_rises = measure.rises(signals["lock_d"])
        lock_rises = lock_rises[lock_rises < end]
        lol_rises = measure.rises(signals["lol_d"])
        lol_rises = lol_rises[lol_rises < end]
        if lock_rises.size == 0:
            say("the logic never set lock")
        else:
            start = float(lock_rises[0])
            whole = int((end - 2 * period - start) // cycle)
            if whole < 1:
                raise BenchError(f"lock at {start * 1e6:.3f} us, less than one tracker cycle before the run's"
                                 f" end at {end * 1e6:.3f} us")
            stop = start + whole * cycle
            held = measure.level_at(signals["lock_d"], end) == 1 and lock_rises.size == 1
            settled = measure.phase_settled(out_edges, inject, start, stop, SETTLED_PS * 1e-12)
            late_frames = late_first_frames(signals, start, stop)
            figures["locked"] = int(held and settled and lol_rises.size == 0 and late_frames == 0)
            say(f"lock at {start * 1e6:.3f} us; held {held}, phase settled within {SETTLED_PS} ps {settled},"
                f" loss of lock {lol_rises.size > 0}, late_first frames {late_frames};"
                f" measured over {whole} tracker cycles")
        spe, frames_trimmed = measure.static_phase_error(out_edges, inject, start, stop)
        say(f"trimmed static phase error {spe * 1e12:+.2f} ps over {frames_trimmed} frames; preset code {preset}")
        figures["spe_ps"] = f"{abs(spe) * 1e12:.3f}"

    # last count word
    valid = measure.rises(signals["count_valid_d"])
    valid = valid[valid < end]
    if valid.size == 0:
        say("the counter never returned a word in the run, so count_error is not measured")
    else:
        count = measure.word_from_vcd(signals, BITS["count"], float(valid[-1]) + period / 2)
        say(f"last count {count} of 32")
        figures["count_error"] = abs(count - 32)

    # spur and power over the same frames
    try:
        figures["spur_dbc"] = f"{measure.reference_spur_dbc(out_edges, period, start, stop):.2f}"
    except measure.MeasurementError as error:
        say(f"spur_dbc is not measured: {error}")
    # The logic's output cells alone draw next to nothing while no code changes, so both
    # supplies are summed before the power is taken.
    supply = data["i(vdda)"] + data["i(vddl)"]
    measured = measure.average_power(t, supply, corner["vdd"], start, stop)
    say(f"spur and power from {start * 1e6:.3f} to {stop * 1e6:.3f} us")

    # add the logic core's share from OpenSTA
    core = logic_power.core_power(corner["name"], fref)
    power = measured + core
    say(f"power {power * 1e3:.3f} mW: macro and the logic's output cells {measured * 1e3:.3f} mW from the"
        f" supply currents, logic core {core * 1e3:.3f} mW as an OpenSTA estimate on the mapped netlist"
        f" with {logic_power.liberty(corner['name']).name} at ref_clk {fref / 1e6:.0f} MHz"
        f" and div32 {fref / 4e6:.2f} MHz")
    figures["power_mw"] = f"{power * 1e3:.3f}"
    return figures


def sequence():
    """The whole sequence on transistors from the preset start, with the logic co-simulated; outside CI."""
    corner = spice.corner_from_environment()
    fref = REFERENCE[corner["name"]]
    say(f"sequence run at {corner['name']}, reference {fref / 1e6:.0f} MHz")

    # The model's phase step needs the whole block fit in this run, so the comparison runs only
    # with MDLL_MODEL_STEP=1.
    whole = corner["name"] == "typical"
    compare = whole and os.environ.get("MDLL_MODEL_STEP") == "1"
    params = block_fit(corner)[0] if compare else None

    # preset band, control voltage and trim code, from block runs
    bias, band, rates, vlock, vpre = loop_start(corner, fref)
    path = ring_path(corner, band, rates, fref, bias)
    delays = zero_charge_delays(corner, band, fref, prelude.PRESET_CODES, vlock)
    code = prelude.preset_code(delays, path)
    say("zero-charge delay " + ", ".join(f"{c}: {d * 1e12:+.1f} ps" for c, d in delays.items())
        + f"; ring path term {path * 1e12:+.1f} ps; preset trim code {code}")

    # closed loop on transistors with the logic co-simulated, then a reference phase step
    frames = SEQUENCE_FRAMES[corner["name"]]
    if not whole:
        say(f"the run stops after {frames} frames, before the sequence ends, so it gives neither lock nor the phase step")
        folder, figures = loop_run(corner, fref, "loop", band, code, vpre, frames)
    elif not compare:
        say("the run ends after the sequence, with no phase step and no comparison with the model")
        folder, figures = loop_run(corner, fref, "loop", band, code, vpre, frames)
    else:
        step_at = frames
        folder, figures = loop_run(corner, fref, "loop", band, code, vpre, step_at + STEP_AFTER + 1, step_at=step_at)
        measured, state = step_figures(folder, corner, fref, step_at)
        model = model_step(params, band, state, fref, STEP_PHASE, STEP_AFTER)
        figures["model_error_pct"] = f"{measure.response_error_pct(measured, model, STEP_PHASE):.2f}"
    for name, value in figures.items():
        say(f"{name} = {value}")


def trim_search():
    """The sequencer's own five-bit search from code 16, then the tracker to lock; outside CI."""
    corner = spice.corner_from_environment()
    fref = REFERENCE[corner["name"]]
    short = os.environ.get("TRIM_STEP", "1") == "1"
    frames = int(os.environ.get("SEARCH_FRAMES", SEARCH_FRAMES[short]))
    say(f"trim search at {corner['name']}, reference {fref / 1e6:.0f} MHz,"
        f" {'short' if short else 'full'} trim counts, {frames} frames")
    bias, band, rates, vlock, vpre = loop_start(corner, fref)
    folder, figures = loop_run(corner, fref, "trim_search", band, 16, vpre, frames, manual=False, short=short)
    for name, value in figures.items():
        say(f"{name} = {value}")
