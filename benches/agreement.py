#!/usr/bin/env python3
"""Agreement benches: the loop model against the whole transistor loop after a 1 ns reference phase step."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blockruns as runs  # noqa: E402
from benches import loopstart as loop  # noqa: E402
from benches.plan import PERIOD, WINDOW  # noqa: E402
from kentri import blocks, compare  # noqa: E402
from model.parameters import LoopParameters  # noqa: E402
from model.runs import phase_step_response  # noqa: E402
from model.tuning import Tuning  # noqa: E402

PHASE_STEP = 1e-9
AFTER_STEP = 38
# ctrl carries ripple at twice the oscillator frequency, so the state is a mean over this window
STATE_WINDOW = 1e-9

BenchError = loop.BenchError


# block runs for the model

def model_parameters(settings, folder, bias, code, curve, ctrl):
    # The start takes a drifting read as a seed, but the model's tuning may not.
    for level, frequency, drift in zip(curve["ctrl"], curve["frequency"], curve["drift"]):
        if abs(drift) > runs.MEAN_DRIFT * frequency:
            raise BenchError(f"the model's tuning of code {code} at {level:.2f} V drifts by {abs(drift) / 1e6:.2f} MHz "
                             "in its read window")
    start = round(min(max(ctrl - runs.STEP_SIZE / 2, WINDOW[0]), WINDOW[1] - runs.STEP_SIZE), 3)
    # The fast gain's step is read at the model bench's step. At the loop's 20 steps a cycle single cycles
    # scatter by 1.4 MHz rms, which on code 3 at typical (0.656 to 0.696 V) buried the 4.4 MHz relaxation
    # and failed the fit.
    decks = runs.loop_decks(settings, bias, code, start)
    results = {name: runs.run_ngspice(deck, folder, name) for name, deck in decks.items()}
    values, _ = runs.loop_values(settings, bias, results, {code: curve})
    return LoopParameters(**values)


def mean_between(time, signal, moment, window=STATE_WINDOW):
    inside = (time >= moment - window / 2) & (time <= moment + window / 2)
    if np.count_nonzero(inside) < 10:
        raise BenchError(f"too few points around {moment:.4g} s")
    return float(np.trapezoid(signal[inside], time[inside]) / np.ptp(time[inside]))


def lagged(time, signal, tau, moment):
    """The signal through a first-order lag of time constant tau, read at the moment."""
    inside = time <= moment
    if np.count_nonzero(inside) < 10:
        raise BenchError(f"too few points before {moment:.4g} s")
    if tau <= 0:
        return float(np.interp(moment, time, signal))
    level = float(signal[0])
    for step, value in zip(np.diff(time[inside]), signal[inside][1:]):
        level += (value - level) * (1 - math.exp(-step / tau))
    return level


def starting_state(vectors, ref_edges, errors, vdd, code, push_tau):
    """The loop's state at the middle of the reference period before the step, and its phase and
    frequency error, as the model takes them. The V_B that the push side has reached is estimated by
    passing the run's V_B through the push lag that the pump's block run gives."""
    time = vectors["time"]
    moment = ref_edges[loop.STEP_EDGE] - PHASE_STEP - PERIOD / 2
    return {
        "code": code,
        "ctrl": mean_between(time, vectors["v(xcore.ctrl)"], moment),
        "c1": mean_between(time, vectors["v(xcore.xfilter.top)"], moment),
        "vb": mean_between(time, vectors["v(xcore.vb)"], moment),
        "push_vb": lagged(time, vectors["v(xcore.vb)"], push_tau, moment),
        "wide": blocks.value_at(time, vectors["v(xcore.wide)"], moment) > vdd / 2,
        # fb edge STEP_EDGE comes before the moved reference edge, so the step has not reached it
        "phase_error": float(errors[loop.STEP_EDGE] + PHASE_STEP),
        "frequency_error": loop.frequency_error(ref_edges + errors),
    }


def run(mode, settings):
    folder = Path(settings["dir"])
    vdd = float(settings["vdd"])
    bias, code, ctrl, curves = loop.preset(settings, folder)
    params = model_parameters(settings, folder, bias, code, curves[code], ctrl)
    params.to_json(folder / "parameters.json")
    blocks_cpu = runs.children_cpu()

    tuning = Tuning(curves[code]["ctrl"], curves[code]["frequency"])
    vectors, ref_edges, errors, _ = loop.settle(settings, folder, code, ctrl, tuning, bias, mode, PHASE_STEP,
                                                AFTER_STEP)
    state = starting_state(vectors, ref_edges, errors, vdd, code, params.push_tau)
    if abs(state["frequency_error"]) > loop.START_LIMIT:
        print(f"start_frequency_error_ppm = {state['frequency_error'] * 1e6:.2f}")
        raise BenchError(f"the full run is {state['frequency_error'] * 1e6:.1f} ppm off its frequency before the step")
    transistor = errors[loop.STEP_EDGE:]
    model = phase_step_response(params, mode, state, PHASE_STEP, transistor.size)
    figures = compare.difference(transistor, model, PHASE_STEP)

    np.savez_compressed(folder / "agreement.npz", transistor=transistor, model=model, ref_edges=ref_edges,
                        time=vectors["time"][::10], ctrl=vectors["v(xcore.ctrl)"][::10],
                        vb=vectors["v(xcore.vb)"][::10], wide=vectors["v(xcore.wide)"][::10],
                        vsp=vectors["v(xcore.xvco.vsp0)"][::10])
    for name in ("ctrl", "c1", "vb", "push_vb"):
        print(f"start_{name}_v = {state[name]:.5f}")
    print(f"push_tau_ns = {params.push_tau * 1e9:.2f}")
    print(f"start_phase_error_ps = {state['phase_error'] * 1e12:.3f}")
    print(f"start_frequency_error_ppm = {state['frequency_error'] * 1e6:.2f}")
    print(f"worst_cycle = {figures['worst_cycle']}")
    print(f"cycles = {transistor.size}")
    print(f"peak_transistor_ps = {figures['peak_transistor_ps']:.2f}")
    print(f"peak_model_ps = {figures['peak_model_ps']:.2f}")
    print(f"cpu_minutes_blocks = {blocks_cpu:.2f}")
    print(f"cpu_minutes = {runs.children_cpu():.2f}")
    print(f"error_pct = {figures['error_pct']:.3f}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("fallback", "adaptive"))
    mode = parser.parse_args().mode
    return loop.guarded(lambda: run(mode, runs.environment()))


if __name__ == "__main__":
    sys.exit(main())
