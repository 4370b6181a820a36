"""Runs of the stepped loop: relock after a frequency step, spread depth, and the reference phase step."""

import math

import numpy as np

from kentri.spread import spread_depth
from model.divider import SPREAD_CENTRE, SPREAD_HALF
from model.linear import linear_figures
from model.loop import Loop
from model.tuning import bank_code, tunings

RELOCK_STEP = 17.5e6
RELOCK_TOLERANCE = 20e-6
RELOCK_LIMIT = 40e-6
SETTLED_TAIL = 2e-6
SPREAD_SETTLE = 1500
SPREAD_AVERAGE = 1e-6

# the lock detector's eight equal windows of 256 reference cycles
LOCK_CYCLES = 8 * 256


def cycle_frequencies(loop, cycles, **changes):
    """Step the loop and return the end time of each step and the mean output frequency over it."""
    times = np.empty(cycles)
    phases = np.empty(cycles + 1)
    starts = np.empty(cycles)
    phases[0] = loop.phase
    for index in range(cycles):
        starts[index] = loop.time
        loop.step(**changes)
        times[index] = loop.time
        phases[index + 1] = loop.phase
    return times, np.diff(phases) / (times - starts)


def settled_loop(params, mode, frequency, code=None, **options):
    """A loop sitting at the given oscillator frequency with the filter and varactor bias at rest, on the
    code that the bank search chooses for it unless one is given."""
    code = bank_code(params, frequency) if code is None else code
    ctrl = tunings(params)[code].ctrl_for(frequency)
    return Loop(params, code, fallback=(mode == "fallback"), ctrl=ctrl, **options)


def relock_time(params, mode, step=RELOCK_STEP, code=None):
    """Time for the output to stay within 20 ppm of 3.5 GHz when the loop starts at rest 17.5 MHz off.

    Both signs are run and the slower is returned. A loop that has not stayed within the tolerance
    for 2 us by 40 us gives infinity.
    """
    target = params.ratio * params.f_ref
    code = bank_code(params) if code is None else code
    worst = 0.0
    for sign in (1, -1):
        loop = settled_loop(params, mode, target + sign * step, code=code)
        start = loop.time
        times, frequencies = np.empty(0), np.empty(0)
        while True:
            chunk_times, chunk_frequencies = cycle_frequencies(loop, 250)
            times = np.concatenate([times, chunk_times])
            frequencies = np.concatenate([frequencies, chunk_frequencies])
            outside = np.nonzero(np.abs(frequencies / target - 1) > RELOCK_TOLERANCE)[0]
            last = times[outside[-1]] if outside.size else start
            if times[-1] - last >= SETTLED_TAIL:
                worst = max(worst, last - start)
                break
            if times[-1] - start > RELOCK_LIMIT:
                return math.inf
    return worst


def spread_run(params, mode, code=None, settle=SPREAD_SETTLE):
    """Output frequency of each reference cycle with spread on, from rest at the top of the triangle,
    after `settle` cycles, over one whole triangle and one averaging window. The code is the one that
    the bank search chooses for the middle of the triangle unless one is given.

    In adaptive mode V_B runs free until the lock detector would first declare lock, and is pinned
    from then on as the sequencer does with spread on, before the settling cycles start.
    """
    code = bank_code(params, SPREAD_CENTRE * params.f_ref) if code is None else code
    loop = settled_loop(params, mode, params.ratio * params.f_ref, code=code, spread=True)
    loop.triangle.position = SPREAD_HALF
    average_cycles = int(math.ceil(SPREAD_AVERAGE * params.f_ref))
    if mode == "adaptive":
        cycle_frequencies(loop, LOCK_CYCLES)
        loop.fallback = True
    cycle_frequencies(loop, settle)
    return cycle_frequencies(loop, 2 * SPREAD_HALF + average_cycles + 1)


def spread_depth_pct(params, mode, code=None):
    times, frequencies = spread_run(params, mode, code=code)
    period = 2 * SPREAD_HALF / params.f_ref
    return float(100 * spread_depth(times, frequencies, period, window=SPREAD_AVERAGE).depth)


def phase_step_response(params, mode, state, step_s, cycles):
    """Reference-sampled phase error (fb edge minus reference edge, s) of each cycle after the reference
    edges move `step_s` later, with the first cycle after the step first.

    `state` gives the measured start: `ctrl` (V), and optionally `code` (the searched code by default),
    `vb` (V, the floor by default), `push_vb` (V, the V_B that the push side has reached, vb by default),
    `c1` and `varactor` (V, ctrl by default), `wide`, `phase_error`
    (s, before the step, 0 by default) and `frequency_error` (the output frequency over 28 times the
    reference, minus 1, as measured over the first cycles; 0 by default). The frequency error is held by
    an offset on the tuning curve, so that the model starts with the same error at the same ctrl.
    """
    code = state.get("code", bank_code(params))
    loop = Loop(params, code, fallback=(mode == "fallback"), ctrl=state["ctrl"], vb=state.get("vb"))
    loop.c1 = state.get("c1", loop.ctrl)
    loop.varactor = state.get("varactor", loop.ctrl)
    loop.push_vb = state.get("push_vb", loop.vb)
    if "wide" in state:
        loop.wide = bool(state["wide"])
    wanted = (1 + state.get("frequency_error", 0.0)) * params.ratio * params.f_ref
    loop.frequency_offset = wanted - loop.frequency()

    loop.ref_offset = step_s
    loop.set_phase_error(state.get("phase_error", 0.0) - step_s)

    errors = np.empty(cycles)
    for index in range(cycles):
        ref_edge = loop.cycle * loop.period + loop.ref_offset
        fb_edge = loop.step()
        if math.isnan(fb_edge):
            raise RuntimeError(f"no fb edge within half a period of reference edge {index}")
        errors[index] = fb_edge - ref_edge
    return errors


def figures(params):
    """The eight model figures of a parameter set, in degrees, MHz, microseconds and percent."""
    linear = linear_figures(params)
    result = {key: linear[key] for key in ("pm_fallback_deg", "pm_adaptive_deg", "bw_fallback_mhz", "bw_adaptive_mhz")}
    for mode in ("adaptive", "fallback"):
        result[f"relock_{mode}_us"] = relock_time(params, mode) * 1e6
    for mode in ("adaptive", "fallback"):
        result[f"spread_{mode}_pct"] = spread_depth_pct(params, mode)
    return result
