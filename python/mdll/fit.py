"""Block runs and the model fitted to them"""

import time
from concurrent.futures import ThreadPoolExecutor

from mdll import model as loop_model
from mdll.edges import report_edges, ring_edges
from mdll.jitter import jitter_budget
from mdll.pump import pump_hold, pump_start, trim_figures
from mdll.ring import MODEL_LEVELS, band_overlaps, ring_bias, ring_table
from mdll.runs import REFERENCE, WORKERS, run_folder, say
from mdll.sampler import sampler_run


def block_fit(corner, jitter=False):
    """Every block run at the corner and the model fitted to them.

    Gives the model's parameters, the ring table, the printed figures and the reference-to-rs
    delay at bands 0 and 7.
    """
    fref = REFERENCE[corner["name"]]
    started = time.time()
    bias = ring_bias(corner)
    table = ring_table(corner, levels=MODEL_LEVELS, bias=bias)
    ends = {band: rates[[0, -1]] for band, rates in table.items()}
    overlaps = band_overlaps(table)
    for band, overlap in enumerate(overlaps):
        say(f"overlap of bands {band} and {band + 1}: {overlap:.1f} %")

    # The early flag's set-up runs give the lead's floor, which no row or fit takes, so they
    # run outside CI (bench edges).
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda band: ring_edges(corner, band, ends[band], fref, bias, setup=False), (0, 7)))
    figures = [report_edges(band, *result) for band, result in zip((0, 7), results)]
    say(f"stage 1 runts at bands 0 and 7: {sum(figure['runts'] for figure in figures)}")
    sampled = sampler_run(corner)
    say(f"ring part of the bench: {time.time() - started:.0f} s wall")
    printed = {"band_low_mhz": f"{table[0][0] / 1e6:.2f}", "band_high_mhz": f"{table[7][-1] / 1e6:.2f}",
               "band_overlap_pct": f"{min(overlaps):.2f}"}

    # pump start-up, hold and trim from block runs
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        start, hold = pool.submit(pump_start, corner), pool.submit(pump_hold, corner)
        start, hold = start.result(), hold.result()
    zero = {}
    trim = trim_figures(corner, table, MODEL_LEVELS, zero)
    printed.update({name: f"{value:.2f}" for name, value in {**start, **trim}.items()})

    # estimate random jitter, a row at typical alone
    if jitter and corner["name"] == "typical":
        printed["rj_ps"] = f"{jitter_budget(corner, table, bias, hold[0], MODEL_LEVELS) * 1e12:.3f}"

    # model fitted to this corner's block runs
    params = loop_model.fit(table, MODEL_LEVELS, dict(zip((0, 7), figures)), zero, hold, sampled["offset"],
                            max(start["pump_settle_ns"], start["trim_settle_ns"]) * 1e-9, corner["vdd"],
                            MODEL_LEVELS[0])
    delays = {band: result[1] for band, result in zip((0, 7), results)}
    return params, table, printed, delays


def model_figures(corner, params):
    """Cold start and bandwidth of the model at this corner's parameters."""
    path = loop_model.write_params(params, run_folder("model") / "model_params.txt",
                                   [f"model parameters fitted by the blocks bench at {corner['name']}"])
    say(f"model parameters in {path}")
    for band in (0, 7):
        gains = [loop_model.beta(params, band, fref) for fref in (75e6, 85e6, 95e6)]
        cells = ", ".join("none" if gain is None else f"{gain:.3f}" for gain in gains)
        say(f"model beta at band {band}, 75, 85 and 95 MHz: {cells}")
    width, band, fref, gain = loop_model.loop_bandwidth(params)
    say(f"widest loop bandwidth at band {band}, {fref / 1e6:.1f} MHz: beta {gain:.3f} (model)")
    started = time.time()
    slowest = loop_model.lock_time(path, say=say)
    say(f"model cold starts took {time.time() - started:.1f} s wall")
    say(f"loop_bw_mhz = {width / 1e6:.3f}")
    if slowest is None:
        say("lock_time_us is not given: a model cold start never locked")
    else:
        say(f"lock_time_us = {slowest * 1e6:.3f}")
