#!/usr/bin/env python3
"""Front-end speed bench: the divider chain at a fixed N, one copy for each tank frequency of a grid."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blockruns as runs  # noqa: E402
from benches.plan import STDCELLS  # noqa: E402
from kentri import measure, raw, spice  # noqa: E402

# grid of tank frequencies, 3.8 to 4.8 GHz
GRID = np.round(np.arange(3.8e9, 4.81e9, 0.1e9), -6)

# N = 13 takes the prescaler through 5, 4 and 4, so both moduli and both mode edges are used
SELECT = (1, 0, 0)
N = 12 + SELECT[0] + 2 * SELECT[1] + 4 * SELECT[2]

# The tank drive is the divider bench's, 0.4 V on each side around vdd through 100 ohm.
TANK_AMPLITUDE = 0.4
TANK_OHMS = 100

# 50 steps a cycle at the top of the grid, for every copy
STEP = 1 / (GRID[-1] * 50)

# The counter settles within its first period, so periods are judged from the first fb edge after
# START, and the run lasts long enough for PERIODS of them at the bottom of the grid.
START = 10e-9
PERIODS = 6
STOP = START + (PERIODS + 1.5) * 2 * N / GRID[0]

LATCH_SPLIT = 0.6


class BenchError(RuntimeError):
    pass


def copy_lines(index, frequency):
    k = index
    lines = [
        f"vtank_p{k} tank_src_p{k} 0 sin({{vdd}} {TANK_AMPLITUDE} {frequency:.6e} 0 0 0)",
        f"vtank_n{k} tank_src_n{k} 0 sin({{vdd}} {TANK_AMPLITUDE} {frequency:.6e} 0 0 180)",
        f"rtank_p{k} tank_src_p{k} tankp{k} {TANK_OHMS}",
        f"rtank_n{k} tank_src_n{k} tankn{k} {TANK_OHMS}",
        f"idiv{k} vdd ibias_div{k} {{idiv}}",
        f"xhalf{k} tankp{k} tankn{k} ibias_div{k} halfp{k} halfn{k} vdd 0 divide_by_2",
        f"xpreamp{k} halfp{k} halfn{k} divclk{k} vdd 0 cvs_preamp",
        f"xprescaler{k} divclk{k} mode{k} prescaled{k} vdd 0 prescaler_45",
        f"xcounter{k} prescaled{k} sel0 sel1 sel2 mode{k} fb{k} vdd 0 modulus_counter",
        # the core's own wires between blocks, and fb's loads in the loop
        f"xwire_tankp{k} tankp{k} 0 cparasitic c=15f",
        f"xwire_tankn{k} tankn{k} 0 cparasitic c=15f",
        f"xwire_ibias{k} ibias_div{k} 0 cparasitic c=30f",
        f"xwire_fb{k} fb{k} 0 cparasitic c=20f",
        f"cpfd{k} fb{k} 0 5f",
        f"xmashclk{k} mashclk{k} fb{k} vdd 0 sg13g2_inv_1",
    ]
    start = f"v(xhalf{k}.mp)={{vdd}} v(xhalf{k}.mn)={{vdd - {LATCH_SPLIT}}}"
    return lines, start


def deck(settings, idiv, index, frequency):
    """One copy of the chain on its own. Copies at other frequencies in the same run would cut every
    copy's time steps at their own edges too."""
    lines = [f"* front-end speed bench, {frequency / 1e9:.2f} GHz", f".include {settings['header']}",
             f".include {settings['netlist']}", f".include {STDCELLS}", "vdd vdd 0 {vdd}", f".param idiv={idiv:.6e}"]
    for bit, level in enumerate(SELECT):
        lines += [f"vsel{bit}_set sel{bit}_set 0 {{{'vdd' if level else 0}}}",
                  f"xsel{bit}_drive sel{bit} sel{bit}_set vdd 0 sg13g2_buf_1"]
    body, start = copy_lines(index, frequency)
    lines += body
    lines += [
        # the simulation is noiseless, so the master latch starts unbalanced
        ".ic " + start,
        f".save v(fb{index})",
        f".tran {STEP:.4g} {STOP:.4g} 0 {STEP:.4g} uic",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def judge(time, fb, frequency, vdd):
    """(periods checked, periods wrong) of one copy's fb.

    A period is wrong when it lies more than half a tank cycle from 2N cycles. A copy whose edges stop
    or thin out is charged one wrong period for each period missing from PERIODS.
    """
    edges = measure.crossings(time, fb, vdd / 2)
    edges = edges[edges > START]
    cycles = np.diff(edges) * frequency
    wrong = int(np.sum(np.abs(cycles - 2 * N) > 0.5))
    missing = max(0, PERIODS - cycles.size)
    return cycles.size, wrong + missing


def fmax(wrong):
    """The highest grid frequency up to which every copy counts right."""
    failed = [index for index, count in enumerate(wrong) if count]
    if failed and failed[0] == 0:
        raise BenchError(f"the chain miscounts at {GRID[0] / 1e9:.2f} GHz, the bottom of the grid")
    top = failed[0] - 1 if failed else len(GRID) - 1
    return GRID[top]


def main():
    settings = runs.environment()
    folder = Path(settings["dir"])
    vdd = float(settings["vdd"])

    bias = runs.bias_point(settings, folder)
    print(f"idiv_ua = {bias['idiv'] * 1e6:.2f}")

    wrong = []
    for index, frequency in enumerate(GRID):
        name = f"frontend_{round(frequency / 1e6)}"
        vectors, _ = spice.run(deck(settings, bias["idiv"], index, frequency), folder, name)
        time = vectors["time"]
        if time[-1] < STOP * (1 - 1e-6):
            raise BenchError(f"the {name} run stopped at {time[-1] * 1e9:.2f} ns, short of {STOP * 1e9:.2f} ns")
        checked, count = judge(time, vectors[f"v(fb{index})"], frequency, vdd)
        print(f"copy at {frequency / 1e9:.2f} GHz: {checked} periods checked, {count} wrong")
        wrong.append(count)
    print(f"periods_wrong = {sum(wrong)}")
    print(f"cpu_minutes = {runs.children_cpu():.2f}")
    print(f"fmax_ghz = {fmax(wrong) / 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, runs.BenchError, spice.SpiceError, measure.MeasureError, raw.RawError, ValueError) as error:
        print(f"Error: {error}")
        sys.exit(1)
