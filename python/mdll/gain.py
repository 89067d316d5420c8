"""Loop gain at the kept band"""

import math

from mdll import pump, ring
from mdll.runs import REFERENCE, TARGET_RATIO, BenchError, say

GAIN_CODE = 16


def bandwidth(gain, icp, c_int, fref):
    """-3 dB bandwidth of the loop, which corrects beta of its error a frame, and beta itself.

    gain is the ring's 8-period gain in s/V, icp the pump current in A and c_int in F.
    """
    values = (gain, icp, c_int, fref)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise BenchError(f"gain {gain:.4g} s/V, Icp {icp:.4g} A, C_int {c_int:.4g} F and reference {fref:.4g} Hz"
                         " must all be positive")
    beta = gain * icp / c_int
    if beta >= 1:
        raise BenchError(f"beta {beta:.3f} leaves the loop unstable")
    return -math.log(1 - beta) * fref / (2 * math.pi), beta


def kept_band_bandwidth(corner):
    """Bandwidth at the band that the search keeps for the corner's reference, from its own block runs."""
    fref = REFERENCE[corner["name"]]
    target = TARGET_RATIO * fref
    bias = ring.ring_bias(corner)

    # search the band on every band's rate at v_low
    lows = ring.ring_table(corner, levels=ring.WINDOW_LEVELS[:1], bias=bias)
    band = ring.search_band({band: rates[0] for band, rates in lows.items()}, target)

    # lock point and gain of that band from two plateaus astride the guess from its rate at v_low
    # The band's guessed rates are scaled by its rate at v_low against the guess there, so that
    # a ring faster than the guess does not run again with a finer step. The top of the band is
    # guessed the same way rather than run, because a run of its own costs a tenth of the bench.
    low = lows[band][0]
    scale = low / ring.nominal_rate(corner, band, ring.WINDOW_LEVELS[0])
    spread = (0.85 * min(scale, 1.0), 1.1 * max(scale, 1.0))
    top = scale * ring.nominal_rate(corner, band, ring.WINDOW_LEVELS[-1])
    vctrl, gain = ring.local_lock_point(corner, band, [low, top], target, bias, spread=spread)
    say(f"band {band}: lock at {target / 1e6:.1f} MHz near vctrl {vctrl:.3f} V,"
        f" gain {gain * 1e9:.3f} ns/V over 8 periods")

    # C_int from the held pump, Icp from the charge against delay at the lock point
    c_int, _ = pump.pump_hold(corner)
    icps = {}
    pump.zero_charge_delays(corner, band, fref, [GAIN_CODE], vctrl, icps)
    icp = icps[GAIN_CODE]
    width, beta = bandwidth(gain, icp, c_int, fref)
    say(f"band {band}, {fref / 1e6:.0f} MHz: Icp {icp * 1e6:.2f} uA at code {GAIN_CODE}, C_int {c_int * 1e12:.3f} pF,"
        f" beta {beta:.3f}, loop bandwidth {width / 1e6:.3f} MHz (schematic block runs)")
    return width
