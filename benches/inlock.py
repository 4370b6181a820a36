#!/usr/bin/env python3
"""Inlock bench: the whole transistor loop started in lock, ten reference cycles after reference offsets of either sign."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blockruns as runs  # noqa: E402
from benches import loopstart as loop  # noqa: E402
from benches.plan import RATIO  # noqa: E402
from kentri import measure  # noqa: E402
from model.tuning import Tuning  # noqa: E402

MODE = "adaptive"
OFFSET = 200e-12
CYCLES = 10
# The three runs repeat one start up to the offset. ngspice is deterministic, so their fb edges
# before it may differ only where a moved reference breakpoint clips a time step.
SHARED_START = 0.1e-12

BenchError = runs.BenchError


def full_run(settings, folder, code, start, bias, name, offset):
    """One run from the start that settle found, to CYCLES reference cycles after the offset."""
    vectors, _, ref_edges, errors = loop.loop_run(settings, folder, code, dict(start), bias, MODE, name, offset,
                                                  CYCLES + 1, judge=False)
    if errors is None:
        raise BenchError(f"the {name} run stopped at {vectors['time'][-1] * 1e9:.1f} ns, short of its end")
    return vectors, ref_edges, errors


def counts(vectors, fb_edges):
    """Oscillator cycles in each of the CYCLES fb periods from the offset on."""
    tank = measure.crossings(vectors["time"], vectors["v(xcore.tankp)"] - vectors["v(xcore.tankn)"], 0.0)
    return measure.cycle_counts(tank, fb_edges[loop.STEP_EDGE:loop.STEP_EDGE + CYCLES + 1])


def run(settings):
    folder = Path(settings["dir"])
    bias, code, ctrl, curves = loop.preset(settings, folder)
    tuning = Tuning(curves[code]["ctrl"], curves[code]["frequency"])

    # the late run finds the start, and the early and zero runs repeat it
    *late, start = loop.settle(settings, folder, code, ctrl, tuning, bias, MODE, OFFSET, CYCLES + 1)
    records = {"late": tuple(late)}
    for name, offset in (("early", -OFFSET), ("zero", 0.0)):
        records[name] = full_run(settings, folder, code, start, bias, name, offset)

    # fb edges paired with the reference edges, and errors as fb minus reference
    fb_edges = {name: ref_edges + errors for name, (_, ref_edges, errors) in records.items()}
    errors = {name: record[2] for name, record in records.items()}
    spread = max(float(np.max(np.abs(fb_edges[name][:loop.STEP_EDGE] - fb_edges["late"][:loop.STEP_EDGE])))
                 for name in ("early", "zero"))
    if spread > SHARED_START:
        raise BenchError(f"the runs part by {spread * 1e12:.3f} ps before the offset, so they share no start")

    # Half the difference drops the drift that the pair has in common. The late reference starts it near -OFFSET.
    half = (errors["late"] - errors["early"]) / 2
    first, last = loop.STEP_EDGE, loop.STEP_EDGE + CYCLES
    miscount = 0
    for name in ("late", "early"):
        found = counts(records[name][0], fb_edges[name])
        if np.any(found != RATIO):
            print(f"{name} run, output cycles in each fb cycle: {' '.join(str(count) for count in found)}")
        miscount += int(np.count_nonzero(found != RATIO))

    print(f"start_frequency_error_ppm = {loop.frequency_error(fb_edges['late']) * 1e6:.2f}")
    print(f"zero_start_ps = {errors['zero'][first] * 1e12:.3f}")
    print(f"drift_ps = {(errors['zero'][last] - errors['zero'][first]) * 1e12:.3f}")
    print(f"end_error_ps = {abs(half[last]) * 1e12:.3f}")
    print(f"cpu_minutes = {runs.children_cpu():.2f}")
    print(f"miscount = {miscount}")
    print(f"start_error_ps = {abs(half[first]) * 1e12:.3f}")
    print(f"correction_pct = {(1 - half[last] / half[first]) * 100:.2f}")


if __name__ == "__main__":
    sys.exit(loop.guarded(lambda: run(runs.environment())))
