#!/usr/bin/env python3
"""Settling bench: detector, pump, controller, filter and bias around a phase-domain oscillator and divider
fitted at the corner, from a preset code in adaptive mode until V_B is back on its floor."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blockruns as runs  # noqa: E402
from benches import pfdcp  # noqa: E402
from benches import phasedomain  # noqa: E402
from benches.plan import F_REF, F_TARGET, PERIOD, RATIO, STDCELLS, WINDOW  # noqa: E402
from kentri import blocks, measure, raw, spice  # noqa: E402
from model.tuning import Tuning  # noqa: E402

# As in the lock bench, the detector starts with fb well over 1 ns early (1.39 to 1.41 ns in the runs)
# and fallback holds V_B at its floor until RELEASE before the first reference edge. START_OFFSET is
# taken from the oscillator's own edge, which leads fb's pin by the fb driver's delay.
FIRST_EDGE = 3e-9
START_OFFSET = 1.45e-9
RELEASE = 1e-9

# The run stops once wide has fallen and V_B has come within FLOOR_BAND of vfloor, and CYCLES
# reference cycles later. It fails if wide is still asserted WIDE_CYCLES after the first reference
# edge, or V_B is still off its floor after FLOOR_CYCLES.
CYCLES = 32
FLOOR_BAND = 10e-3
WIDE_CYCLES = 1500
FLOOR_CYCLES = 2500
# the run ends this long after the last judged reference edge, so its fb edge is in
TAIL = PERIOD / 4

# The divider chain's delay is left out. It is a constant lag of a few hundred ps inside a loop of
# 1.5 MHz at most, which costs well under a degree of phase, and every figure here is a difference of
# edge times or is set by where the first reference edge is placed.

# Step guard. In lock the oscillator's own edges lie near the reference source's edges less 10 to 50 ps
# and the loop's offset, because fb's driver is slower than the reference's buffer. Breakpoints every
# GUARD_SPACING from GUARD_EARLY before each reference source edge to GUARD_LATE after it keep the
# longest step there near GUARD_SPACING / 2.5, and sparser ones from GUARD_EARLY before to at least
# GUARD_EARLY after the middle of the period guard fb's falling edge. Without that guard an 0.8 ns step
# across fb's falling edge set DN in the detector's flip-flop once in about 100 cycles at typical, and
# the 4.8 ns DN pulses held the loop in a limit cycle with wide asserted. The judged figures are refused
# if a judged rising fb edge fell in a step longer than EDGE_STEP, or a falling one in a step longer
# than FALL_STEP. With the falling breakpoints 50 ps apart, every falling edge of the typical run fell
# in a 25.6 ps step once fb came through the counter's driver, so they are 40 ps apart.
GUARD_EARLY = 175e-12
GUARD_LATE = 100e-12
GUARD_SPACING = 25e-12
FALL_SPACING = 40e-12
EDGE_STEP = 12.5e-12
FALL_STEP = 25e-12
EDGE_RISE = 50e-12

# The guard holds fb's edges only near lock. During acquisition they lie up to 1.4 ns early, and with
# 1 ns steps every divided edge fell inside one step, so the detector timed it only to that step. At
# ss, 1.14 V and -40 C one such step also left a NaN in the Newton solution that no shorter retry
# cleared, and the run stopped with a time step too small, named on the static en buffer because its
# inner node is the deck's first free node. Steps of at most 100 ps, under the slowest q2 edge, spread
# every edge over two or more steps for about 13% more CPU a run.
MAX_STEP = 100e-12

SAVED = ("refclk", "fb", "ctrl", "vb", "vfloor", "wide", "up", "dn", "xfilter.top", phasedomain.lead_node("xosc"))


class BenchError(RuntimeError):
    pass


# oscillator fit

def fit(settings, bias, folder):
    """The code that the bank search keeps and the preset ctrl for 3.5 GHz, its DC curve, and the
    varactor network's fast gain and pole from a ctrl step at that ctrl."""
    code = runs.search_code(settings, bias, folder)
    curve = runs.code_curve(settings, bias, folder, code)
    tuning = Tuning(curve["ctrl"], curve["frequency"])
    ctrl = tuning.ctrl_estimate(F_TARGET)
    if not WINDOW[0] <= ctrl <= WINDOW[1]:
        raise BenchError(f"code {code} needs ctrl {ctrl:.3f} V for {F_TARGET / 1e9:g} GHz, outside the window")
    start = round(min(max(ctrl - runs.STEP_SIZE / 2, WINDOW[0]), WINDOW[1] - runs.STEP_SIZE), 3)
    vectors, _ = runs.run_ngspice(runs.step_deck(settings, bias, code, start, runs.STEP), folder, "step")
    ratio, tau, _ = runs.fast_gain(vectors)
    return {"code": code, "ctrl": tuning.ctrl_for(F_TARGET), "tuning": tuning, "ratio": ratio, "tau": tau}


def curve_source(fitted, vdd):
    """The fitted DC curve as a B source of the frequency shift in MHz, driven as the model drives it.

    The curve is read at ratio times ctrl less (ratio - 1) times the varactors' relaxed bias, so a ctrl
    step moves the frequency by the fast gain at once and by the DC gain after the pole. Beyond its end
    points it is flat, as in the model.
    """
    ctrl, frequency = fitted["tuning"].ctrl, fitted["tuning"].frequency
    shift = (frequency - F_TARGET) / 1e6
    points = [(min(0.0, ctrl[0] - 1.0), shift[0])] + list(zip(ctrl, shift)) + [(max(vdd, ctrl[-1] + 1.0), shift[-1])]
    table = ", ".join(f"{x:.5f}, {y:.5f}" for x, y in points)
    ratio = fitted["ratio"]
    return f"bcurve shift vss v=pwl({ratio:.6f}*v(ctrl) + {1 - ratio:.6f}*v(slow), {table})"


# closed loop

def control_block(vdd, name):
    """Run until wide has risen and fallen, then until V_B is within FLOOR_BAND of vfloor, then CYCLES
    more reference cycles. A stage that hits its limit writes what it has and ends the run.

    A stage that ends short of both its condition and its limit was aborted by ngspice. It ends the run
    too, because a later resume would start the analysis again from zero and run it to its end with
    no stop left, which cost 43 CPU-minutes after a failed run.
    """
    half = vdd / 2
    wide_limit = FIRST_EDGE + WIDE_CYCLES * PERIOD
    floor_limit = FIRST_EDGE + FLOOR_CYCLES * PERIOD
    give_up = [f"  write {name}.raw", "  quit", "end"]
    lines = [".control",
             f"stop when v(wide) > {half:.4f}",
             f"stop when time > {wide_limit:.9e}",
             "run",
             "let now = time[length(time) - 1]",
             f"if now ge {wide_limit:.9e}", *give_up,
             "let state = v(wide)[length(time) - 1]",
             f"if state le {half:.4f}", *give_up,
             "delete all",
             f"stop when v(wide) < {half:.4f}",
             f"stop when time > {wide_limit:.9e}",
             "resume",
             "let now = time[length(time) - 1]",
             f"if now ge {wide_limit:.9e}", *give_up,
             "let state = v(wide)[length(time) - 1]",
             f"if state ge {half:.4f}", *give_up,
             "delete all",
             f"let level = v(vfloor)[length(time) - 1] + {FLOOR_BAND:.4f}",
             "stop when v(vb) < $&level",
             f"stop when time > {floor_limit:.9e}",
             "resume",
             "let now = time[length(time) - 1]",
             f"if now ge {floor_limit:.9e}", *give_up,
             "let state = v(vb)[length(time) - 1]",
             "if state ge level", *give_up,
             "delete all",
             # the first judged reference edge is the first after the floor is reached
             f"let first = {FIRST_EDGE:.9e} + ceil((now - {FIRST_EDGE:.9e}) / {PERIOD:.9e}) * {PERIOD:.9e}",
             f"let finish = first + {CYCLES * PERIOD + TAIL:.9e}",
             "stop when time > $&finish",
             "resume",
             f"write {name}.raw",
             "quit",
             ".endc"]
    return lines


def guard():
    """The step guard as pulse sources, four breakpoints a source and period.

    phasedomain.guard_source would need a PWL of about 50,000 points for a run of 2500 cycles, so the
    same breakpoints are made by periodic sources instead.
    """
    starts = [(-GUARD_EARLY + k * 4 * GUARD_SPACING, GUARD_SPACING)
              for k in range(int(np.ceil((GUARD_EARLY + GUARD_LATE) / (4 * GUARD_SPACING))))]
    starts += [(PERIOD / 2 - GUARD_EARLY + k * 4 * FALL_SPACING, FALL_SPACING)
               for k in range(int(np.ceil(2 * GUARD_EARLY / (4 * FALL_SPACING))))]
    lines = []
    for index, (start, spacing) in enumerate(starts):
        lines += [f"vguard{index} guard{index} 0 pulse(0 1 {FIRST_EDGE + start:.6e} {spacing:.4g} {spacing:.4g} "
                  f"{spacing:.4g} {PERIOD:.6e})",
                  f"rguard{index} guard{index} 0 1k"]
    return lines


def oscillator(fitted, vdd):
    """The oscillator on the fitted curve, wrapped so that its phase node sits where phasedomain reads it."""
    return [".subckt settle_oscillator ctrl fb vdd vss",
            curve_source(fitted, vdd),
            f"xcore ctrl shift slow fb vdd vss phase_core fref={F_REF:g} ratio={RATIO} kfast=0 "
            f"tau={fitted['tau']:.6e} start={FIRST_EDGE - START_OFFSET:.6e} edge={phasedomain.q2_edge():.4g}",
            ".ends settle_oscillator"]


def deck(settings, fitted, name):
    vdd = float(settings["vdd"])
    stop = FIRST_EDGE + (FLOOR_CYCLES + CYCLES + 1) * PERIOD
    release = FIRST_EDGE - RELEASE
    lines = ["* settle bench, adaptive settling from a preset code",
             f".include {settings['header']}",
             f".include {settings['netlist']}",
             f".include {STDCELLS}",
             f".include {ROOT / 'benches/models/phase_domain.sp'}",
             "vdd vdd 0 {vdd}"]

    # controls, fallback released just before the first reference edge
    lines += pfdcp.logic_driver("en", "en", "vdd")
    lines += pfdcp.logic_driver("cal", "cal", 0)
    lines += [f"vfallback_set fallback_set 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 50e-12:.6e} 0)",
              "xfallback_drive fallback fallback_set vdd 0 sg13g2_buf_1"]

    # a CMOS reference with 50 ps edges, through a kit buffer
    lines += [f"vref ref_source 0 pulse(0 {{vdd}} {FIRST_EDGE - EDGE_RISE / 2:.6e} {EDGE_RISE:.4g} {EDGE_RISE:.4g} "
              f"{PERIOD / 2 - EDGE_RISE:.6e} {PERIOD:.6e})",
              "xref_drive refclk ref_source vdd 0 sg13g2_buf_1"]

    lines += [
        *pfdcp.LOOP_BLOCKS,
        *oscillator(fitted, vdd),
        "xosc ctrl fb vdd 0 settle_oscillator",
        *pfdcp.TOP_LOADS,
    ]

    # the filter starts at the preset, the detector idle
    preset = [f"v({node})={fitted['ctrl']:.6f}" for node in pfdcp.filter_nodes()]
    preset += [f"v(xpfd.yup)={vdd}", f"v(xpfd.ydn)={vdd}"]
    lines += guard()
    lines += [".ic " + " ".join(preset),
              f".options {pfdcp.OPTIONS}",
              ".save " + " ".join(f"v({node})" for node in SAVED),
              f".tran 10p {stop:.6e} 0 {MAX_STEP:.4g}"]
    lines += control_block(vdd, name)
    lines += [".end"]
    return "\n".join(lines) + "\n"


# figures

def events(time, wide, vb, vfloor, vdd, first_edge):
    """When wide first falls after it has risen, and when V_B then first comes within FLOOR_BAND of vfloor.

    The floor is vfloor at the first point after wide's fall plus FLOOR_BAND, as the control block sets
    its stop. V_B nears it by well under a microvolt a cycle, so vfloor read as it moves put the crossing
    one reference edge past the control block's at fast, 125 C and 1.14 V, and left the run a cycle short.
    """
    try:
        rise = blocks.crossing(time, wide, vdd / 2, True, 0.0)
    except measure.MeasureError:
        raise BenchError("wide never rises, so the controller never widened the loop") from None
    try:
        fall = blocks.crossing(time, wide, vdd / 2, False, rise)
    except measure.MeasureError:
        raise BenchError(f"wide is still asserted {(time[-1] - first_edge) * 1e6:.2f} us after the first "
                         f"reference edge (limit {WIDE_CYCLES} cycles)") from None
    level = vfloor[np.searchsorted(time, fall)] + FLOOR_BAND
    try:
        floor = blocks.crossing(time, vb, level, False, fall)
    except measure.MeasureError:
        raise BenchError(f"V_B is still {(vb[-1] - vfloor[-1]) * 1e3:.1f} mV above its floor {(time[-1] - first_edge) * 1e6:.2f} us "
                         f"after the first reference edge (limit {FLOOR_CYCLES} cycles)") from None
    return fall, floor


def figures(vectors, vdd):
    time = vectors["time"]
    level = vdd / 2
    ideal = FIRST_EDGE + PERIOD * np.arange(int((time[-1] - FIRST_EDGE) / PERIOD) + 1)
    wide_fall, floor_time = events(time, vectors["v(wide)"], vectors["v(vb)"], vectors["v(vfloor)"], vdd, FIRST_EDGE)

    # The run stops CYCLES after the first reference source edge at or past the step where V_B came
    # within the band, which can be one edge after the interpolated crossing, so the judged edges are
    # the last of the run.
    judged = ideal[ideal > floor_time][-(CYCLES + 1):]
    if judged.size < CYCLES + 1:
        raise BenchError(f"the run ends {judged.size - 1} reference cycles after V_B reached its floor, "
                         f"short of {CYCLES}")
    if time[-1] > judged[-1] + TAIL + PERIOD / 2:
        raise BenchError(f"the run goes on {(time[-1] - judged[-1]) * 1e9:.1f} ns past the last judged edge")

    # fb edges from the oscillator's phase node, against the reference source's edges
    fb_edges = phasedomain.fb_edges(vectors, "xosc", FIRST_EDGE - START_OFFSET, F_REF)
    if fb_edges.size < 2:
        raise BenchError(f"the run gave {fb_edges.size} fb edges")
    phase = measure._nearest(fb_edges, judged)
    delays = phase - judged
    if np.max(np.abs(delays)) > PERIOD / 4:
        raise BenchError(f"a judged reference edge has no fb edge within a quarter period "
                         f"(largest {np.max(np.abs(delays)) * 1e12:.0f} ps)")
    falling = phase + PERIOD / 2
    for edges, kind, bound in ((phase, "rising", EDGE_STEP), (falling[falling < time[-1]], "falling", FALL_STEP)):
        place = np.searchsorted(time, edges)
        steps = time[place] - time[place - 1]
        if np.max(steps) > bound:
            worst = int(np.argmax(steps))
            raise BenchError(f"a {kind} fb edge near the reference edge at {judged[worst] * 1e6:.4f} us fell in a "
                             f"{steps[worst] * 1e12:.1f} ps step, outside the guard")
    error = (judged[-1] - judged[0]) / (phase[-1] - phase[0]) - 1

    # The detector sees refclk through a kit buffer and fb through the counter's fb driver. Their difference
    # is read on the waveforms in the judged cycles, where the guard holds the step short, and added to the
    # first cycle's delay.
    fb_waves = measure.crossings(time, vectors["v(fb)"], level)
    ref_waves = measure.crossings(time, vectors["v(refclk)"], level)
    if fb_waves.size < 2 or ref_waves.size < 2:
        raise BenchError("the reference or fb waveform does not switch")
    buffers = (np.mean(measure._nearest(fb_waves, phase) - phase)
               - np.mean(measure._nearest(ref_waves, judged) - judged))
    if abs(buffers) > PERIOD / 4:
        raise BenchError(f"the fb and reference waveforms lie {buffers * 1e12:.0f} ps apart from their edges")
    start_error = measure._nearest(fb_edges, ideal[:1])[0] - ideal[0] + buffers

    inside = (time >= judged[0]) & (time <= judged[-1])
    if np.max(vectors["v(wide)"][inside]) > level:
        raise BenchError("wide rises again in the judged cycles")
    return {
        "error_ppm": abs(error) * 1e6,
        "wander_ps": float(np.ptp(delays[1:])) * 1e12,
        "start_error_ps": abs(start_error) * 1e12,
        "wide_fall_us": (wide_fall - FIRST_EDGE) * 1e6,
        "floor_us": (floor_time - FIRST_EDGE) * 1e6,
        "static_offset_ps": float(np.mean(delays + buffers)) * 1e12,
        "buffer_difference_ps": buffers * 1e12,
        "ctrl_final_v": float(np.mean(vectors["v(ctrl)"][inside])),
        "vb_final_v": float(np.mean(vectors["v(vb)"][inside])),
        "vfloor_v": float(np.mean(vectors["v(vfloor)"][inside])),
        "vb_peak_v": float(np.max(vectors["v(vb)"])),
        "cycles": int(round((judged[-1] - FIRST_EDGE) / PERIOD)),
    }


def main():
    settings = runs.environment()
    folder = Path(settings["dir"])
    vdd = float(settings["vdd"])

    bias = runs.bias_point(settings, folder)
    fitted = fit(settings, bias, folder)
    print(f"code = {fitted['code']}")
    print(f"ctrl_preset_v = {fitted['ctrl']:.5f}")
    print(f"kvco_dc_mhz_v = {float(fitted['tuning'].slope(fitted['ctrl'])) / 1e6:.2f}")
    print(f"fast_gain_ratio = {fitted['ratio']:.4f}")
    print(f"varactor_tau_ns = {fitted['tau'] * 1e9:.3f}")
    fit_cpu = runs.children_cpu()

    name = "settle"
    vectors, text = spice.run(deck(settings, fitted, name), folder, name)
    # a failed operating point falls back on a transient ramp, which drops every .ic
    if "transient op" in text.lower():
        raise BenchError("the loop's operating point did not converge, so the preset was lost")
    result = figures(vectors, vdd)
    np.savez_compressed(folder / "settle_summary.npz", **{key.replace("(", "_").replace(")", "").replace(".", "_"): value
                                                           for key, value in vectors.items()})
    for key in ("static_offset_ps", "buffer_difference_ps", "ctrl_final_v", "vb_final_v", "vfloor_v", "vb_peak_v"):
        print(f"{key} = {result[key]:.4f}")
    print(f"cycles = {result['cycles']}")
    print(f"cpu_minutes_fit = {fit_cpu:.2f}")
    print(f"cpu_minutes = {runs.children_cpu():.2f}")
    for key in ("wide_fall_us", "floor_us", "start_error_ps", "wander_ps", "error_ppm"):
        print(f"{key} = {result[key]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, runs.BenchError, spice.SpiceError, measure.MeasureError, raw.RawError, ValueError) as error:
        print(f"Error: {error}")
        sys.exit(1)
