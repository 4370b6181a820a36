#!/usr/bin/env python3
"""Power bench: the whole transistor loop in lock with spread on, and the logic from its synthesised netlist."""

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blockruns as runs  # noqa: E402
from benches import logic_power  # noqa: E402
from benches import lock  # noqa: E402
from benches import loopstart as loop  # noqa: E402
from benches.plan import F_REF, PERIOD, WINDOW  # noqa: E402
from kentri import compare, measure, spice  # noqa: E402
from model.divider import FRACTION_ONE, FRACTION_TOP, SPREAD_BOTTOM, SPREAD_INTEGER, Mash  # noqa: E402
from model.tuning import Tuning  # noqa: E402

# The logic pins V_B once the loop is locked with spread on, so the loop runs in fallback.
MODE = "fallback"

# The triangle's centre, where the bank search aims. The triangle moves the fraction by 587 LSB a
# reference cycle, about 1.4 ppm of the output, so over the run the word is held.
FRACTION = (SPREAD_BOTTOM + FRACTION_TOP) // 2
MODULUS = SPREAD_INTEGER + FRACTION / FRACTION_ONE
F_SPREAD = 2 * F_REF * MODULUS

# reference cycles driven, and the first of the whole cycles averaged
CYCLES = 32
AVERAGED_FROM = 8

# The open-loop copies that give the preset miss the loop's own tuning by several hundred ppm, so a
# short first try reads the loop's frequency and moves the preset before the full runs.
TRY_CYCLES = 16
TRY_FROM = 6
TRIES = 3

# The MASH pumps ctrl by tens of mV within a few cycles, which moves the output's mean over the
# averaged cycles by tens of ppm even in lock, so lock is judged at 100 ppm.
LOCK_LIMIT = 100e-6

# The first fb periods of a run count N = 14 before the MASH's first modulus arrives: the d_cosim
# wrapper's reset, then the select path's latency into the counter.
RESET_PERIODS = 6


BenchError = runs.BenchError


# core with a meter on each block's supply

def metered_core(folder):
    """circuits/kentri_core.sp with each block's vdd pin on a port of its own, as kentri_core_metered.

    Returns the file and the blocks' models in the order of their new ports.
    """
    lines, blocks = [], []
    for line in (ROOT / "circuits/kentri_core.sp").read_text().split("\n"):
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-3:-1] == ["vdd", "vss"]:
            if words[-1] in blocks:
                raise BenchError(f"two instances of {words[-1]} in the core; the meters are by block")
            blocks.append(words[-1])
            words[-3] = f"vdd_{words[-1]}"
            line = " ".join(words)
        lines.append(line)
    text = "\n".join(lines)
    header = ".subckt kentri_core "
    if header not in text or ".ends kentri_core" not in text or not blocks:
        raise BenchError("circuits/kentri_core.sp has no kentri_core subcircuit with blocks on vdd")
    start = text.index(header)
    end = text.index("\n", start)
    text = (text[:start] + ".subckt kentri_core_metered " + text[start + len(header):end]
            + " " + " ".join(f"vdd_{block}" for block in blocks) + text[end:])
    text = text.replace(".ends kentri_core", ".ends kentri_core_metered")
    path = folder / "kentri_core_metered.sp"
    path.write_text("* kentri_core with each block's supply on its own port, written by benches/power.py\n" + text)
    return path, blocks


def variant(folder):
    core, blocks = metered_core(folder)
    made = subprocess.run(["make", "-s", "-C", str(ROOT), f"COSIM_DIR={folder}", f"COSIM_INTEGER={SPREAD_INTEGER}",
                           f"COSIM_FRACTION={FRACTION}", "cosim"], capture_output=True, text=True)
    if made.returncode:
        raise BenchError(f"the MASH did not build: {made.stdout}{made.stderr}")
    return loop.Variant(
        includes=(core, ROOT / "benches/cosim/mash_logic.sp"),
        select=("xlogic fb sel0 sel1 sel2 vdd 0 mash_logic vlogic={vdd}",),
        core=" ".join(f"vdd_{block}" for block in blocks) + " kentri_core_metered",
        lines=tuple(f"vmeter_{block} vdd vdd_{block} 0" for block in blocks) + tuple(lock.CONTROL),
        saves=" ".join(f"i(vmeter_{block})" for block in blocks),
    ), blocks


# MASH phase

def mash_moduli(count):
    """The moduli of the first count fb periods: the wrapper's reset, then the MASH from zero."""
    mash = Mash()
    moduli = [14] * RESET_PERIODS
    while len(moduli) < count:
        moduli.append(mash.next(SPREAD_INTEGER, FRACTION))
    return np.array(moduli)


def quantisation_phase(moduli):
    """fb edge k minus reference edge k for an oscillator held at F_SPREAD, both starting together."""
    periods = 2 * moduli / F_SPREAD
    return np.concatenate(([0.0], np.cumsum(periods - PERIOD)))


# runs

def preset(settings, folder):
    bias = runs.bias_point(settings, folder)
    code = runs.search_code(settings, bias, folder, F_SPREAD)
    curve = runs.code_curve(settings, bias, folder, code, fitted=False, step=loop.STEP, seed=True)
    tuning = Tuning(curve["ctrl"], curve["frequency"])
    print(f"code = {code}")
    return bias, code, tuning


def start(settings, folder, code, ctrl, bias, blocks_variant, name):
    """The operating point at ctrl and the first fb edge after it, with the reference held low."""
    if not WINDOW[0] <= ctrl <= WINDOW[1]:
        raise BenchError(f"code {code} needs ctrl {ctrl:.3f} V for {F_SPREAD / 1e9:.5f} GHz, outside the window")
    state = {"ctrl": ctrl, "point": loop.block_point(settings, folder, code, ctrl),
             "buffer": loop.buffer_delay(settings, folder)}
    state["first"], excess = loop.first_feedback(settings, folder, code, state, bias, MODE, name=name,
                                                 variant=blocks_variant)
    if abs(excess) > loop.DUMP_LIMIT:
        state["dump"] = excess
    return state


def power_run(settings, folder, code, state, bias, blocks_variant, cycles, name):
    """The loop from its start with the reference placed so that the MASH's phase averages zero over
    the run, as it does once the loop has settled with spread on."""
    centre = float(np.mean(quantisation_phase(mash_moduli(cycles))[:cycles]))
    first = state["first"] - state["buffer"] - centre
    edges = [first + index * PERIOD for index in range(cycles)]
    stop = edges[-1] + PERIOD
    deck = loop.loop_deck(settings, code, state, bias, MODE, edges, stop, name, variant=blocks_variant)
    vectors, text = loop.run_loop(deck, folder, name)
    if "transient op" in text.lower():
        raise BenchError(f"the loop's operating point did not converge in {name}")
    level = float(settings["vdd"]) / 2
    ref_edges, errors = compare.run_errors(vectors["time"], vectors["v(refclk)"], vectors["v(fb)"], level, PERIOD,
                                           cycles, stop, start=first - PERIOD / 2)
    return vectors, ref_edges, errors


def frequency_error(vectors, ref_edges, first, last):
    """The output's mean frequency between two reference edges, against the spread's centre."""
    tank = measure.crossings(vectors["time"], vectors["v(xcore.tankp)"] - vectors["v(xcore.tankn)"], 0.0)
    inside = tank[(tank >= ref_edges[first]) & (tank <= ref_edges[last])]
    if inside.size < 100:
        raise BenchError(f"only {inside.size} output cycles between reference edges {first} and {last}")
    return float((inside.size - 1) / (inside[-1] - inside[0]) / F_SPREAD - 1)


def locked_run(settings, folder, blocks_variant):
    """A short try, then full runs with the preset moved along the secant of the tries' errors, until
    the output's mean frequency over the averaged cycles is within LOCK_LIMIT."""
    bias, code, tuning = preset(settings, folder)
    ctrl = float(tuning.ctrl_estimate(F_SPREAD))
    print(f"ctrl_preset_v = {ctrl:.5f}")
    tries = []
    for attempt in range(1, TRIES + 2):
        cycles, first = (TRY_CYCLES, TRY_FROM) if attempt == 1 else (CYCLES, AVERAGED_FROM)
        state = start(settings, folder, code, ctrl, bias, blocks_variant, f"start{attempt}")
        vectors, ref_edges, errors = power_run(settings, folder, code, state, bias, blocks_variant, cycles,
                                               f"power{attempt}")
        error = frequency_error(vectors, ref_edges, first, cycles - 1)
        print(f"try {attempt}: ctrl {ctrl:.6f} V, {cycles} cycles, output {error * 1e6:.1f} ppm from the spread's "
              f"centre over cycles {first} to {cycles - 1}")
        if cycles == CYCLES and abs(error) <= LOCK_LIMIT:
            print(f"frequency_error_ppm = {error * 1e6:.2f}")
            return vectors, ref_edges, errors
        if attempt == TRIES + 1:
            break
        tries.append((ctrl, error * F_SPREAD))
        slope = float(tuning.slope(ctrl))
        wanted = ctrl - error * F_SPREAD / slope
        if len(tries) > 1:
            (c0, f0), (c1, f1) = tries[-2:]
            secant = (f1 - f0) / (c1 - c0) if c1 != c0 else 0.0
            if 0.2 * slope < secant < 3 * slope:
                wanted = c1 - f1 / secant
        ctrl = wanted
    print(f"frequency_error_ppm = {error * 1e6:.2f}")
    raise BenchError(f"the output is still {error * 1e6:.1f} ppm from the spread's centre after {TRIES} full runs, "
                     f"so the loop is not in lock")


# figures

def lock_figures(vectors, ref_edges, errors):
    """Moduli counted in the averaged cycles, and the fb phase once the MASH's own is taken out."""
    level = float(vectors["v(refclk)"].max()) / 2
    fb_edges = measure.crossings(vectors["time"], vectors["v(fb)"], level)
    fb_edges = fb_edges[fb_edges >= ref_edges[0] - PERIOD / 2]
    tank = measure.crossings(vectors["time"], vectors["v(xcore.tankp)"] - vectors["v(xcore.tankn)"], 0.0)
    counts = measure.cycle_counts(tank, fb_edges[:CYCLES])
    if np.any(counts % 2):
        raise BenchError(f"an fb period holds an odd number of output cycles: {counts}")
    moduli = counts // 2
    expected = mash_moduli(moduli.size)
    if not np.array_equal(moduli, expected):
        raise BenchError(f"the divider's moduli {' '.join(map(str, moduli))} are not the MASH's "
                         f"{' '.join(map(str, expected))}")
    window = slice(AVERAGED_FROM, CYCLES)
    quantisation = quantisation_phase(moduli)[:CYCLES]
    residual = errors[window] - quantisation[window]
    residual = residual - np.mean(residual)
    return {
        "moduli": moduli[window],
        "residual": residual,
        "drift": float(residual[-1] - residual[0]),
    }


def block_powers(vectors, ref_edges, blocks, vdd):
    """Each block's mean supply power over the whole reference cycles from AVERAGED_FROM on."""
    time = vectors["time"]
    begin, end = ref_edges[AVERAGED_FROM], ref_edges[CYCLES - 1]
    inside = (time >= begin) & (time <= end)
    powers = {}
    for block in blocks:
        current = np.interp(np.concatenate(([begin], time[inside], [end])), time, vectors[f"i(vmeter_{block})"])
        moments = np.concatenate(([begin], time[inside], [end]))
        powers[block] = vdd * float(np.trapezoid(current, moments)) / (end - begin)
    return powers, CYCLES - 1 - AVERAGED_FROM


def run(settings):
    folder = Path(settings["dir"])
    vdd = float(settings["vdd"])
    blocks_variant, blocks = variant(folder)
    vectors, ref_edges, errors = locked_run(settings, folder, blocks_variant)

    locked = lock_figures(vectors, ref_edges, errors)
    values, counted = np.unique(locked["moduli"], return_counts=True)
    print("moduli in the averaged cycles: " + ", ".join(f"{value} x{count}" for value, count in zip(values, counted)))
    print(f"moduli_seen = {values.size}")
    print(f"residual_drift_ps = {locked['drift'] * 1e12:.2f}")
    print(f"residual_spread_ps = {np.ptp(locked['residual']) * 1e12:.2f}")
    if values.size < 3:
        raise BenchError(f"sel took only {values.size} values in the averaged cycles, so the MASH hardly moved it")

    powers, cycles = block_powers(vectors, ref_edges, blocks, vdd)
    print(f"averaged_cycles = {cycles}")
    analog = sum(powers.values()) * 1e3

    notes = []
    logic = logic_power.logic_power(folder / "logic", notes)
    for note in notes:
        print(f"note: logic, {note}")
    for name in ("logic_cells", "logic_area_um2", "logic_internal_mw", "logic_switching_mw", "logic_leakage_mw"):
        print(f"{name} = {logic[name]:.6g}")

    total = analog + logic["logic_mw"]
    for block, power in powers.items():
        print(f"{block}_mw = {power * 1e3:.4f}")
        print(f"{block}_share_pct = {power * 1e3 / total * 100:.2f}")
    print(f"analog_mw = {analog:.4f}")
    print(f"logic_mw = {logic['logic_mw']:.4f}")
    print(f"logic_share_pct = {logic['logic_mw'] / total * 100:.2f}")
    print(f"cpu_minutes = {runs.children_cpu():.2f}")
    print(f"total_mw = {total:.4f}")


def guarded():
    try:
        return loop.guarded(lambda: run(runs.environment()))
    except logic_power.LogicPowerError as error:
        print(f"Error: logic power, {error}")
        return 1


if __name__ == "__main__":
    sys.exit(guarded())
