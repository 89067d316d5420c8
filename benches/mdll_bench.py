#!/usr/bin/env python3
"""bromdll block and loop benches"""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from mdll import logic_power, measure, prelude, settle, spice  # noqa: E402
from mdll import loop as two_runs  # noqa: E402
from mdll import sequence as whole  # noqa: E402
from mdll import spur_pair as pair  # noqa: E402
from mdll import model as loop_model  # noqa: E402
from mdll.fit import block_fit, model_figures  # noqa: E402
from mdll.gain import kept_band_bandwidth  # noqa: E402
from mdll.jitter import jitter_budget  # noqa: E402
from mdll.offset import offset_sample  # noqa: E402
from mdll.pump import pump_hold, pump_resume, zero_charge_delays  # noqa: E402, F401
from mdll.ring import (MODEL_LEVELS, VCTRL_LEVELS, band_overlaps, lock_point, low_edge, ring_band,  # noqa: E402, F401
                       ring_bias, ring_table, search_band, tuning_curves)
from mdll.runs import (DECKS, REFERENCE, TARGET_RATIO, WORKERS, BenchError, cpu_seconds, report_runs,  # noqa: E402, F401
                       run_folder, say)
from mdll.sampler import sampler_run  # noqa: E402

# names that the holdover bench and the plots still take from here
from mdll.edges import edge_run, pulse, report_edges, ring_edges, window_edges  # noqa: E402, F401
from mdll.ring import BANDS, WINDOW_LEVELS, plateau_rates  # noqa: E402, F401
from mdll.runs import STEPS_PER_CYCLE  # noqa: E402, F401


def tuning():
    """Full tuning curves at one corner, for the plots; not a signoff bench."""
    corner = spice.corner_from_environment()
    curves = tuning_curves(corner)
    for band, rates in curves.items():
        say(f"ring band {band}: {' '.join(f'{rate / 1e6:7.1f}' for rate in rates)} MHz at vctrl 0.5 to 1.2 V")


def tuning_range():
    """Band ends over the control window and their least overlap at one crossing; not a signoff bench."""
    corner = spice.corner_from_environment()
    say(f"tuning range at {corner['process']}, {corner['vdd']} V, {corner['temp']} C")
    table = ring_table(corner)
    report_runs()
    say(f"band_low_mhz = {table[0][0] / 1e6:.2f}")
    say(f"band_high_mhz = {table[7][-1] / 1e6:.2f}")
    say(f"band_overlap_pct = {min(band_overlaps(table)):.2f}")


def jitter_alone():
    """The jitter budget with the ring table it needs; not a signoff bench."""
    corner = spice.corner_from_environment()
    bias = ring_bias(corner)
    table = ring_table(corner, bias=bias)
    c_int, _ = pump_hold(corner)
    say(f"random jitter estimate {jitter_budget(corner, table, bias, c_int) * 1e12:.3f} ps rms")


def edge_figures():
    """Ring edge runs at bands 0 and 7 with the early flag's set-up and the lead's floor; not a signoff bench."""
    corner = spice.corner_from_environment()
    fref = REFERENCE[corner["name"]]
    bias = ring_bias(corner)
    table = ring_table(corner, levels=WINDOW_LEVELS, bias=bias)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda band: ring_edges(corner, band, table[band], fref, bias), (0, 7)))
    for band, result in zip((0, 7), results):
        report_edges(band, *result)
    report_runs()


def gain_bench():
    """Loop bandwidth at the kept band from C_int, Icp and the ring's gain."""
    corner = spice.corner_from_environment()
    say(f"gain bench at {corner['name']}")
    width = kept_band_bandwidth(corner)
    report_runs()
    say(f"bandwidth_mhz = {width / 1e6:.3f}")


def low_edge_bench():
    """Band 0 at the bottom of the control window."""
    corner = spice.corner_from_environment()
    say(f"low edge bench at {corner['name']}")
    rate = low_edge(corner)
    report_runs()
    say(f"band0_mhz = {rate / 1e6:.2f}")


def blocks(jitter=True):
    """Every block bench at the corner and the model fitted to them; the model's parameters."""
    corner = spice.corner_from_environment()
    say(f"blocks bench at {corner['name']}")
    params, table, printed, _ = block_fit(corner, jitter)
    for name, value in printed.items():
        say(f"{name} = {value}")
    model_figures(corner, params)
    report_runs()
    return params


def offset():
    corner = spice.corner_from_environment()
    seed = os.environ.get("SIGNOFF_SEED") or os.environ.get("MDLL_SEED") or "none"
    say(f"offset bench at {corner['name']}, mismatch seed {seed}")
    started = time.time()
    result = offset_sample(corner)
    report_runs()
    say(f"offset bench: {time.time() - started:.0f} s wall, {cpu_seconds():.0f} s CPU")
    say(f"spe_ps = {abs(result['error']) * 1e12:.3f}")


# loop bench in two runs: the settling run, then the loop on transistors started in lock
# start helpers that the holdover bench takes from here
PRESET_CODES = prelude.PRESET_CODES
preset_code = prelude.preset_code
first_own_edge = prelude.first_own_edge
ring_step = two_runs.ring_step


def operating_start(corner, band, code, vpre):
    """Initial conditions: bias, ring control stage and pump from one operating point."""
    folder = spice.prepare(run_folder("holdover_bias"), corner)
    start, values = prelude.operating_start(folder, band, code, vpre, corner["vdd"])
    say(f"operating point: ibias node {values['xdut.ibias']:.3f} V, v_low {values['xdut.v_low']:.3f} V,"
        f" vp {values['xdut.xring.vp']:.3f} V, vn {values['xdut.xring.vn']:.3f} V; {len(values)} nodes preset")
    return start


def loop():
    corner = spice.corner_from_environment()
    fref = REFERENCE[corner["name"]]
    say(f"loop bench at {corner['name']}, reference {fref / 1e6:.0f} MHz, in two runs")
    started = time.time()

    # settling run in ngspice: lock, band, trim code and vctrl, and the model fitted to its runs
    settled = settle.settling_run(corner, fref)
    band, code, params = settled["band"], settled["code"], settled["params"]
    settling_cpu = sum(settled["cpu"].values())
    say(f"settling run: locked {settled['locked']}, lock at frame {settled['lock_frame']}, {settled['frames']} frames,"
        f" {settled['steps']:.0f} time steps; band {band}, code {code}, vctrl {settled['vctrl']:.4f} V;"
        f" {settling_cpu:.0f} s CPU with its fit runs")
    if not settled["locked"]:
        say("locked = 0")
        raise BenchError("the settling run did not lock and hold, so no transistor run follows")

    # window capture at the kept band, and the step that stays inside it
    window = two_runs.capture(settled)
    step = window["step"]
    if step < two_runs.MEANINGFUL_STEP:
        say(f"the step of {step * 1e12:.1f} ps is under the {two_runs.MEANINGFUL_STEP * 1e12:.0f} ps that can hold the"
            f" model to 20 %, so model_error_pct is given as measured and cannot judge the model here")

    # start of the transistor runs: the settling run's vctrl, the first reference placed a little
    # early of the model's settled detector error, and the frames that the start takes to settle
    vstart = settled["vctrl"]
    rest = two_runs.model_step(params, band, {"vctrl": vstart, "trim": code}, fref, step, frames=1)
    target = two_runs.settled_error(rest) + two_runs.START_ERROR
    beta = loop_model.beta(params, band, fref)
    settle_frames = two_runs.settle_frames(beta, two_runs.SETTLE_ERROR, two_runs.SETTLE_TOLERANCE)
    say(f"transistor runs start at the settling run's vctrl {vstart:.4f} V with the first reference placed for a"
        f" detector error {two_runs.START_ERROR * 1e12:.0f} ps over the model's settled"
        f" {target * 1e12 - two_runs.START_ERROR * 1e12:+.1f} ps; at the model's beta of {beta:.3f} an error of"
        f" {two_runs.SETTLE_ERROR * 1e12:.0f} ps falls under {two_runs.SETTLE_TOLERANCE * 1e12:.0f} ps in"
        f" {settle_frames} frames")
    start = two_runs.transistor_start(corner, fref, band, vstart, window, target)
    costs = [("loop_free", start["cost"])]

    # transistor run at the settled code, then the step later
    folder, marks, cost = two_runs.held_run(corner, fref, "loop_held", band, code, vstart, start, settle_frames,
                                            two_runs.SETTLED_FRAMES, step)
    trimmed = two_runs.held_figures(folder, corner, fref, marks, "loop_held")
    costs.append(("loop_held", cost))

    # transistor run at code 16, then the step earlier
    folder, marks, cost = two_runs.held_run(corner, fref, "loop_held_16", band, 16, vstart, start, settle_frames,
                                            two_runs.UNTRIMMED_FRAMES, -step)
    untrimmed = two_runs.held_figures(folder, corner, fref, marks, "loop_held_16")
    costs.append(("loop_held_16", cost))

    # model's answer to both steps, each from its own run's band, code and vctrl
    steps = []
    for run, figures, shift in (("loop_held", trimmed, step), ("loop_held_16", untrimmed, -step)):
        response = figures["response"]
        model = two_runs.model_step(params, band, response["state"], fref, shift)
        steps.append((response["measured"], model, shift))
        say(f"model against {run}: {two_runs.worst_step_error(steps[-1:]):.2f} % of the {shift * 1e12:+.1f} ps step")

    # lock: the settling run's lock bit, and the transistor run's count and sign
    say(f"loop_held: div32 rose {trimmed['count'][0]} times, {trimmed['count'][1]} expected; correction of the right"
        f" sign {trimmed['correction']['ok']} with the logic locked at code {code} throughout {trimmed['status']['ok']};"
        f" loop_held_16: correction of the right sign {untrimmed['correction']['ok']}; settling run's lock bit held"
        f" {settled['locked']}")
    held = trimmed["response"]["state"]["vctrl"]
    say(f"vctrl: {vstart:.4f} V from the settling run, {held:.4f} V in loop_held before its step,"
        f" {(held - vstart) * 1e3:+.2f} mV")

    # cost of every run
    say(f"settling run in ngspice: {settled['frames']} frames, {settled['steps']:.0f} time steps, {settling_cpu:.0f} s"
        f" CPU with its fit runs (" + ", ".join(f"{name} {cpu:.0f} s" for name, cpu in settled["cpu"].items()) + ")")
    for run, cost in costs:
        say(f"{run}: {cost['frames']:.1f} frames, {cost['steps']:.0f} time steps, {cost['cpu']:.0f} s CPU")
    say(f"transistor runs: {sum(cost['frames'] for _, cost in costs):.1f} frames,"
        f" {sum(cost['cpu'] for _, cost in costs):.0f} s CPU; bench {time.time() - started:.0f} s wall,"
        f" {cpu_seconds():.0f} s CPU")
    report_runs()

    # figures, with the logic core's share of power from OpenSTA
    core = logic_power.core_power(corner["name"], fref)
    say(f"power {(trimmed['power'] + core) * 1e3:.3f} mW from loop_held: macro and the logic's output cells"
        f" {trimmed['power'] * 1e3:.3f} mW from the supply currents, logic core {core * 1e3:.3f} mW as an OpenSTA"
        f" estimate with {logic_power.liberty(corner['name']).name} at ref_clk {fref / 1e6:.0f} MHz")
    figures, left_out = two_runs.loop_figures(settled["locked"], trimmed, untrimmed, steps, core)
    for name, reason in left_out.items():
        say(f"{name} left out: {reason}")
    sources = {
        "locked": "the settling run in ngspice (ring and dividers behavioural, fitted to schematic ring runs) and"
                  " loop_held (schematic)",
        "spe_ps": f"loop_held at code {code} (schematic)", "spe_untrimmed_ps": "loop_held_16 at code 16 (schematic)",
        "count_error": "loop_held (schematic)", "spur_dbc": "loop_held (schematic)",
        "power_mw": "loop_held (schematic) with the logic core's OpenSTA estimate",
        "model_error_pct": "the model fitted in the settling run against loop_held and loop_held_16 (schematic)",
    }
    for name, value in figures.items():
        say(f"{name} from {sources[name]}: {value}")
    for name, value in figures.items():
        say(f"{name} = {value}")


def spur_pair():
    pair.bench(spice.corner_from_environment())


def sequence():
    whole.sequence()


def trim_search():
    whole.trim_search()


# logic bench: the real logic closed around the model at the typical corner's parameters
LOGIC_PARAMETERS = spice.ROOT / "tests" / "cases" / "model_typical.txt"
ACQUISITION_RATES = (75e6, 80e6, 85e6, 90e6, 95e6)
ACQUISITION_SHIFTS = (0.0, 3.3, 6.7, 10.0)
# Cases that need lock before their event run at 75 MHz. The sweep's cold starts cover the
# whole reference range, so a rate that never locks fails there once.
LOCKED_REFERENCE = 75e6
LOGIC_CASES = (
    [(f"acquire_{rate / 1e6:.0f}_{shift:.1f}ns", "cold", rate, (f"+ring_shift={shift}",))
     for rate in ACQUISITION_RATES for shift in ACQUISITION_SHIFTS]
    + [(name, name, None, ()) for name in ("too_fast", "too_slow", "return_slower", "count_reads")]
    + [(name, name, LOCKED_REFERENCE, ()) for name in (
        "gap_in_trim", "never_returns", "residual_plus", "residual_minus", "return_phases",
        "monitor_up_2", "monitor_down_2", "monitor_up_half", "monitor_down_half")]
    + [(name, name, None, ()) for name in ("lor_high_75", "lor_low_75", "lor_high_95", "lor_low_95")]
)


def logic():
    say(f"logic bench with the model at {LOGIC_PARAMETERS.relative_to(spice.ROOT)}")
    if not LOGIC_PARAMETERS.exists():
        raise BenchError(f"{LOGIC_PARAMETERS} is missing")
    loop_model.read_params(LOGIC_PARAMETERS)

    def run(entry):
        label, case, fref, options = entry
        started = time.time()
        try:
            record = loop_model.run_case(LOGIC_PARAMETERS, case, fref, options)
        except loop_model.ModelError as error:
            return label, None, str(error), time.time() - started
        return label, record, "", time.time() - started

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(run, LOGIC_CASES))

    # count failed checks, and every case that did not finish as one more
    failures = 0
    crashed = []
    latencies = []
    missed = false = 0
    for label, record, error, wall in results:
        if record is None:
            say(f"case {label}: did not finish ({error})")
            failures += 1
            crashed.append(label)
            continue
        for name, ok, detail in record["checks"]:
            say(f"case {label}: {name} {'pass' if ok else 'FAIL'}, {detail}")
            failures += 0 if ok else 1
        for note in record["notes"]:
            say(f"case {label}: {note}")
        latencies += record["figures"].get("lor_periods", [])
        missed += int(sum(record["figures"].get("monitor_missed", [0])))
        false += int(sum(record["figures"].get("monitor_false", [0])))
        say(f"case {label}: {wall:.1f} s wall")

    # A monitor case that did not finish counts against its own figure.
    missed += sum(label.endswith("_2") for label in crashed if label.startswith("monitor"))
    false += sum(label.endswith("_half") for label in crashed if label.startswith("monitor"))
    say(f"failures = {failures}")
    say(f"monitor_missed = {missed}")
    say(f"monitor_false = {false}")
    lor_cases = [label for label, case, fref, options in LOGIC_CASES if case.startswith("lor_")]
    if any(label in crashed for label in lor_cases) or len(latencies) != len(lor_cases):
        say("lor_periods is not given: a loss-of-reference case did not return its latency")
    else:
        say(f"lor_periods = {max(latencies):.3f}")
    if crashed:
        raise BenchError(f"{len(crashed)} cases did not finish: {', '.join(crashed)}")


def main():
    parser = argparse.ArgumentParser(description="bromdll benches")
    parser.add_argument("bench", choices=["blocks", "loop", "spur_pair", "sequence", "logic", "offset", "sampler",
                                          "trim_search", "tuning", "jitter", "pump_resume", "edges", "gain", "low_edge",
                                          "range"])
    args = parser.parse_args()
    started = time.time()
    benches = {"blocks": blocks, "loop": loop, "spur_pair": spur_pair, "sequence": sequence, "logic": logic,
               "offset": offset, "trim_search": trim_search, "tuning": tuning,
               "sampler": lambda: sampler_run(spice.corner_from_environment()), "jitter": jitter_alone,
               "pump_resume": lambda: pump_resume(spice.corner_from_environment()), "edges": edge_figures,
               "gain": gain_bench, "low_edge": low_edge_bench, "range": tuning_range}
    try:
        benches[args.bench]()
    except (spice.SimulationError, measure.MeasurementError, loop_model.ModelError, BenchError,
            settle.SettleError) as error:
        say(f"bench {args.bench} failed: {error}")
        return 1
    say(f"bench {args.bench} took {time.time() - started:.0f} s, {cpu_seconds():.0f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
