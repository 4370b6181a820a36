#!/usr/bin/env python3
"""Lock bench: the whole loop from a preset bank code and ctrl, started with a phase error."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blockruns  # noqa: E402
from benches.plan import F_REF, F_TARGET, RATIO, STDCELLS, WINDOW  # noqa: E402
from kentri import blocks, measure, netlist, raw, spice  # noqa: E402

# 20 steps a cycle, as in the agreement runs. The preset copies take the same step, so the trap
# integrator's frequency offset (about 0.8% low at this step) is in the preset and the loop absorbs it.
STEP = 1 / (F_TARGET * 20)
# The MASH's d_cosim and bridges are XSPICE 'A' devices, and with any of them ngspice cuts the
# truncation-error tolerance trtol from its default of 7 to 1 for the whole circuit. The MASH only
# moves sel on fb edges, so the runs keep the default. A 200 ns piece of the lock deck at 30 steps
# a cycle took 733 s of CPU at trtol 1 and 418 s at 7, and at 20 steps 319 s.
CONTROL = [".control", "set xtrtol=7", ".endc"]
# With the T-switch in the controller's charge path the loop still rings at 1.5 us (27.8 ppm over the
# last 32 cycles at typical), and wide falls near 1.9 us. A 2.0 us run read 9.9, 15.9 and 5.9 ppm over
# the 32 cycles before 1.8, 1.9 and 2.0 us, so the run stops at 2.0 us.
STOP = 2.0e-6
# power-up and the varactors' bias network take about 60 ns, so the frequency is read over the last 30 ns
PRESET_STOP = 120e-9
PRESET_READ = 90e-9
# The reference starts 1.3 ns after an fb edge, once the oscillator runs. fb edges before it leave DN
# set, which the first reference edge clears, so the detector starts with fb 1.3 ns early. Until then
# fallback holds V_B at its floor, as the sequencer does before acquisition, so the DN left set pulls
# ctrl down by only a few mV.
START_OFFSET = 1.3e-9
FIRST_FB = 30e-9
KICK = 0.1
# the divide-by-2 is symmetric, so its master latch starts this far apart
LATCH_SPLIT = 0.6

GROUPS = {
    "filter": ["loop_filter"],
    "pfd": ["pfd"],
    "bias": ["bias"],
    "pump": ["charge_pump", "bandwidth_control"],
    "divider": ["divide_by_2", "cvs_preamp", "prescaler_45", "modulus_counter"],
    "oscillator": ["vco", "output_buffer"],
}


class BenchError(RuntimeError):
    pass


def behavioural(groups, folder):
    """Write the behavioural subcircuits of the named groups to a file, or return None."""
    if not groups:
        return None
    wanted = {name for group in groups for name in GROUPS[group]}
    text = (ROOT / "benches/models/behavioural.sp").read_text()
    blocks = re.findall(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n", text)
    bodies = [match.group(0) for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n", text)
              if match.group(1).lower() in wanted]
    if len(bodies) != len(wanted) or not blocks:
        raise BenchError(f"behavioural models missing for some of {sorted(wanted)}")
    path = folder / "behavioural.sp"
    path.write_text("* behavioural stand-ins\n" + "".join(bodies))
    return path


def logic_driver(name, node, level):
    """A DC logic level reaching an input through a kit buffer, as a register output would."""
    return [f"v{name}_set {name}_set 0 {{{level}}}", f"x{name}_drive {node} {name}_set vdd 0 sg13g2_buf_1"]


def common(settings, includes, code):
    lines = [f".include {settings['header']}"]
    lines += [f".include {path}" for path in includes]
    lines += [f".include {settings['netlist']}", f".include {ROOT / 'circuits/kentri_core.sp'}",
              f".include {STDCELLS}", f".include {ROOT / 'benches/cosim/mash_logic.sp'}"]
    # The runs start from zero state with the supply already up, rather than from an operating point,
    # because the whole loop's operating point converged only now and then (gmin and source stepping
    # both failed). A ramped supply would forward-bias the PMOS drains on the preset ctrl and drain it.
    lines += ["vdd vdd 0 {vdd}"]
    bits = [(code >> bit) & 1 for bit in range(3)]
    for bit, value in enumerate(bits):
        lines += logic_driver(f"bank{bit}", f"bank{bit}", "vdd" if value else 0)
    lines += logic_driver("en", "en", "vdd")
    lines += ["xlogic fb sel0 sel1 sel2 vdd 0 mash_logic vlogic={vdd}"]
    return lines


def latch_start(instance, settings):
    """.ic terms that start the divide-by-2's master latch unbalanced."""
    vdd = float(settings["vdd"])
    return f"v({instance}.mp)={vdd:.4f} v({instance}.mn)={vdd - LATCH_SPLIT:.4f}"


def run_ngspice(deck, folder, name):
    return spice.run(deck, folder, name)[0]


def preset(settings, includes, folder, bias, code):
    """The ctrl that puts the oscillator at its target, interpolated between two open-loop copies.

    Both copies run in one deck at two fixed ctrl levels that bracket the target, each with its own
    bias block, the output buffer and its load, the divider chain and the loop's wire loads.
    """
    levels = (0.58, 0.70)
    lines = ["* lock bench preset run"]
    lines += common(settings, includes, code)
    kicks = []
    for copy, ctrl in enumerate(levels):
        fb = "fb" if copy == 0 else f"fb{copy}"
        lines += [
            f"vctrl{copy} ctrl{copy} 0 {ctrl:.6f}",
            f"xbias{copy} en ibias_vco{copy} ibias_div{copy} ibias_buf{copy} ibias_pump{copy} vmid{copy} vfloor{copy} vdd 0 bias",
            f"xvco{copy} ctrl{copy} bank0 bank1 bank2 ibias_vco{copy} tankp{copy} tankn{copy} vdd 0 vco",
            f"xbuffer{copy} tankp{copy} tankn{copy} ibias_buf{copy} ckout_p{copy} ckout_n{copy} vdd 0 output_buffer",
            f"xhalf{copy} tankp{copy} tankn{copy} ibias_div{copy} halfp{copy} halfn{copy} vdd 0 divide_by_2",
            f"xpreamp{copy} halfp{copy} halfn{copy} divclk{copy} vdd 0 cvs_preamp",
            f"xprescaler{copy} divclk{copy} mode{copy} prescaled{copy} vdd 0 prescaler_45",
            f"xcounter{copy} prescaled{copy} sel0 sel1 sel2 mode{copy} {fb} vdd 0 modulus_counter",
            f"xwire_tankp{copy} tankp{copy} 0 cparasitic c=15f",
            f"xwire_tankn{copy} tankn{copy} 0 cparasitic c=15f",
            f"xwire_fb{copy} {fb} 0 cparasitic c=20f",
            f"xload_p{copy} ckout_p{copy} 0 cap_cmim w=7.3u l=7.3u",
            f"xload_n{copy} ckout_n{copy} 0 cap_cmim w=7.3u l=7.3u",
        ]
        kicks.append(f"v(tankp{copy})={KICK} v(tankn{copy})=0 " + latch_start(f"xhalf{copy}", settings))
        if bias is not None:
            kicks += blockruns.bias_start(bias, lambda node, k=copy: f"xbias{k}.{node}", lambda node, k=copy: f"{node}{k}")
    lines += [
        # ngspice's devices are silent, so each tank starts from a small imbalance
        ".ic " + " ".join(kicks),
        ".save " + " ".join(f"v(ckout_p{copy}) v(ckout_n{copy})" for copy in range(2)),
        f".tran {STEP:.4g} {PRESET_STOP:.4g} 0 {STEP:.4g} uic",
        *CONTROL,
        ".end",
    ]
    vectors = run_ngspice("\n".join(lines) + "\n", folder, "preset")
    frequencies = []
    for copy, ctrl in enumerate(levels):
        edges = measure.crossings(vectors["time"], vectors[f"v(ckout_p{copy})"] - vectors[f"v(ckout_n{copy})"], 0.0)
        late = edges[edges > PRESET_READ]
        if len(late) < 20:
            raise BenchError(f"the oscillator gave only {len(late)} cycles at the end of the preset run at ctrl {ctrl:.3f} V")
        frequencies.append((len(late) - 1) / (late[-1] - late[0]))
    (c0, c1), (f0, f1) = levels, frequencies
    if f1 <= f0:
        raise BenchError(f"the oscillator frequency does not rise with ctrl ({f0 / 1e9:.4f} and {f1 / 1e9:.4f} GHz)")
    ctrl = c0 + (F_TARGET - f0) * (c1 - c0) / (f1 - f0)
    if not WINDOW[0] <= ctrl <= WINDOW[1]:
        raise BenchError(f"bank code {code} needs ctrl {ctrl:.3f} V for {F_TARGET / 1e9:g} GHz, outside the window")
    return ctrl, frequencies


def closed_run(settings, includes, folder, code, ctrl, nodes, bias, control, name, stop, ref_delay=None):
    """The whole loop from power-up, ctrl preset; with no ref_delay the reference stays low."""
    period = 1 / F_REF
    lines = [f"* lock bench closed loop, {name}"]
    lines += common(settings, includes, code)
    lines += logic_driver("cal", "cal", 0)
    if ref_delay is None:
        lines += logic_driver("fallback", "fallback", "vdd")
        lines += ["vref ref_source 0 0"]
    else:
        release = ref_delay - 1e-9
        lines += ["vfallback_set fallback_set 0 pwl(0 {vdd} " + f"{release:.6e} {{vdd}} {release + 50e-12:.6e} 0)",
                  "xfallback_drive fallback fallback_set vdd 0 sg13g2_buf_1"]
        # a CMOS clock with 50 ps edges, through a kit buffer
        lines += [f"vref ref_source 0 pulse(0 {{vdd}} {ref_delay - 25e-12:.6e} 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})"]
    lines += [
        "xref_drive refclk ref_source vdd 0 sg13g2_buf_1",
        "xcore refclk ckout_p ckout_n fb sel0 sel1 sel2 bank0 bank1 bank2 fallback cal en vdd 0 kentri_core",
        # serializer clock load, 80 fF of cap_cmim a side
        "xload_p ckout_p 0 cap_cmim w=7.3u l=7.3u",
        "xload_n ckout_n 0 cap_cmim w=7.3u l=7.3u",
        ".ic " + " ".join(f"v({node})={ctrl:.6f}" for node in nodes) + f" v(xcore.tankp)={KICK} v(xcore.tankn)=0 "
        + latch_start("xcore.xhalf", settings) + core_bias_start(bias)
        + "".join(f" v({node})={level:.5f}" for node, level in control.items()),
        ".save v(refclk) v(fb) v(ckout_p) v(ckout_n) v(xcore.ctrl) v(xcore.vb) v(xcore.wide) v(xcore.up) v(xcore.dn)"
        " v(xcore.xcontrol.below) v(xcore.xcontrol.dthetab)",
        f".tran {STEP:.4g} {stop:.4g} 0 {STEP:.4g} uic",
        *CONTROL,
        ".end",
    ]
    return run_ngspice("\n".join(lines) + "\n", folder, name)


def controller_nodes():
    """The controller's inner nodes, and the inner plate of each of its cap_cmim capacitors except C_BW's."""
    ports = {"up", "dn", "fallback", "vfloor", "vb", "wide", "vdd", "vss", "0"}
    counts = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3, "cap_cmim": 2, "cparasitic": 2}
    nodes = []
    for line in (ROOT / "circuits/bandwidth_control.sp").read_text().split("\n"):
        words = line.split(";")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        kind = next((word.lower() for word in words[1:] if word.lower() in counts), None)
        if kind is None:
            raise BenchError(f"no node count for the controller's device {words[0]}")
        nodes += [word.lower() for word in words[1:1 + counts[kind]] if word.lower() not in ports]
        if kind == "cap_cmim" and words[0].lower() != "xcbw":
            nodes.append(f"{words[0].lower()}.1")
    return sorted(set(nodes))


def controller_point(settings, folder):
    """The controller's operating point with the detector idle and fallback holding V_B on its floor.

    By the time the chip starts acquisition its controller has sat powered for the bias and cal waits,
    so the runs start it here rather than from 0 V.
    """
    nodes = controller_nodes()
    lines = blockruns.head(settings, "controller operating point")
    lines += [
        "xbias hi ivco idiv ibuf ipump vmid vfloor vdd 0 bias",
        "xpump lo hi lo hi vb ipump lo vmid out vdd 0 charge_pump",
        "vout out vmid 0",
        "xcontrol lo lo hi vfloor vb wide vdd 0 bandwidth_control",
        ".control",
        "op",
    ]
    for number, node in enumerate(nodes):
        lines += [f"let node{number} = v(xcontrol.{node})", f'echo "node{number} = $&node{number}"']
    lines += ["let wide = v(wide)", 'echo "wide = $&wide"', ".endc", ".end"]
    _, text = blockruns.run_ngspice("\n".join(lines) + "\n", folder, "controller")
    levels = blocks.read_figures(text, [f"node{number}" for number in range(len(nodes))] + ["wide"])
    point = {f"xcore.xcontrol.{node}": levels[f"node{number}"] for number, node in enumerate(nodes)}
    point["xcore.wide"] = levels["wide"]
    return point


def core_bias_start(bias):
    """The core's bias block at its operating point, with V_B and C_BW on the floor that fallback holds."""
    if bias is None:
        return ""
    terms = blockruns.bias_start(bias, lambda node: f"xcore.xbias.{node}", lambda node: f"xcore.{node}")
    floor = bias["nodes"]["vfloor"]
    terms += [f"v(xcore.vb)={floor:.5f}", f"v(xcore.xcontrol.xcbw.1)={floor:.5f}"]
    return " " + " ".join(terms)


def first_feedback(settings, includes, folder, code, ctrl, nodes, bias, control):
    """The first fb edge after start-up, from the closed loop with the reference held low.

    The lock run is the same circuit from the same start, so it has this edge too, and its first
    reference edge can be placed a known time after it.
    """
    vectors = closed_run(settings, includes, folder, code, ctrl, nodes, bias, control, "start", FIRST_FB + 3 / F_REF)
    edges = measure.crossings(vectors["time"], vectors["v(fb)"], float(settings["vdd"]) / 2)
    late = edges[edges > FIRST_FB]
    if late.size == 0:
        raise BenchError(f"the divider gave no fb edge between {FIRST_FB * 1e9:.0f} and {(FIRST_FB + 3 / F_REF) * 1e9:.0f} ns")
    return late[0]


def filter_nodes():
    """ctrl and both plates of the loop filter's capacitors, so the filter starts charged to the preset.

    The kit's cap_cmim is a subcircuit with a series resistor, and its capacitor hangs on the inner
    node 1. With uic that node must be set too, or the capacitor starts empty and pulls ctrl to 0.
    """
    text = (ROOT / "circuits/loop_filter.sp").read_text()
    nodes = {"xcore.ctrl"}
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower().startswith("x") and any(word.lower() == "cap_cmim" for word in words):
            nodes.add(f"xcore.xfilter.{words[0].lower()}.1")
            for node in words[1:3]:
                if node.lower() not in ("vss", "0", "gnd"):
                    nodes.add("xcore.xfilter." + node if node.lower() != "ctrl" else "xcore.ctrl")
    return sorted(nodes)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", default="", help="groups run as behavioural models: " + ", ".join(GROUPS))
    parser.add_argument("--ctrl", type=float, help="skip the preset search and start from this ctrl (bring-up only)")
    args = parser.parse_args()
    groups = [group for group in args.behavioural.split(",") if group]
    if unknown := [group for group in groups if group not in GROUPS]:
        raise BenchError(f"unknown groups {unknown}")
    try:
        settings = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                    "dir": os.environ["SIGNOFF_DIR"], "vdd": os.environ["SIGNOFF_VDD"]}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this bench through signoff") from None
    folder = Path(settings["dir"])
    made = subprocess.run(["make", "-s", "-C", str(ROOT), f"COSIM_DIR={folder}", "cosim"], capture_output=True, text=True)
    if made.returncode:
        raise BenchError(f"the MASH did not build: {made.stdout}{made.stderr}")

    includes = [path for path in [behavioural(groups, folder)] if path]
    # The bias block starts at its operating point, because its mirrors take 140 to 230 ns to rise
    # from power-up, which the startup block deck shows.
    operating = blockruns.bias_point(settings, folder)
    bias = None if "bias" in groups else operating
    code = blockruns.search_code(settings, operating, folder)
    print(f"code = {code}")
    if args.ctrl is None:
        ctrl, frequencies = preset(settings, includes, folder, bias, code)
        print(f"preset_low_ghz = {frequencies[0] / 1e9:.6f}")
        print(f"preset_high_ghz = {frequencies[1] / 1e9:.6f}")
    else:
        ctrl = args.ctrl
    print(f"ctrl_preset_v = {ctrl:.5f}")

    nodes = ["xcore.ctrl", "xcore.xfilter.lower"] if "filter" in groups else filter_nodes()
    control = {} if "pump" in groups else controller_point(settings, folder)
    first_fb = first_feedback(settings, includes, folder, code, ctrl, nodes, bias, control)
    vectors = closed_run(settings, includes, folder, code, ctrl, nodes, bias, control, "lock", STOP,
                         first_fb + START_OFFSET)
    figures = measure.lock_figures(vectors["time"], vectors["v(refclk)"], vectors["v(fb)"], vectors["v(ckout_p)"],
                                   vectors["v(ckout_n)"], float(settings["vdd"]), RATIO, stop=STOP)
    texts = [Path(settings["netlist"]).read_text(), (ROOT / "circuits/kentri_core.sp").read_text()]
    texts += [path.read_text() for path in includes]
    transistors = netlist.count(list(reversed(texts)) if includes else texts, "kentri_core")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"devices = {transistors}")
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.1f}")
    print(f"ctrl_final_v = {vectors['v(xcore.ctrl)'][-1]:.4f}")
    print(f"vb_final_v = {vectors['v(xcore.vb)'][-1]:.4f}")
    print(f"wide_final_v = {vectors['v(xcore.wide)'][-1]:.3f}")
    hold = measure.hold_figures(vectors["time"], vectors["v(refclk)"], vectors["v(fb)"], vectors["v(xcore.ctrl)"],
                                float(settings["vdd"]))
    print(f"ctrl_ripple_mv = {hold['ctrl_ripple_mv']:.3f}")
    print(f"static_offset_ps = {hold['static_offset_ps']:.2f}")
    np.savez_compressed(folder / "lock_summary.npz", **{key.replace("(", "_").replace(")", "").replace(".", "_"): value[::20]
                                                         for key, value in vectors.items()})
    for name in ("error_ppm", "wander_ps", "start_error_ps"):
        print(f"{name} = {figures[name]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, blockruns.BenchError, spice.SpiceError, measure.MeasureError, raw.RawError) as error:
        print(f"Error: {error}")
        sys.exit(1)
