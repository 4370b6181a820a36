"""Plots of the stepped model: relock in both modes and the spread triangle."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model.parameters import LoopParameters
from model.runs import RELOCK_STEP, SPREAD_AVERAGE, settled_loop, spread_run


def relock_trace(params, mode, cycles):
    loop = settled_loop(params, mode, params.ratio * params.f_ref + RELOCK_STEP)
    rows = []
    for _ in range(cycles):
        start, phase = loop.time, loop.phase
        loop.step()
        rows.append((loop.time, (loop.phase - phase) / (loop.time - start), loop.vb))
    return np.array(rows).T


def plot_relock(params, path):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    target = params.ratio * params.f_ref
    for mode, cycles in (("adaptive", 500), ("fallback", 1000)):
        time, frequency, vb = relock_trace(params, mode, cycles)
        top.plot(time * 1e6, (frequency / target - 1) * 1e6, label=mode)
        bottom.plot(time * 1e6, vb, label=mode)
    top.axhspan(-20, 20, color="0.85")
    top.set_ylim(-300, 300)
    top.set_ylabel("frequency error (ppm)")
    bottom.set_ylabel("V_B (V)")
    bottom.set_xlabel("time (us)")
    top.legend()
    top.set_title(f"Model relock after {RELOCK_STEP / 1e6:g} MHz, {params.corner}")
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def plot_spread(params, path):
    figure, axes = plt.subplots(figsize=(7, 3.5))
    count = int(np.ceil(SPREAD_AVERAGE * params.f_ref))
    for mode in ("adaptive", "fallback"):
        time, frequency = spread_run(params, mode)
        averaged = np.convolve(frequency, np.ones(count) / count, mode="valid")
        axes.plot(time[count - 1:] * 1e6, averaged / 1e9, label=f"{mode}, 1 us average")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("output frequency (GHz)")
    axes.set_title(f"Model spread, {params.corner}")
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="python3 -m model.plots")
    parser.add_argument("parameters", help="JSON file of LoopParameters")
    parser.add_argument("folder", help="where the PNG files go")
    arguments = parser.parse_args()
    params = LoopParameters.from_json(arguments.parameters)
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    plot_relock(params, folder / f"model_relock_{params.corner}.png")
    plot_spread(params, folder / f"model_spread_{params.corner}.png")
