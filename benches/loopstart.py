"""The whole transistor loop started in lock from its operating point, shared by the agreement and inlock benches."""

import copy
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import blockruns as runs
from benches import lock
from benches.plan import F_TARGET, PERIOD, RATIO, STDCELLS, WINDOW
from kentri import compare, measure, raw, spice
from model.tuning import Tuning

ROOT = Path(__file__).resolve().parent.parent

# The oscillator copies that give the preset take the same step, so their trap offset matches the loop's.
# At typical 30 steps a cycle gave error_pct within 0.9 points of 50 steps. 20 steps moved
# the adaptive run at typical from 28.8 to 24.1% for three quarters of the CPU, which CI's budget needs.
STEPS_PER_CYCLE = 20
STEP = 1 / (F_TARGET * STEPS_PER_CYCLE)

# start from the operating point
FIRST_FB = 16e-9
# later start runs stop this long after the previous try's first fb edge
FIRST_AFTER = 1e-9
# The varactors' charge moves onto ctrl in the first nanoseconds of swing, about 6 mV at typical,
# and the loop would take hundreds of ns to work off the phase it costs. ctrl is read over the last
# DUMP_READ before the first fb edge, and C2 starts that far below C1 when it is more than DUMP_LIMIT.
DUMP_READ = 2e-9
DUMP_LIMIT = 0.3e-3

# A bench's offset moves reference edge STEP_EDGE and every later one, once the fb frequency over
# the FREQUENCY_CYCLES cycles before it is within START_LIMIT. At most START_TRIES runs find the preset.
STEP_EDGE = 12
FREQUENCY_CYCLES = 8
START_TRIES = 6
START_LIMIT = 20e-6
# ngspice's meas read one try 0.5 ppm inside the limit that the bench's own crossings put outside it,
# and a run that goes on wrongly costs a whole full run, so the pause judges this much tighter
JUDGE_MARGIN = 1e-6
# adaptive mode: fallback falls this long before the first reference edge
RELEASE = 0.5e-9

FLOOR_NODES = ("xcore.vb", "xcore.xcontrol.xcbw.1", "xcore.vfloor", "xcore.xbias.xcfl.1")
# nodes that settle over tens of nanoseconds, carried from one start run to the next
WELLS = tuple(f"xcore.xvco.{side}{section}" for section in range(4) for side in ("vsp", "vsn", "vbv"))
SLOW_NODES = ("xcore.xfilter.top", "xcore.vb") + WELLS
SAVED = " ".join(f"v({node})" for node in ("refclk", "fb", "xcore.ctrl", "xcore.wide", "xcore.up", "xcore.dn",
                                             "xcore.tankp", "xcore.tankn") + SLOW_NODES)
# N = 14 on the select pins, as the MASH gives with spread off
SELECT = (0, 1, 0)
# the divider chain's own state run, where the loop's operating point needs it
CHAIN_SPLIT = 0.1
CHAIN_SETTLE = 5e-9

# At typical the held loop's operating point fails plain Newton and both gmin ladders, and only
# source stepping converges, after about 24 s of CPU spent in the ladders in every run. The loop
# decks therefore skip the ladders, and a run whose source stepping fails goes again with them.
SKIP_GMIN = ".option gminsteps=0"


BenchError = runs.BenchError


@dataclass
class Variant:
    """What a bench changes in the loop deck: its own includes, the lines that drive sel (the fixed
    N = 14 by default), the core's subcircuit with any extra ports, and more lines and saved vectors."""
    includes: tuple = ()
    select: tuple = None
    core: str = "kentri_core"
    lines: tuple = ()
    saves: str = ""


PLAIN = Variant()


# preset

def preset(settings, folder):
    """The bias point, the code that the bank search keeps, and the ctrl for 3.5 GHz on that code's curve.

    The curve is read as the loop runs (mean read, the loop's step), so the trap offset is in the
    preset. It only seeds the start, whose tries correct ctrl from the loop's own frequency, so a copy
    that still drifts in its read window is reported and kept.
    """
    bias = runs.bias_point(settings, folder)
    code = runs.search_code(settings, bias, folder)
    curves = {code: runs.code_curve(settings, bias, folder, code, fitted=False, step=STEP, seed=True)}
    ctrl = Tuning(curves[code]["ctrl"], curves[code]["frequency"]).ctrl_estimate(F_TARGET)
    if not WINDOW[0] <= ctrl <= WINDOW[1]:
        raise BenchError(f"code {code} needs ctrl {ctrl:.3f} V for {F_TARGET / 1e9:g} GHz, outside the window")
    print(f"code = {code}")
    print(f"ctrl_preset_v = {ctrl:.5f}")
    return bias, code, ctrl, curves


# whole transistor loop

def reference_source(edges):
    """A CMOS clock with 50 ps edges rising at the given times; low before the first and after the last."""
    points = [(0.0, "0")]
    for edge in edges:
        for moment, level in ((edge - 25e-12, "0"), (edge + 25e-12, "{vdd}"),
                              (edge + PERIOD / 2 - 25e-12, "{vdd}"), (edge + PERIOD / 2 + 25e-12, "0")):
            points.append((moment, level))
    return "vref ref_source 0 pwl(" + " ".join(f"{moment:.6e} {level}" for moment, level in points) + ")"


def block_point_deck(settings, code, ctrl):
    """Oscillator, buffer, divide-by-2, pump, controller, filter and bias at ctrl, named as in the loop."""
    vdd = float(settings["vdd"])
    lines = [f"* loop start, block operating point at ctrl {ctrl:.4f} V", f".include {settings['header']}",
             f".include {settings['netlist']}", "vdd vdd 0 {vdd}",
             "vhi hi_set 0 {vdd}", "rhi hi_set hi 1k", "rlo lo 0 1k", f"vctrl ctrl 0 {ctrl:.6f}"]
    banks = " ".join("hi" if (code >> bit) & 1 else "lo" for bit in range(3))
    lines += [
        "xbias hi ibias_vco ibias_div ibias_buf ibias_pump vmid vfloor vdd 0 bias",
        f"xvco ctrl {banks} ibias_vco tankp tankn vdd 0 vco",
        "xbuffer tankp tankn ibias_buf ckout_p ckout_n vdd 0 output_buffer",
        "xhalf tankp tankn ibias_div halfp halfn vdd 0 divide_by_2",
        "xpump lo hi lo hi vb ibias_pump lo vmid ctrl vdd 0 charge_pump",
        "xcontrol lo lo hi vfloor vb wide vdd 0 bandwidth_control",
        "xfilter ctrl wide vdd 0 loop_filter",
        f".ic v(tankp)={vdd - lock.KICK:.4f} v(xhalf.mp)={vdd:.4f} v(xhalf.mn)={vdd - lock.LATCH_SPLIT:.4f}",
        ".op",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def chain_state(settings, folder, start):
    """Every node of the divider chain after the divide-by-2, as loop node names, CHAIN_SETTLE after a
    start from zero state with the supply up and the chain's inputs held apart."""
    common = (start["point"]["xcore.halfp"] + start["point"]["xcore.halfn"]) / 2
    lines = ["* loop start, divider chain state", f".include {settings['header']}", f".include {settings['netlist']}",
             "vdd vdd 0 {vdd}", f"vhalfp halfp 0 {common + CHAIN_SPLIT / 2:.4f}",
             f"vhalfn halfn 0 {common - CHAIN_SPLIT / 2:.4f}"]
    lines += [f"vsel{bit} sel{bit} 0 {'{vdd}' if value else 0}" for bit, value in enumerate(SELECT)]
    lines += ["xpreamp halfp halfn divclk vdd 0 cvs_preamp",
              "xprescaler divclk mode prescaled vdd 0 prescaler_45",
              "xcounter prescaled sel0 sel1 sel2 mode fb vdd 0 modulus_counter",
              "xwire_fb fb 0 cparasitic c=20f",
              f".tran {STEP:.5g} {CHAIN_SETTLE:.5g} 0 {STEP:.5g} uic", ".end"]
    vectors, _ = runs.run_ngspice("\n".join(lines) + "\n", folder, "chain")
    state = {}
    for name, values in vectors.items():
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        if "#" in node or node in ("vdd", "halfp", "halfn", "sel0", "sel1", "sel2"):
            continue
        state[node if node == "fb" else f"xcore.{node}"] = float(values[-1])
    if "fb" not in state:
        raise BenchError("the divider chain run gave no fb")
    return state


def block_point(settings, folder, code, ctrl):
    """Every node voltage of the block operating point, as loop node names."""
    vectors, _ = runs.run_ngspice(block_point_deck(settings, code, ctrl), folder, "point")
    point = {}
    for name, value in vectors.items():
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        if "#" in node or node.endswith(".dt") or node in ("vdd", "hi_set", "hi", "lo", "ckout_p", "ckout_n"):
            continue
        point[f"xcore.{node}"] = float(np.ravel(value)[0])
    if not point:
        raise BenchError("the block operating point gave no node voltages")
    return point


def buffer_delay(settings, folder):
    """Delay of the reference's kit buffer into the detector, from one edge with fb held low."""
    lines = ["* loop start, reference buffer delay", f".include {settings['header']}",
             f".include {settings['netlist']}", f".include {STDCELLS}", "vdd vdd 0 {vdd}",
             reference_source([1e-9]), "vfb fb 0 0",
             "xref_drive refclk ref_source vdd 0 sg13g2_buf_1",
             "xpfd refclk fb up upb dn dnb vdd 0 pfd",
             ".save v(refclk)", f".tran {STEP:.5g} 3e-9 0 {STEP:.5g}", ".end"]
    vectors, _ = runs.run_ngspice("\n".join(lines) + "\n", folder, "buffer")
    edges = measure.crossings(vectors["time"], vectors["v(refclk)"], float(settings["vdd"]) / 2)
    if edges.size != 1:
        raise BenchError(f"the reference buffer gave {edges.size} rising edges for one")
    return float(edges[0]) - 1e-9


def start_terms(settings, start, bias):
    """.ic terms that hold the loop at its operating point in lock while ngspice solves it."""
    vdd = float(settings["vdd"])
    ctrl = start["ctrl"]
    terms = dict(start["point"])
    terms.update({node: ctrl for node in lock.filter_nodes()})
    terms.update({node: bias["vfloor"] for node in FLOOR_NODES})
    terms.update({f"xcore.{node}": level for node, level in bias["nodes"].items() if node != "vfloor"})
    terms.update(start.get("slow", {}))
    terms.update(start.get("chain", {}))

    # The varactors dump charge onto ctrl while the swing builds, so C2 starts below C1 by that much.
    for node in ("xcore.ctrl", "xcore.xfilter.xc2.1"):
        terms[node] = ctrl - start.get("dump", 0.0)

    # ngspice has no noise, so the tank and the divider latch start unbalanced, and the detector reset
    terms["xcore.tankp"] = start["point"]["xcore.tankp"] - lock.KICK
    terms["xcore.xhalf.mp"] = vdd
    terms["xcore.xhalf.mn"] = vdd - lock.LATCH_SPLIT
    terms["xcore.xpfd.yup"] = vdd
    terms["xcore.xpfd.ydn"] = vdd
    return " ".join(f"v({node})={level:.6f}" for node, level in terms.items())


def loop_deck(settings, code, start, bias, mode, edges, stop, title, judge=None, variant=PLAIN):
    """The whole loop from its operating point in lock; with no edges the reference stays low."""
    lines = [f"* whole loop in lock, {title}", f".include {settings['header']}", f".include {settings['netlist']}",
             f".include {ROOT / 'circuits/kentri_core.sp'}", f".include {STDCELLS}"]
    lines += [f".include {path}" for path in variant.includes]
    lines += ["vdd vdd 0 {vdd}"]
    for bit in range(3):
        lines += lock.logic_driver(f"bank{bit}", f"bank{bit}", "vdd" if (code >> bit) & 1 else 0)
    if variant.select is None:
        for bit, value in enumerate(SELECT):
            lines += lock.logic_driver(f"sel{bit}", f"sel{bit}", "vdd" if value else 0)
    else:
        lines += list(variant.select)
    lines += lock.logic_driver("en", "en", "vdd")
    lines += lock.logic_driver("cal", "cal", 0)
    if edges and mode == "adaptive":
        release = edges[0] - RELEASE
        lines += [f"vfallback_set fallback_set 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 50e-12:.6e} 0)",
                  "xfallback_drive fallback fallback_set vdd 0 sg13g2_buf_1"]
    else:
        lines += lock.logic_driver("fallback", "fallback", "vdd")
    lines += [reference_source(edges) if edges else "vref ref_source 0 0"]
    lines += [
        "xref_drive refclk ref_source vdd 0 sg13g2_buf_1",
        f"xcore refclk ckout_p ckout_n fb sel0 sel1 sel2 bank0 bank1 bank2 fallback cal en vdd 0 {variant.core}",
        # serializer clock load, 80 fF of cap_cmim a side
        "xload_p ckout_p 0 cap_cmim w=7.3u l=7.3u",
        "xload_n ckout_n 0 cap_cmim w=7.3u l=7.3u",
        *variant.lines,
        f".ic {start_terms(settings, start, bias)}",
        f".save {SAVED} {variant.saves}".rstrip(),
    ]
    if judge:
        lines += judge_control(settings, edges, title)
    lines += [SKIP_GMIN, f".tran {STEP:.5g} {stop:.9e} 0 {STEP:.5g}", ".end"]
    return "\n".join(lines) + "\n"


def run_loop(deck, folder, name):
    """A loop deck through ngspice, run again with every operating point method where source
    stepping alone found no operating point."""
    vectors, text = spice.run(deck, folder, name)
    if "transient op" in text.lower():
        vectors, text = spice.run(deck.replace(SKIP_GMIN + "\n", ""), folder, name)
    return vectors, text


def judge_control(settings, edges, name):
    """A control block that pauses the run once fb edge STEP_EDGE has passed and goes on to the end
    only if fb's frequency over the FREQUENCY_CYCLES cycles before it is within START_LIMIT.

    A pause at a fixed time misses fb edge STEP_EDGE when the try runs slow, and meas then fails. The
    run therefore pauses half a period after reference edge STEP_EDGE - 1 and goes on to fb's next
    rising edge, which is edge STEP_EDGE whichever way the try is off.
    """
    level = float(settings["vdd"]) / 2
    early = edges[STEP_EDGE - FREQUENCY_CYCLES] - PERIOD / 2
    late = edges[STEP_EDGE - 1] + PERIOD / 2
    return [
        ".control",
        f"stop when time > {late:.9e}",
        "run",
        "delete all",
        f"stop when v(fb) < {level:.4f}",
        "resume",
        "delete all",
        f"stop when v(fb) > {level:.4f}",
        "resume",
        "delete all",
        f"meas tran early when v(fb)={level:.4f} rise=1 td={early:.9e}",
        f"meas tran late when v(fb)={level:.4f} rise=1 td={late:.9e}",
        f"let error = {FREQUENCY_CYCLES * PERIOD:.9e} / (late - early) - 1",
        f"if abs(error) le {START_LIMIT - JUDGE_MARGIN:.3e}",
        "  resume",
        "end",
        f"write {name}.raw {SAVED}",
        "quit",
        ".endc",
    ]


def first_feedback(settings, folder, code, start, bias, mode, stop=FIRST_FB, name="start", variant=PLAIN):
    """The first fb edge from the start with the reference held low, and how far ctrl then stands above
    C1 before it. The DN that the edge sets moves ctrl only after it."""
    vectors, text = run_loop(loop_deck(settings, code, start, bias, mode, [], stop, "first fb edge", variant=variant),
                             folder, name)
    if "transient op" in text.lower():
        if "chain" in start:
            raise BenchError(f"the loop's operating point did not converge in {name}, with the divider chain held too")
        # The chain's operating point has no solution at ss and -40 C, so there the start also holds
        # the chain in a state that it reaches from zero.
        print(f"the loop's operating point did not converge in {name}, so the start holds the divider chain too")
        start["chain"] = chain_state(settings, folder, start)
        return first_feedback(settings, folder, code, start, bias, mode, stop, name, variant)
    time = vectors["time"]
    edges = measure.crossings(time, vectors["v(fb)"], float(settings["vdd"]) / 2)
    if not edges.size or edges[0] < DUMP_READ:
        raise BenchError(f"the divider gave no fb edge between {DUMP_READ * 1e9:.0f} and {stop * 1e9:.1f} ns")
    first = float(edges[0])
    inside = (time >= first - DUMP_READ) & (time <= first)
    ctrl = float(np.trapezoid(vectors["v(xcore.ctrl)"][inside], time[inside]) / np.ptp(time[inside]))
    return first, ctrl - float(np.interp(first, time, vectors["v(xcore.xfilter.top)"]))


def reference_edges(first, count, offset):
    """count reference edge times from the first, later by offset from STEP_EDGE on."""
    return [first + index * PERIOD + (offset if index >= STEP_EDGE else 0.0) for index in range(count)]


def loop_run(settings, folder, code, start, bias, mode, name, offset, after, judge=True):
    """One full run from the start, its first reference edge on the start run's first fb edge, and
    `after` reference edges from the offset one on. A judged run pauses after fb edge STEP_EDGE and
    ends there unless the frequency before the offset is within START_LIMIT. Returns the vectors, the
    fb edges, and the reference edges and phase errors of a run that went on to the end (None for one
    that stopped)."""
    first = start["first"] - start["buffer"]
    edges = reference_edges(first, STEP_EDGE + after, offset)
    stop = edges[-1] + PERIOD / 2 + abs(offset)
    vectors, text = run_loop(loop_deck(settings, code, start, bias, mode, edges, stop, name, judge=judge),
                             folder, name)
    # a failed operating point falls back on a transient ramp, which drops every .ic
    if "transient op" in text.lower():
        raise BenchError(f"the loop's operating point did not converge in {name}")

    time = vectors["time"]
    level = float(settings["vdd"]) / 2
    fb_edges = measure.crossings(time, vectors["v(fb)"], level)
    fb_edges = fb_edges[fb_edges >= first - PERIOD / 2]
    ref_edges = measure.crossings(time, vectors["v(refclk)"], level)
    ref_edges = ref_edges[ref_edges >= first - PERIOD / 2]
    if fb_edges.size <= STEP_EDGE or not ref_edges.size:
        raise BenchError(f"{name} stopped at {time[-1] * 1e9:.1f} ns with {fb_edges.size} fb edges, before "
                         f"fb edge {STEP_EDGE}")
    start["buffer"] = float(ref_edges[0]) - first
    if time[-1] < stop * (1 - 1e-6):
        return vectors, fb_edges, None, None
    ref_edges, errors = compare.run_errors(time, vectors["v(refclk)"], vectors["v(fb)"], level, PERIOD, len(edges),
                                           stop, start=first - PERIOD / 2)
    return vectors, fb_edges, ref_edges, errors


def frequency_error(fb_edges):
    """fb's frequency error over the FREQUENCY_CYCLES fb cycles before fb edge STEP_EDGE."""
    span = fb_edges[STEP_EDGE] - fb_edges[STEP_EDGE - FREQUENCY_CYCLES]
    return float(FREQUENCY_CYCLES * PERIOD / span - 1)


def divider_counts(vectors, fb_edges):
    """Output cycles in each fb period of the window that judges the start. The run may stop just
    after fb edge STEP_EDGE, so a last period that the output edges do not cover is left out."""
    tank = measure.crossings(vectors["time"], vectors["v(xcore.tankp)"] - vectors["v(xcore.tankn)"], 0.0)
    marks = fb_edges[STEP_EDGE - FREQUENCY_CYCLES:STEP_EDGE + 1]
    return measure.cycle_counts(tank, marks[marks < tank[-1]])


def read_window(vectors, fb_edges):
    """Mean of every slow node over the fb cycles that judge the start."""
    time = vectors["time"]
    begin, end = fb_edges[STEP_EDGE - FREQUENCY_CYCLES], fb_edges[STEP_EDGE]
    inside = (time >= begin) & (time <= end)
    span = time[inside][-1] - time[inside][0]
    return {node: float(np.trapezoid(vectors[f"v({node})"][inside], time[inside]) / span)
            for node in ("xcore.ctrl",) + SLOW_NODES}


def settle(settings, folder, code, ctrl, tuning, bias, mode, offset, after):
    """The full run from a preset that puts the loop within START_LIMIT of its frequency before the
    offset, and the start that gave it, from which another run repeats it exactly up to the offset.

    The open-loop copies miss the loop's own tuning by a few hundred ppm. A try that misses reads the
    loop's frequency against its mean ctrl and moves the preset by the copies' slope, and later tries
    move it along the secant of the tries' frequency errors. The slow nodes start at their means in the
    previous try, and the first reference edge falls on that try's first fb edge.
    """
    start = {"ctrl": ctrl, "point": block_point(settings, folder, code, ctrl), "buffer": buffer_delay(settings, folder)}
    tries = []
    for attempt in range(1, START_TRIES + 1):
        # The wells carried from a try change the varactors' dump, so every try finds its own start. C2's
        # move then shifts the first fb edge by a few ps, which the loop takes up long before the window.
        if attempt == 1:
            start["first"], excess = first_feedback(settings, folder, code, start, bias, mode)
        else:
            start["first"], excess = first_feedback(settings, folder, code, start, bias, mode,
                                                    start["first"] + FIRST_AFTER, f"start{attempt}")
        if abs(excess) > DUMP_LIMIT:
            start["dump"] = start.get("dump", 0.0) + excess
        planned = start["first"]
        # loop_run moves the buffer delay for the next try, so the start of this one is kept as it ran
        used = copy.deepcopy(start)
        vectors, fb_edges, ref_edges, errors = loop_run(settings, folder, code, start, bias, mode, f"try{attempt}",
                                                        offset, after)
        error = frequency_error(fb_edges)
        print(f"start try {attempt}: ctrl {start['ctrl']:.6f} V, C2 {start.get('dump', 0.0) * 1e3:.2f} mV below, "
              f"first fb edge {(fb_edges[0] - planned) * 1e12:.2f} ps from the reference, "
              f"{error * 1e6:.2f} ppm and {(fb_edges[STEP_EDGE] - fb_edges[0] - STEP_EDGE * PERIOD) * 1e12:.2f} ps "
              f"before the offset{'' if errors is None else ', run to the end'}")
        divided = divider_counts(vectors, fb_edges)
        if np.any(divided != RATIO):
            raise BenchError(f"in try {attempt} the divider gives {' '.join(str(count) for count in divided)} output "
                             f"cycles in the fb periods before the offset, not {RATIO}, so no ctrl can lock the loop")
        if errors is not None and abs(error) <= START_LIMIT:
            return vectors, ref_edges, errors, used
        if attempt == START_TRIES:
            break

        means = read_window(vectors, fb_edges)
        slope = float(tuning.slope(means["xcore.ctrl"]))
        wanted = means["xcore.ctrl"] - error * F_TARGET / slope
        tries.append((start["ctrl"], error * F_TARGET))
        if len(tries) > 1:
            (c0, f0), (c1, f1) = tries[-2:]
            secant = (f1 - f0) / (c1 - c0) if c1 != c0 else 0.0
            if 0.2 * slope < secant < 3 * slope:
                wanted = c1 - f1 / secant
        if not WINDOW[0] <= wanted <= WINDOW[1]:
            raise BenchError(f"after try {attempt} the start asks for ctrl {wanted:.3f} V, outside the window")
        slow = {node: level for node, level in means.items() if node in WELLS}
        start = {"ctrl": wanted, "point": block_point(settings, folder, code, wanted), "slow": slow,
                 "dump": start.get("dump", 0.0), "buffer": start["buffer"], "first": float(fb_edges[0]),
                 **({"chain": start["chain"]} if "chain" in start else {})}
    print(f"start_frequency_error_ppm = {error * 1e6:.2f}")
    raise BenchError(f"the loop is still {error * 1e6:.1f} ppm off its frequency before the offset after "
                     f"{START_TRIES} tries")


def guarded(work):
    """Run a bench; a failure prints as its Error line and gives exit status 1."""
    try:
        work()
    except (BenchError, spice.SpiceError, measure.MeasureError, raw.RawError, ValueError, RuntimeError) as error:
        print(f"Error: {error}")
        return 1
    return 0
