#!/usr/bin/env python3
"""Plots for the README: the lock transient from a lock bench run, the tuning curves from a vco bench log."""

import argparse
import io
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kentri import measure, raw  # noqa: E402


def lock(run, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    vectors = raw.read(Path(run) / "lock.raw")
    time = vectors["time"]
    vdd = float(np.max(vectors["v(refclk)"]))
    ref = measure.crossings(time, vectors["v(refclk)"], vdd / 2)
    fb = measure.crossings(time, vectors["v(fb)"], vdd / 2)
    place = np.clip(np.searchsorted(fb, ref), 1, len(fb) - 1)
    nearest = np.where(ref - fb[place - 1] <= fb[place] - ref, fb[place - 1], fb[place])
    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    axes[0].plot(ref * 1e6, (nearest - ref) * 1e12)
    axes[0].set_ylabel("fb − refclk (ps)")
    step = max(1, len(time) // 20000)
    axes[1].plot(time[::step] * 1e6, vectors["v(xcore.ctrl)"][::step])
    axes[1].set_ylabel("ctrl (V)")
    axes[2].plot(time[::step] * 1e6, vectors["v(xcore.vb)"][::step], label="V_B")
    axes[2].plot(time[::step] * 1e6, vectors["v(xcore.wide)"][::step] * 0.5, label="wide (scaled by 0.5)")
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time (µs)")
    axes[2].legend(loc="upper right", fontsize=8)
    axes[0].set_title("Lock at typical, whole transistor loop (schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def table(text, title, log):
    """The numbers after a table's title line in a vco bench log, one row a bank code."""
    match = re.search(re.escape(title) + r"[^\n]*:\s*([-\d.e+ \t]+)", text)
    if not match:
        raise SystemExit(f"{log} holds no {title}")
    values = np.array(match.group(1).split(), dtype=float)
    if values.size < 16 or values.size % 8:
        raise SystemExit(f"{log}: the {title} has {values.size} values, not eight rows")
    return values.reshape(8, -1)


def tuning(log, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image

    text = Path(log).read_text()
    settled = table(text, "dc tuning table", log)
    fast = table(text, "fast tuning table", log)
    if fast.shape != settled.shape:
        raise SystemExit(f"{log}: the DC and fast tables differ in size")
    ctrl = np.linspace(0.30, 0.84, settled.shape[1])
    # the fast gain is the slope of a 30 mV step up from each level, down from the top one
    stepped = ctrl + np.where(ctrl < ctrl[-1], 0.015, -0.015)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 6), sharex=True, height_ratios=[2, 1])
    for code in range(8):
        line, = upper.plot(ctrl, settled[code], marker="o", markersize=3, label=f"code {code}")
        lower.plot(stepped, fast[code], marker="o", markersize=3, color=line.get_color())
    upper.axhspan(3.4825, 3.5, color="0.85", label="3.4825 to 3.5 GHz")
    upper.set_ylabel("DC frequency (GHz)")
    upper.set_title("VCO tuning at typical (schematic, vco bench)", fontsize=10)
    upper.legend(fontsize=7, ncol=2)
    lower.set_ylabel("fast Kvco (MHz/V)")
    lower.set_xlabel("ctrl (V)")
    figure.tight_layout()
    # a 64-colour palette keeps the committed PNG small
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=80, format="png")
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(64).save(output, optimize=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["lock", "tuning"])
    parser.add_argument("source", help="the lock bench's run folder, or the vco bench's run.log")
    parser.add_argument("output")
    args = parser.parse_args()
    (lock if args.kind == "lock" else tuning)(args.source, args.output)


if __name__ == "__main__":
    main()
