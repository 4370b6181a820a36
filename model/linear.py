"""The loop linearised at one pump current, filter resistance and Kvco, sampled at the reference."""

import control
import numpy as np
from scipy.optimize import brentq

from model.tuning import bank_code, search_codes, tunings


def open_loop(params, current, resistance, kvco):
    """Loop gain from reference-edge error to fb-edge shift, both in seconds.

    The charge of each cycle is current times error, and the loop is sampled once a reference period by
    impulse invariance, so the detector's sampling delay is in the phase.
    """
    total = params.c1 + params.c2_loop
    series = params.c1 * params.c2_loop / total
    tau = params.varactor_tau

    # filter zero and varactor zero over the integrator pair, filter pole and varactor pole
    numerator = current * kvco * np.polymul([resistance * params.c1, 1], [params.fast_gain_ratio * tau, 1])
    denominator = params.ratio * total * np.polymul([resistance * series, 1, 0, 0], [tau, 1])

    # Time is counted in reference periods and the gain is taken out while sampling, because the
    # state-space step inside loses about half a degree of phase when the coefficients are badly scaled.
    period = 1 / params.f_ref
    numerator = numerator / period ** np.arange(len(numerator) - 1, -1, -1)
    denominator = denominator / period ** np.arange(len(denominator) - 1, -1, -1)
    scale = np.abs(numerator).max() / np.abs(denominator).max()
    sampled = control.sample_system(control.tf(numerator / scale, denominator), 1.0, method="impulse")
    return control.tf(scale * sampled.num[0][0], sampled.den[0][0], period)


def margins(loop, gain=1.0):
    """Unity-gain frequency (Hz) and phase margin (deg) of a sampled loop gain, scaled by `gain`."""
    period = loop.dt
    nyquist = np.pi / period
    numerator, denominator = (np.ravel(np.asarray(part[0][0], dtype=float)) for part in (loop.num, loop.den))

    def response(omega):
        z = np.exp(1j * omega * period)
        return gain * np.polyval(numerator, z) / np.polyval(denominator, z)

    grid = np.logspace(3, np.log10(nyquist * 0.999), 400)
    magnitude = np.abs(response(grid))
    falling = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if falling.size != 1:
        raise ValueError(f"the loop gain crosses unity {falling.size} times below Nyquist")
    index = falling[0]
    crossover = brentq(lambda omega: np.log(abs(response(omega))), grid[index], grid[index + 1], xtol=1e-3)
    phase = np.degrees(np.angle(response(crossover)))

    # the phase of a type-II loop starts at -180 degrees, so unwrap into (-360, 0]
    phase = phase - 360 if phase > 0 else phase
    return crossover / (2 * np.pi), 180 + phase


def mode_settings(params, mode):
    """Pump current and filter resistance of a mode: the floor with full R, or the clamp with R wide."""
    if mode == "fallback":
        vb, resistance = params.vb_floor, params.r_filter
    elif mode == "adaptive":
        vb, resistance = params.vb_clamp, params.r_filter_wide
    else:
        raise ValueError(f"unknown mode {mode!r}")
    up = np.interp(vb, params.pump_vb, params.pump_up)
    dn = np.interp(vb, params.pump_vb, params.pump_dn)
    return (up + dn) / 2, resistance


def window_kvco(params):
    """Every local DC slope over the ctrl window of each code that the bank search can leave the loop on."""
    curves = tunings(params)
    slopes = np.concatenate([curves[code].window_slopes(params.window) for code in search_codes(params)])
    if slopes.size == 0 or np.any(slopes <= 0):
        raise ValueError("a tuning curve has no rising segment in the window")
    return slopes


def lock_kvco(params):
    """DC slope where the searched code gives the output frequency with spread off."""
    code = bank_code(params)
    tuning = tunings(params)[code]
    return float(tuning.slope(tuning.ctrl_for(params.ratio * params.f_ref)))


def linear_figures(params):
    """Worst phase margin of each mode over the window, fallback bandwidth at the lock point and the
    largest adaptive bandwidth over the window."""
    figures = {}
    for mode in ("fallback", "adaptive"):
        current, resistance = mode_settings(params, mode)

        # the loop gain is proportional to Kvco, so one loop per mode serves every slope
        unit = open_loop(params, current, resistance, 1.0)
        results = [margins(unit, kvco) for kvco in np.unique(window_kvco(params))]
        bandwidths, phases = np.array(results).T
        figures[f"pm_{mode}_deg"] = float(phases.min())
        figures[f"bw_{mode}_max_mhz"] = float(bandwidths.max() / 1e6)
        figures[f"bw_{mode}_min_mhz"] = float(bandwidths.min() / 1e6)
        lock_bandwidth, _ = margins(unit, lock_kvco(params))
        figures[f"bw_{mode}_lock_mhz"] = float(lock_bandwidth / 1e6)
    figures["bw_fallback_mhz"] = figures["bw_fallback_lock_mhz"]
    figures["bw_adaptive_mhz"] = figures["bw_adaptive_max_mhz"]
    return figures
