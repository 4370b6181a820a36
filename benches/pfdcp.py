#!/usr/bin/env python3
"""Reference spur bench: detector, pump, controller, filter and bias in lock around a phase-domain oscillator
and the divider's fb driver."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import phasedomain  # noqa: E402
from benches.plan import F_REF, PERIOD, RATIO, STDCELLS, WINDOW  # noqa: E402
from kentri import measure, raw, spice, spur  # noqa: E402

KVCO_BOUND = 800e6
CYCLES = 32

# oscillator of code 3 at typical near vmid, from the model bench: DC gain from the fixed-ctrl runs,
# fast gain and its relaxation from a small ctrl step
VCENTER = 0.57
KVCO_DC = 430e6
KVCO_FAST = 330e6
TAU = 16e-9

# closed loop, judged over its last CYCLES cycles after SETTLE cycles
FIRST_EDGE = 2e-9
SETTLE = 8
STOP = FIRST_EDGE + (SETTLE + CYCLES) * PERIOD + PERIOD / 2

# Lock at the end: the mean delay of the last 16 cycles may differ from that of the 16 before by
# DRIFT_LIMIT. The loop starts within a few ps of its offset and settles towards it at 0.5 MHz, so a
# locked loop still moves 1 to 2 ps in that time, and the spur does not depend on it. With 8 cycles
# before the judged ones instead of 32, the spur of every sample of the earlier three-corner run
# moved by less than 0.5 dB and the drift stayed below 3.3 ps. No delay may lie further than
# WANDER_LIMIT from another. The delays are read from the oscillator's phase node against the ideal
# reference edges, so they carry no time-grid error.
DRIFT_LIMIT = 5e-12
WANDER_LIMIT = 20e-12

# Open-loop run that finds the fb delay of zero net pump charge, read after its first cycle. Over
# ten samples a corner its delays covered +80 to -78 ps at slow and +29 to -130 ps at fast, which
# spans every balance seen so far (-52 to +5 ps).
BALANCE_LAG = 25e-12
BALANCE_SWEEP = 24e-12
BALANCE_CYCLES = 9
BALANCE_SKIP = 1
# capacitance on ctrl (C2, varactors and wires, 5.2 pF) over C1 (90 pF)
SHARE = 5.2 / 90

# The default chgtol of 10 fC moved the pump's net charge by about 0.4 fC a cycle and the static
# offset by 20 ps. With 1 fC the offset agrees within 0.3 ps with 20 ps steps and reltol 1e-4.
# Steps of up to 1 ns between edges instead of 250 ps moved the spur of a fast sample by 0.01 dB,
# and trtol=10 halves the rejected steps and moved it by 0.1 dB more. Together they read the spur
# 0.3 to 1.0 dB higher at slow, where the pump pulses are widest.
MAX_STEP = 1e-9
OPTIONS = "chgtol=1e-15 trtol=10"


# the transistor blocks around the oscillator, shared with the settle bench
LOOP_BLOCKS = [
    "xbias en ibias_vco ibias_div ibias_buf ibias_pump vmid vfloor vdd 0 bias",
    "xpfd refclk fb up upb dn dnb vdd 0 pfd",
    "xpump up upb dn dnb vb ibias_pump cal vmid ctrl vdd 0 charge_pump",
    "xcontrol up dn fallback vfloor vb wide vdd 0 bandwidth_control",
    "xfilter ctrl wide vdd 0 loop_filter",
]
TOP_LOADS = [
    # mirror inputs of the oscillator, divider and buffer that the bias block feeds
    "xload_vco ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=0.5u ng=2",
    "xload_div ibias_div ibias_div 0 0 sg13_lv_nmos w=3u l=0.13u",
    "xload_buf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=2u l=0.5u",

    # wire loads of the top level
    "xwire_fb fb 0 cparasitic c=20f",
    "xwire_ctrl ctrl 0 cparasitic c=15f",
    "xwire_up up 0 cparasitic c=5f",
    "xwire_dn dn 0 cparasitic c=5f",
    "xwire_upb upb 0 cparasitic c=5f",
    "xwire_dnb dnb 0 cparasitic c=5f",
    "xwire_ibias_vco ibias_vco 0 cparasitic c=30f",
    "xwire_ibias_div ibias_div 0 cparasitic c=30f",
    "xwire_ibias_buf ibias_buf 0 cparasitic c=30f",
    "xwire_ibias_pump ibias_pump 0 cparasitic c=30f",

    # the logic's clock input on fb, a kit buffer as in the lock bench's logic
    "xmash_clock mash_clock fb vdd 0 sg13g2_buf_1",
]


class BenchError(RuntimeError):
    pass


def logic_driver(name, node, level):
    """A DC logic level reaching an input through a kit buffer, as a register output would."""
    return [f"v{name}_set {name}_set 0 {{{level}}}", f"x{name}_drive {node} {name}_set vdd 0 sg13g2_buf_1"]


def filter_nodes():
    """The filter's plates and the inner nodes of its cap_cmim, preset with ctrl."""
    text = (ROOT / "circuits/loop_filter.sp").read_text()
    nodes = {"ctrl"}
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower().startswith("x") and any(word.lower() == "cap_cmim" for word in words):
            nodes.add(f"xfilter.{words[0].lower()}.1")
            for node in words[1:3]:
                if node.lower() not in ("vss", "0", "gnd", "ctrl"):
                    nodes.add(f"xfilter.{node.lower()}")
    return sorted(nodes)


def deck(settings, gain, lag, stop, sweep=0.0):
    """The bench deck. gain scales the oscillator's tuning (0 holds fb at 125 MHz), lag delays fb,
    and sweep moves every later fb edge that much earlier than the one before.

    Every deck has the same instances in the same order, so a seed draws the same mismatch in each.
    """
    speedup = 1 + sweep / PERIOD
    vdd = float(settings["vdd"])
    lines = ["* pfdcp bench, reference spur in lock with fallback asserted",
             f".include {settings['header']}",
             f".include {settings['netlist']}",
             f".include {STDCELLS}",
             f".include {ROOT / 'benches/models/phase_domain.sp'}",
             "vdd vdd 0 {vdd}"]

    # controls, fallback asserted so V_B sits at its floor
    lines += logic_driver("en", "en", "vdd")
    lines += logic_driver("cal", "cal", 0)
    lines += logic_driver("fallback", "fallback", "vdd")

    # a CMOS reference with 50 ps edges, through a kit buffer
    lines += [f"vref ref_source 0 pulse(0 {{vdd}} {FIRST_EDGE - 25e-12:.6e} 50p 50p {PERIOD / 2 - 50e-12:.6e} {PERIOD:.6e})",
              "xref_drive refclk ref_source vdd 0 sg13g2_buf_1"]

    lines += [
        *LOOP_BLOCKS,
        f"xosc ctrl fb vdd 0 phase_oscillator fref={F_REF:g} ratio={RATIO} f0={RATIO * F_REF * speedup:.12g} vcenter={VCENTER} "
        f"kdc={gain * KVCO_DC:g} kfast={gain * KVCO_FAST:g} tau={TAU:g} start={FIRST_EDGE + lag:.6e} edge={phasedomain.q2_edge():.4g}",
        *TOP_LOADS,
    ]
    # The reference's edges get the step guard too. In lock its buffer switches 55 to 140 ps after the
    # divided edge, at slow past the end of that edge's guard, and in the open-loop run fb sweeps away from it.
    # Unguarded, refclk's edges came up to 1.6 ps off, which moved the balance and the locked offset by
    # a few ps and left some samples walking 4 ps within the judged cycles.
    rising = oscillator_edges(lag, stop, sweep)
    fb_period = PERIOD / (1 + sweep / PERIOD)
    references = reference_edges(stop)
    lines += phasedomain.guard_source(np.concatenate([rising, rising + fb_period / 2, references, references + PERIOD / 2]))

    # The operating point is solved with ctrl and the filter held at the level that gives 3.5 GHz and
    # the detector idle, so the run starts in lock with every other node at its own DC level.
    preset = [f"v({node})={VCENTER}" for node in filter_nodes()]
    preset += [f"v(xpfd.yup)={vdd}", f"v(xpfd.ydn)={vdd}"]
    lines += [".ic " + " ".join(preset),
              f".options {OPTIONS}",
              f".save v(refclk) v(fb) v(ctrl) v(xfilter.top) v(up) v(dn) v(vb) v(wide) v({phasedomain.lead_node('xosc')})",
              f".tran 10p {stop:.6e} 0 {MAX_STEP:.4g}",
              ".end"]
    return "\n".join(lines) + "\n"


def reference_edges(stop):
    """Mid-swing times of the reference source's rising edges up to stop."""
    return FIRST_EDGE + PERIOD * np.arange(int((stop - FIRST_EDGE) / PERIOD) + 1)


def oscillator_edges(lag, stop, sweep=0.0):
    """The oscillator's own rising edges as started, where its step guard goes.

    In lock the divided edges lie near these, and not at the reference source's edges, because fb's
    driver is slower than the reference's buffer by 10 to 50 ps. With the gain at zero they are exact.
    """
    speedup = 1 + sweep / PERIOD
    start = (FIRST_EDGE + lag) / speedup
    return start + PERIOD / speedup * np.arange(int((stop - start) * F_REF * speedup) + 1)


def run_ngspice(deck, folder, name):
    return spice.run(deck, folder, name)[0]


def balance(settings, folder, vdd):
    """The fb lag at which the pump's net charge in a cycle is zero, from one open-loop run.

    The oscillator's gain is set to zero and its frequency raised a little, so each fb edge comes
    BALANCE_SWEEP earlier against the reference than the one before. The filter's charge (C1's
    voltage plus SHARE times ctrl) is read a quarter period before each reference edge, where the
    pump is idle, and its step over a cycle is the net charge of that cycle's pulses. C1's voltage
    alone would carry the redistribution from C2 through R, which lasts about 34 ns. The balance
    lies between the two cycles where the step changes sign. Starting the loop there saves the
    microseconds that the fallback loop needs to walk from zero to its static offset.
    """
    stop = FIRST_EDGE + BALANCE_CYCLES * PERIOD + PERIOD / 2
    vectors = run_ngspice(deck(settings, 0.0, BALANCE_LAG, stop, BALANCE_SWEEP), folder, "balance")
    time = vectors["time"]
    ref_edges = reference_edges(stop)[BALANCE_SKIP:BALANCE_CYCLES + 1]
    delays = detector_delays(vectors, vdd, BALANCE_LAG, ref_edges, oscillator_edges(BALANCE_LAG, stop, BALANCE_SWEEP))
    # the lag that a deck at exactly 125 MHz would need for each of these fb edges
    nominal = FIRST_EDGE + PERIOD * np.arange(BALANCE_SKIP, BALANCE_CYCLES + 1)
    lags = (nominal + BALANCE_LAG) / (1 + BALANCE_SWEEP / PERIOD) - nominal
    quiet = ref_edges - PERIOD / 4
    charge = np.interp(quiet, time, vectors["v(xfilter.top)"]) + SHARE * np.interp(quiet, time, vectors["v(ctrl)"])
    steps = np.diff(charge)
    delays, lags = delays[:-1], lags[:-1]
    print(f"balance_delay_first_ps = {delays[0] * 1e12:.3f}")
    print(f"balance_delay_last_ps = {delays[-1] * 1e12:.3f}")

    # the net charge grows with the delay as the UP pulse does
    if not np.all(np.diff(delays) < 0):
        raise BenchError("the fb delay does not fall from cycle to cycle in the open-loop run")
    changes = np.flatnonzero((steps[:-1] > 0) & (steps[1:] <= 0))
    if changes.size != 1 or steps[0] <= 0 or steps[-1] >= 0:
        raise BenchError(f"the pump's net charge does not cross zero once between {delays[0] * 1e12:.0f} "
                         f"and {delays[-1] * 1e12:.0f} ps of delay")
    index = changes[0]
    share = steps[index] / (steps[index] - steps[index + 1])
    target = delays[index] + share * (delays[index + 1] - delays[index])
    lag = lags[index] + share * (lags[index + 1] - lags[index])
    if abs(target) > PERIOD / 4:
        raise BenchError(f"the pump balances only at {target * 1e12:.0f} ps of delay")
    return lag, target


def detector_delays(vectors, vdd, lag, edges, guards):
    """Delay from each ideal reference edge to the nearest fb edge, as the detector sees them.

    The fb edges come from the oscillator's phase node. The delays of the reference's kit buffer and of the fb
    driver differ, and the difference is read on the waveforms in the cycles where fb lies inside the step
    guard, and added.
    """
    time = vectors["time"]
    fb_edges = phasedomain.fb_edges(vectors, "xosc", FIRST_EDGE + lag, F_REF)
    if len(fb_edges) < 2:
        raise BenchError(f"the run gave {len(fb_edges)} fb edges")
    phase = measure._nearest(fb_edges, edges)
    delays = phase - edges
    if np.max(np.abs(delays)) > PERIOD / 4:
        raise BenchError(f"a reference edge has no fb edge within a quarter period (largest {np.max(np.abs(delays)) * 1e12:.0f} ps)")
    guarded = np.abs(measure._nearest(guards, phase) - phase) < phasedomain.GUARD_WINDOW / 2
    if not np.any(guarded):
        raise BenchError("no fb edge lies inside the step guard, so the buffers' difference cannot be read")
    ref_waves = measure.crossings(time, vectors["v(refclk)"], vdd / 2)
    fb_waves = measure.crossings(time, vectors["v(fb)"], vdd / 2)
    if len(ref_waves) < 2 or len(fb_waves) < 2:
        raise BenchError("the reference or fb waveform does not switch")
    buffers = (np.mean(measure._nearest(fb_waves, phase[guarded]) - phase[guarded])
               - np.mean(measure._nearest(ref_waves, edges[guarded]) - edges[guarded]))
    if abs(buffers) > PERIOD / 4:
        raise BenchError(f"the fb and reference waveforms lie {buffers * 1e12:.0f} ps apart from their edges")
    return delays + buffers


def pulse_widths(time, signal, level, start, end):
    """Mean length of the high pulses that begin in [start, end)."""
    rises = measure.crossings(time, signal, level)
    falls = measure.crossings(time, signal, level, rising=False)
    widths = []
    for rise in rises[(rises >= start) & (rises < end)]:
        after = falls[falls > rise]
        if after.size == 0:
            raise BenchError(f"a pulse that rises at {rise * 1e9:.3f} ns never falls")
        widths.append(after[0] - rise)
    if not widths:
        raise BenchError("no pulse in the judged cycles")
    return float(np.mean(widths)), len(widths)


def figures(vectors, vdd, lag):
    time = vectors["time"]
    if time[-1] < STOP * (1 - 1e-6):
        raise BenchError(f"the run ends at {time[-1]:.4g} s, short of {STOP:.4g} s")
    end = time[-1]
    start = end - CYCLES * PERIOD
    ideal = reference_edges(end)
    judged = ideal[(ideal >= start) & (ideal < end - PERIOD / 4)]
    if len(judged) < CYCLES - 1:
        raise BenchError(f"{len(judged)} reference edges in the judged cycles")
    delays = detector_delays(vectors, vdd, lag, judged, oscillator_edges(lag, end))

    inside = (time >= start) & (time <= end)
    ctrl = vectors["v(ctrl)"]
    amplitude, dbc = spur.reference_spur(time, ctrl, KVCO_BOUND, F_REF, cycles=CYCLES, end=end)
    up_width, up_count = pulse_widths(time, vectors["v(up)"], vdd / 2, start, end)
    dn_width, dn_count = pulse_widths(time, vectors["v(dn)"], vdd / 2, start, end)
    half = len(delays) // 2
    return {
        "spur_dbc": dbc,
        "ripple_125mhz_mv": amplitude * 1e3,
        "static_offset_ps": float(np.mean(delays)) * 1e12,
        "wander_ps": float(np.ptp(delays)) * 1e12,
        "offset_drift_ps": float(np.mean(delays[half:]) - np.mean(delays[:half])) * 1e12,
        "ctrl_ripple_mv": float(np.ptp(ctrl[inside])) * 1e3,
        "ctrl_mean_v": float(np.mean(ctrl[inside])),
        "ctrl_low_v": float(np.min(ctrl[inside])),
        "ctrl_high_v": float(np.max(ctrl[inside])),
        "up_width_ps": up_width * 1e12,
        "dn_width_ps": dn_width * 1e12,
        "pulses": min(up_count, dn_count),
        "vb_v": float(np.mean(vectors["v(vb)"][inside])),
        "wide_v": float(np.max(vectors["v(wide)"][inside])),
    }


def main():
    try:
        settings = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                    "dir": os.environ["SIGNOFF_DIR"], "vdd": os.environ["SIGNOFF_VDD"]}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this bench through signoff") from None
    folder = Path(settings["dir"])
    vdd = float(settings["vdd"])

    lag, target = balance(settings, folder, vdd)
    print(f"start_delay_ps = {target * 1e12:.3f}")
    vectors = run_ngspice(deck(settings, 1.0, lag, STOP), folder, "pfdcp")
    result = figures(vectors, vdd, lag)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    np.savez_compressed(folder / "pfdcp_summary.npz", **{key.replace("(", "_").replace(")", ""): value
                                                          for key, value in vectors.items()})

    for name in ("static_offset_ps", "wander_ps", "offset_drift_ps", "ctrl_ripple_mv", "ripple_125mhz_mv",
                 "ctrl_mean_v", "up_width_ps", "dn_width_ps", "vb_v"):
        print(f"{name} = {result[name]:.4f}")
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")

    # a spur read from a loop that is not in lock means nothing
    if abs(result["offset_drift_ps"]) > DRIFT_LIMIT * 1e12 or result["wander_ps"] > WANDER_LIMIT * 1e12:
        raise BenchError(f"the delay drifts by {result['offset_drift_ps']:.2f} ps and wanders by "
                         f"{result['wander_ps']:.1f} ps over the last {CYCLES} cycles, so the loop has not settled")
    if result["ctrl_low_v"] < WINDOW[0] or result["ctrl_high_v"] > WINDOW[1]:
        raise BenchError(f"ctrl left the window ({result['ctrl_low_v']:.3f} to {result['ctrl_high_v']:.3f} V)")
    if result["wide_v"] > vdd / 2:
        raise BenchError("wide is asserted with fallback set")
    print(f"spur_dbc = {result['spur_dbc']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SpiceError, measure.MeasureError, raw.RawError, spur.SpurError) as error:
        print(f"Error: {error}")
        sys.exit(1)
