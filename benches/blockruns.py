"""Block runs at a corner for the loop model's parameters and the bank search, shared by the loop benches."""

import os
import re
import resource
import types
from pathlib import Path

import numpy as np
from scipy import optimize

from benches.plan import CODES, F_REF, F_TARGET, RATIO, STDCELLS, WINDOW
from benches import phasedomain
from kentri import blocks, measure, raw, spice
from model.tuning import SEARCH_CYCLES, bank_code, search_counts

ROOT = Path(__file__).resolve().parent.parent

# 30 steps a cycle; trap's frequency error is then 0.37% and falls out of the gains. At 20 steps the
# copies at fast still drifted by up to 0.98 MHz across the read window (code 0 at 0.48 V), over the
# drift check, and the DC gain of code 3 at typical read 427 against 412 MHz/V.
STEP = 1 / (F_TARGET * 30)

# Each fixed-ctrl copy runs in a deck of its own, because ngspice's time a copy and step nearly doubles
# with 16 copies in one matrix. After start-up the varactor bias relaxes with a time constant of 9 to
# 18 ns, so the frequency it settles to is fitted over the cycles from 8 to 36 ns. On the 152 copies
# of the model and agreement runs in the CI check of d9811d4, which ran to 70 ns, that fit read -0.19
# to +0.69 MHz from the mean of their last 10 ns. The change still left at 36 ns may be at most
# TUNE_LEFT of the frequency.
TUNE_LEVELS = (0.30, 0.48, 0.66, 0.84)
TUNE_FIT_FROM = 8e-9
TUNE_STOP = 36e-9
TUNE_LEFT = 1e-3
TUNE_CHECK = 12e-9
# At a rail with ff transistors and wcs passives the varactors sit at the end of their range, and a
# copy moves by only 0.9 to 2.2 MHz in the window with a tau of 30 to 35 ns. The fit still places the
# final level for a tau of up to TUNE_LONGEST windows (within 0.25 MHz on known settlings of 1 to 4
# MHz), and it is kept there because at that corner the other copies' late means sit 1.4 to 2.4 MHz off
# their fits. A slower settling is read as the mean of its last TUNE_CHECK, and only when the fitted
# final lies within TUNE_AHEAD of that mean, about the fit's own scatter against the 70 ns runs.
TUNE_LONGEST = 2.0
TUNE_AHEAD = 2e-4
# The agreement runs keep the earlier read, the mean over 40 to 70 ns with its drift checked between
# halves. Their adaptive start is so sensitive to the preset that the fitted read, 0.1 to 0.7 MHz away,
# moved the typical figure from 17.8 to 21.1%.
MEAN_SETTLE = 40e-9
MEAN_READ = 30e-9
MEAN_DRIFT = 2e-4
# ctrl's feed in the oscillator copies, and how far ctrl may sit from its source in the read window
FEED_OHMS = 100
FEED_ERROR = 2e-3

# the bank search's walk starts here
SEARCH_FROM = 3

# ctrl step for the fast gain, on code 3 at the window centre
STEP_CODE = 3
STEP_FROM = 0.57
STEP_SIZE = 0.04
STEP_AT = 60e-9
STEP_AFTER = 80e-9

# controller: 1 ns UP pulses every reference cycle from 20 to 420 ns, then V_B decays; a second copy
# has V_B ramped by a source
HOLD_START = 20e-9
HOLD_PULSES = 50
HOLD_STOP = HOLD_START + HOLD_PULSES / F_REF
CONTROL_STOP = 1.2e-6
# V_B decays to where the controller with Δθ low draws no current, not to vfloor. At ff and 125 °C the
# charge switch leaks about 57 nA into V_B and holds that level 10.7 mV up, which read towards vfloor
# gave C_BW 7% high. The level is read from the V_B sweep and may lie at most REST_SPAN from the floor.
REST_SPAN = 0.05
RAMP = (50e-9, 350e-9, 400e-9, 700e-9)

# pin: the free copy's pulses go on to the end of the run, and fallback rises at PIN_AT, after V_B's peak.
# V_B has settled once it stays within PIN_BAND of the floor, from at least PIN_HOLD before the run ends.
PIN_AT = 200e-9
PIN_BAND = 10e-3
PIN_HOLD = 100e-9
PEAK_BAND = 0.5e-3

# pump currents against out, with V_B held this far above the floor, at or above every corner's clamp
SWING_ABOVE_FLOOR = 0.22
SWING_MARGIN = 0.05
SWING_STEP = 0.01

# cal network: out forced to vmid and this far above it
CAL_STEP = 0.05

# push lag: V_B stepped up by PUSH_STEP in 10 ns at PUSH_AT with UP held on, read until PUSH_STOP
PUSH_AT = 50e-9
PUSH_STEP = 0.13
PUSH_STOP = 450e-9

# detector: fb lags ref by these amounts, reference edges every 8 ns from 1 ns
LEADS = (0.0, 600e-12, 1000e-12)
PFD_CYCLES = 3
GRID = 12


class BenchError(RuntimeError):
    pass


def run_ngspice(deck, folder, name):
    """One deck through the project's runner; a deck with a .control block only prints."""
    return spice.run(deck, folder, name, vectors=".control" not in deck)


def head(settings, title, cells=False):
    lines = [f"* model bench, {title}", f".include {settings['header']}", f".include {settings['netlist']}"]
    if cells:
        lines.append(f".include {STDCELLS}")
    return lines + ["vdd vdd 0 {vdd}", "vhi hi_set 0 {vdd}", "rhi hi_set hi 1k", "rlo lo 0 1k"]


# The bias block's mirrors take 140 to 230 ns to rise from power-up (the startup block deck shows it),
# so the loop runs start it from these nodes' operating point (name in the loop: node in the bias deck).
BIAS_NODES = {
    "xbias.pgate": "xbias.pgate", "xbias.gate2": "xbias.gate2", "xbias.src2": "xbias.src2",
    "xbias.kick": "xbias.kick", "xbias.fdrain": "xbias.fdrain", "xbias.fsink": "xbias.fsink",
    "vmid": "vmid", "vfloor": "vfloor",
    "ibias_vco": "ivco_in", "ibias_div": "idiv_in", "ibias_buf": "ibuf_in", "ibias_pump": "ipump_in",
}


def bias_deck(settings):
    """Bias block into its receiving blocks, at its operating point."""
    lines = head(settings, "bias operating point")
    lines += [
        "xbias hi ivco_out idiv_out ibuf_out ipump_out vmid vfloor vdd 0 bias",
        "vsense_vco ivco_out ivco_in 0",
        "vsense_div idiv_out idiv_in 0",
        "vsense_buf ibuf_out ibuf_in 0",
        "vsense_pump ipump_out ipump_in 0",
        "xvco vmid lo lo lo ivco_in tankp tankn vdd 0 vco",
        "xbuffer tankp tankn ibuf_in ckout_p ckout_n vdd 0 output_buffer",
        "xhalf tankp tankn idiv_in halfp halfn vdd 0 divide_by_2",
        "xpump lo hi lo hi vfloor ipump_in lo vmid out vdd 0 charge_pump",
        "vout out vmid 0",
        ".control",
        "op",
        "let ivco = i(vsense_vco)",
        "let idiv = i(vsense_div)",
        "let ibuf = i(vsense_buf)",
        "let vmid = v(vmid)",
        "let vfloor = v(vfloor)",
        'echo "ivco = $&ivco"',
        'echo "idiv = $&idiv"',
        'echo "ibuf = $&ibuf"',
        'echo "vmid = $&vmid"',
        'echo "vfloor = $&vfloor"',
    ]
    for number, node in enumerate(BIAS_NODES.values()):
        lines += [f"let node{number} = v({node})", f'echo "node{number} = $&node{number}"']
    lines += [
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def oscillator(index, code, ctrl_source, bias, vdd):
    """One oscillator copy loaded as in the loop, and its .ic terms. ctrl_source drives node ctrl_setK."""
    k = index
    # The varactors push about 40 mV of 2f0 ripple onto ctrl through the filter's C2, which lowers the
    # frequency by about 30 MHz and steepens the curve by about a third near lock. ctrl therefore sees C2
    # as in the loop, fed through 100 ohm so that its level settles within a nanosecond.
    lines = [ctrl_source, f"rfeed{k} ctrl_set{k} ctrl{k} {FEED_OHMS:g}",
             f"xhold{k} ctrl{k} 0 cap_cmim w=54.8u l=54.8u", f"xwire_ctrl{k} ctrl{k} 0 cparasitic c=15f"]
    lines += oscillator_core(k, code, bias)
    return lines, oscillator_ic(k, vdd)


def oscillator_core(k, code, bias):
    """Bank drive, bias currents, oscillator, output buffer, divide-by-2 and their loads, copy k."""
    lines = []
    for bit in range(3):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines += [f"vbank{k}_{bit} bank{k}_{bit}_set 0 {level}", f"rbank{k}_{bit} bank{k}_{bit}_set bank{k}_{bit} 1k"]
    lines += [
        f"ivco{k} vdd ibias_vco{k} {bias['ivco']:.6e}",
        f"ibuf{k} vdd ibias_buf{k} {bias['ibuf']:.6e}",
        f"idiv{k} vdd ibias_div{k} {bias['idiv']:.6e}",
        f"xvco{k} ctrl{k} bank{k}_0 bank{k}_1 bank{k}_2 ibias_vco{k} tankp{k} tankn{k} vdd 0 vco",
        f"xbuffer{k} tankp{k} tankn{k} ibias_buf{k} ckout_p{k} ckout_n{k} vdd 0 output_buffer",
        f"xload_p{k} ckout_p{k} 0 cap_cmim w=7.3u l=7.3u",
        f"xload_n{k} ckout_n{k} 0 cap_cmim w=7.3u l=7.3u",
        f"xhalf{k} tankp{k} tankn{k} ibias_div{k} halfp{k} halfn{k} vdd 0 divide_by_2",
        f"xwire_tankp{k} tankp{k} 0 cparasitic c=15f",
        f"xwire_tankn{k} tankn{k} 0 cparasitic c=15f",
        f"xwire_halfp{k} halfp{k} 0 cparasitic c=10f",
        f"xwire_halfn{k} halfn{k} 0 cparasitic c=10f",
    ]
    return lines


def oscillator_ic(k, vdd):
    # the tank gets a small kick and the divider's master latch starts unbalanced
    return [f"v(tankp{k})={vdd - 0.1:.4f}", f"v(xhalf{k}.mp)={vdd:.4f}", f"v(xhalf{k}.mn)={vdd - 0.6:.4f}"]


def tuning_deck(settings, bias, copies, title, fitted=True, step=STEP):
    vdd = float(settings["vdd"])
    lines, ic = head(settings, title), []
    for index, code, ctrl in copies:
        body, terms = oscillator(index, code, f"vctrl{index} ctrl_set{index} 0 {ctrl:.4f}", bias, vdd)
        lines += body
        ic += terms
    stop = TUNE_STOP if fitted else MEAN_SETTLE + MEAN_READ
    lines += [".ic " + " ".join(ic),
              ".save " + " ".join(f"v(tankp{k}) v(tankn{k}) v(halfp{k}) v(halfn{k}) v(ctrl{k})" for k, _, _ in copies),
              f".tran {step:.5g} {stop:.5g} 0 {step:.5g}", ".end"]
    return "\n".join(lines) + "\n"


def step_deck(settings, bias, code=STEP_CODE, start=STEP_FROM, step=STEP):
    vdd = float(settings["vdd"])
    source = (f"vctrl0 ctrl_set0 0 pwl(0 {start:.4f} {STEP_AT:.5g} {start:.4f} "
              f"{STEP_AT + 50e-12:.5g} {start + STEP_SIZE:.4f})")
    body, ic = oscillator(0, code, source, bias, vdd)
    lines = head(settings, "ctrl step") + body
    lines += [".ic " + " ".join(ic), ".save v(tankp0) v(tankn0)",
              f".tran {step:.5g} {STEP_AT + STEP_AFTER:.5g} 0 {step:.5g}", ".end"]
    return "\n".join(lines) + "\n"


def control_deck(settings, bias):
    """A controller whose up input is held high and then released, and one with V_B ramped by a source."""
    vdd = float(settings["vdd"])
    floor, top = bias["vfloor"], vdd - 0.15
    rise, high, fall, low = RAMP
    lines = head(settings, "bandwidth controller")
    lines += [
        "xbias_free hi ivco_free idiv_free ibuf_free ipump_free vmid_free vfloor_free vdd 0 bias",
        f"vup up_set 0 pulse(0 {{vdd}} {HOLD_START:.5g} 50p 50p 1n {1 / F_REF:.5g} {HOLD_PULSES})",
        "rup up_set up 100",
        "xcontrol_free up lo lo vfloor_free vb_free wide_free vdd 0 bandwidth_control",
        # the pump's vb gate is part of the load on V_B
        "xpump_free lo hi lo hi vb_free ipump_free lo vmid_free out_free vdd 0 charge_pump",
        "vout_free out_free vmid_free 0",
        "xbias_held hi ivco_held idiv_held ibuf_held ipump_held vmid_held vfloor_held vdd 0 bias",
        "xcontrol_held lo lo lo vfloor_held vb_held wide_held vdd 0 bandwidth_control",
        f"vvb_held vb_held 0 pwl(0 {floor:.4f} {rise:.5g} {floor:.4f} {high:.5g} {top:.4f} {fall:.5g} {top:.4f} {low:.5g} {floor:.4f})",
        ".save v(vb_free) v(wide_free) v(vfloor_free) v(vb_held) v(wide_held) v(up)",
        f".tran 10p {CONTROL_STOP:.5g} 0 1n",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pin_deck(settings):
    """The free controller's pulses kept on to the end, and fallback asserted through a kit buffer at PIN_AT."""
    # With the control deck's two copies in one matrix the run took 149 s of CPU at typical, against 17 and
    # 25 s apart, so this copy has a deck of its own.
    period = 1 / F_REF
    lines = head(settings, "fallback pin", cells=True)
    lines += [
        "xbias_pin hi ivco_pin idiv_pin ibuf_pin ipump_pin vmid_pin vfloor_pin vdd 0 bias",
        f"vup up_set 0 pulse(0 {{vdd}} {HOLD_START:.5g} 50p 50p 1n {period:.5g} {int((CONTROL_STOP - HOLD_START) * F_REF)})",
        "rup up_set up 100",
        f"vfallback_set fallback_set 0 pulse(0 {{vdd}} {PIN_AT:.5g} 50p 50p {2 * CONTROL_STOP:.5g} {4 * CONTROL_STOP:.5g})",
        "xfallback_drive fallback fallback_set vdd 0 sg13g2_buf_1",
        "xcontrol_pin up lo fallback vfloor_pin vb_pin wide_pin vdd 0 bandwidth_control",
        "xpump_pin lo hi lo hi vb_pin ipump_pin lo vmid_pin out_pin vdd 0 charge_pump",
        "vout_pin out_pin vmid_pin 0",
        ".save v(vb_pin) v(vfloor_pin) v(fallback)",
        f".tran 10p {CONTROL_STOP:.5g} 0 1n",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def push_deck(settings, bias):
    """A pump with UP on into a held out, V_B stepped from the floor towards the clamp."""
    floor = bias["vfloor"]
    lines = head(settings, "push current after a V_B step")
    lines += [
        "xbias_push hi ivco_push idiv_push ibuf_push ipump_push vmid_push vfloor_push vdd 0 bias",
        "xpump_push hi lo lo hi vb_push ipump_push lo vmid_push out_push vdd 0 charge_pump",
        "vsense_push out_push out_held 0",
        f"vout_push out_held 0 {bias['vmid']:.5f}",
        f"vvb_push vb_push 0 pwl(0 {floor:.4f} {PUSH_AT:.5g} {floor:.4f} {PUSH_AT + 10e-9:.5g} {floor + PUSH_STEP:.4f})",
        ".save i(vsense_push)",
        f".tran 0.1n {PUSH_STOP:.5g} 0 0.5n",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def push_lag(vectors):
    """Time constant of the push current after the V_B step, from the middle of the ramp to 63% of the change."""
    time, current = vectors["time"], vectors["i(vsense_push)"]
    before = current[(time > PUSH_AT - 10e-9) & (time < PUSH_AT)]
    after = current[time > PUSH_STOP - 50e-9]
    if before.size < 5 or after.size < 5:
        raise BenchError("the push run is too short to read")
    start, final = float(np.mean(before)), float(np.mean(after))
    if not final > 2 * start > 0:
        raise BenchError(f"the push current goes from {start * 1e6:.1f} to {final * 1e6:.1f} uA after the V_B step")
    if np.ptp(current[time > PUSH_STOP - 50e-9]) > 0.05 * (final - start):
        raise BenchError("the push current has not settled at the end of its run")
    level = start + (1 - np.exp(-1)) * (final - start)
    late = time > PUSH_AT
    crossing = measure_crossing(time[late], current[late], level)
    return crossing - (PUSH_AT + 5e-9)


def measure_crossing(time, signal, level):
    above = np.nonzero(signal >= level)[0]
    if above.size == 0 or above[0] == 0:
        raise BenchError("the push current never reaches 63% of its step")
    k = above[0]
    return float(time[k - 1] + (level - signal[k - 1]) * (time[k] - time[k - 1]) / (signal[k] - signal[k - 1]))


def sweep_deck(settings, bias):
    """Pump currents and the controller's V_B currents against a swept V_B."""
    vdd = float(settings["vdd"])
    lines = head(settings, "V_B sweep")
    for name in ("up", "dn", "on", "off"):
        lines.append(f"xbias_{name} hi ivco_{name} idiv_{name} ibuf_{name} ipump_{name} vmid_{name} vfloor_{name} vdd 0 bias")
    lines += [
        "vvb vbs 0 0.5",
        "xpump_up hi lo lo hi vbs ipump_up lo vmid_up out_up vdd 0 charge_pump",
        f"vout_up out_up 0 {bias['vmid']:.5f}",
        "xpump_dn lo hi hi lo vbs ipump_dn lo vmid_dn out_dn vdd 0 charge_pump",
        f"vout_dn out_dn 0 {bias['vmid']:.5f}",
        "vsense_on vbs vb_on 0",
        "xcontrol_on hi lo lo vfloor_on vb_on wide_on vdd 0 bandwidth_control",
        "vsense_off vbs vb_off 0",
        "xcontrol_off lo lo lo vfloor_off vb_off wide_off vdd 0 bandwidth_control",
        f".dc vvb 0.1 {vdd - 0.1:.3f} 0.001",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def swing_deck(settings, bias):
    """Push and pull currents against a swept out, V_B held above every corner's clamp."""
    vdd = float(settings["vdd"])
    lines = head(settings, "pump currents against out")
    for name in ("up", "dn"):
        lines.append(f"xbias_{name} hi ivco_{name} idiv_{name} ibuf_{name} ipump_{name} vmid_{name} vfloor_{name} vdd 0 bias")
    lines += [
        f"vvb vbh 0 {bias['vfloor'] + SWING_ABOVE_FLOOR:.4f}",
        "vout outs 0 0.6",
        "xpump_up hi lo lo hi vbh ipump_up lo vmid_up out_up vdd 0 charge_pump",
        "vsense_up out_up outs 0",
        "xpump_dn lo hi hi lo vbh ipump_dn lo vmid_dn out_dn vdd 0 charge_pump",
        "vsense_dn out_dn outs 0",
        f".dc vout {SWING_MARGIN:.3f} {vdd - SWING_MARGIN:.3f} {SWING_STEP:.3f}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def cal_deck(settings, bias):
    """A pump in cal with its bias block, out forced to vmid and just above it."""
    vmid = bias["vmid"]
    lines = head(settings, "cal network")
    lines += [
        "xbias_cal hi ivco_cal idiv_cal ibuf_cal ipump_cal vmid_cal vfloor_cal vdd 0 bias",
        "xpump_cal lo hi lo hi vfloor_cal ipump_cal hi vmid_cal out_cal vdd 0 charge_pump",
        f"vout out_cal 0 {vmid:.5f}",
        f".dc vout {vmid:.5f} {vmid + CAL_STEP:.5f} {CAL_STEP / 2:.5f}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def filter_deck(settings, bias):
    """Admittance of the filter at ctrl, wide low and high, at two frequencies."""
    lines = head(settings, "loop filter")
    lines += [
        "xfilter_narrow ctrl_narrow lo vdd 0 loop_filter",
        f"vctrl_narrow ctrl_narrow 0 dc {bias['vmid']:.5f} ac 1",
        "xfilter_wide ctrl_wide hi vdd 0 loop_filter",
        f"vctrl_wide ctrl_wide 0 dc {bias['vmid']:.5f} ac 1",
        ".control",
    ]
    for label, frequency in (("high", "100meg"), ("low", "100k")):
        lines += [f"ac lin 1 {frequency} {frequency}"]
        for mode in ("narrow", "wide"):
            lines += [f"let re_{mode}_{label} = real(-i(vctrl_{mode}))",
                      f"let im_{mode}_{label} = imag(-i(vctrl_{mode}))",
                      f'echo "re_{mode}_{label} = $&re_{mode}_{label}"',
                      f'echo "im_{mode}_{label} = $&im_{mode}_{label}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pfd_deck(settings):
    """Detector, pump and controller as in the loop, fb lagging ref by each lead."""
    lines = head(settings, "detector")
    lines += ["vref ref_set 0 pulse(0 {vdd} 1n 50p 50p 3.95n 8n)", "rref ref_set ref 50"]
    ic = []
    for k, lead in enumerate(LEADS):
        lines += [
            f"vfb{k} fb_set{k} 0 pulse(0 {{vdd}} {1e-9 + lead:.5g} 50p 50p 3.95n 8n)",
            f"rfb{k} fb_set{k} fb{k} 50",
            f"xbias{k} hi ivco{k} idiv{k} ibuf{k} ipump{k} vmid{k} vfloor{k} vdd 0 bias",
            f"xpfd{k} ref fb{k} up{k} upb{k} dn{k} dnb{k} vdd 0 pfd",
            f"xpump{k} up{k} upb{k} dn{k} dnb{k} vb{k} ipump{k} lo vmid{k} out{k} vdd 0 charge_pump",
            f"vout{k} out{k} vmid{k} 0",
            f"xcontrol{k} up{k} dn{k} lo vfloor{k} vb{k} wide{k} vdd 0 bandwidth_control",
        ]
        lines += [f"xwire_{node}{k} {node}{k} 0 cparasitic c=5f" for node in ("up", "upb", "dn", "dnb")]
        ic += [f"v(xpfd{k}.yup)={{vdd}}", f"v(xpfd{k}.ydn)={{vdd}}"]
    lines += [".ic " + " ".join(ic),
              ".save v(ref) " + " ".join(f"v(up{k}) v(dn{k}) v(vb{k})" for k in range(len(LEADS))),
              f".tran 2p {1e-9 + PFD_CYCLES / F_REF:.5g} 0 10p", ".end"]
    return "\n".join(lines) + "\n"


# measurements

def read_frequency(time, signal, code, ctrl, fitted, seed=False):
    """The copy's settled frequency, its drift between the halves of a mean read, and the window in
    which its divider and ctrl are checked. A seed read reports a drift instead of refusing it."""
    if fitted:
        frequency, _, left = blocks.settled_frequency(time, signal, TUNE_FIT_FROM, TUNE_STOP, TUNE_LONGEST,
                                                      TUNE_CHECK, TUNE_AHEAD)
        if abs(left) > TUNE_LEFT * frequency:
            raise BenchError(f"code {code} at {ctrl:.2f} V is still {left / 1e6:.2f} MHz from its settled "
                             "frequency at the end of the run")
        return frequency, 0.0, TUNE_STOP - TUNE_CHECK, TUNE_STOP
    stop = MEAN_SETTLE + MEAN_READ
    frequency = blocks.mean_frequency(time, signal, MEAN_SETTLE, stop)
    first = blocks.mean_frequency(time, signal, MEAN_SETTLE, MEAN_SETTLE + MEAN_READ / 2)
    second = blocks.mean_frequency(time, signal, MEAN_SETTLE + MEAN_READ / 2, stop)
    drift = second - first
    if abs(second / first - 1) > MEAN_DRIFT:
        if not seed:
            raise BenchError(f"code {code} at {ctrl:.2f} V still drifts by {abs(drift) / 1e6:.2f} MHz "
                             "in the read window")
        print(f"code {code} at {ctrl:.2f} V still drifts by {abs(drift) / 1e6:.2f} MHz in the read window, "
              "so its read only seeds the start")
    return frequency, drift, MEAN_SETTLE, stop


def tuning_curves(vectors_list, copies, fitted=True, seed=False):
    codes = sorted({code for group in copies for _, code, _ in group})
    curves = {code: {"ctrl": [], "frequency": [], "drift": []} for code in codes}
    for vectors, group in zip(vectors_list, copies):
        for index, code, ctrl in group:
            time = vectors["time"]
            signal = vectors[f"v(tankp{index})"] - vectors[f"v(tankn{index})"]
            frequency, drift, start, stop = read_frequency(time, signal, code, ctrl, fitted, seed)

            # a divider that does not divide loads the tank otherwise, so its output is checked
            tank = blocks.mean_frequency(time, signal, start, stop)
            half = blocks.mean_frequency(time, vectors[f"v(halfp{index})"] - vectors[f"v(halfn{index})"],
                                         start, stop, least=5)
            if abs(2 * half / tank - 1) > 1e-3:
                raise BenchError(f"code {code} at {ctrl:.2f} V: the divide-by-2 gives {half / 1e9:.4f} GHz "
                                 f"from {tank / 1e9:.4f} GHz")
            inside = (time >= start) & (time <= stop)
            level = float(np.trapezoid(vectors[f"v(ctrl{index})"][inside], time[inside]) / np.ptp(time[inside]))
            if abs(level - ctrl) > FEED_ERROR:
                raise BenchError(f"code {code}: ctrl sits at {level:.4f} V against its {ctrl:.2f} V source")
            curves[code]["ctrl"].append(ctrl)
            curves[code]["frequency"].append(frequency)
            curves[code]["drift"].append(drift)
    for code, curve in curves.items():
        order = np.argsort(curve["ctrl"])
        for key in ("ctrl", "frequency", "drift"):
            curve[key] = list(np.asarray(curve[key])[order])
        frequency = np.asarray(curve["frequency"])
        if not np.all(np.diff(frequency) > 0):
            raise BenchError(f"code {code}: the frequency does not rise with ctrl ({frequency / 1e9})")
        if not np.all((frequency > 2.5e9) & (frequency < 4.5e9)):
            raise BenchError(f"code {code}: a frequency is outside 2.5 to 4.5 GHz ({frequency / 1e9})")
    # codes measured to the rails have more points than their neighbours, so codes are compared at shared levels
    for code in codes[1:]:
        if code - 1 not in curves:
            continue
        shared = sorted(set(curves[code]["ctrl"]) & set(curves[code - 1]["ctrl"]))
        if not shared:
            raise BenchError(f"codes {code - 1} and {code} share no ctrl level")
        ours = [f for c, f in zip(curves[code]["ctrl"], curves[code]["frequency"]) if c in shared]
        theirs = [f for c, f in zip(curves[code - 1]["ctrl"], curves[code - 1]["frequency"]) if c in shared]
        if not np.all(np.asarray(ours) < np.asarray(theirs)):
            raise BenchError(f"code {code} does not tune below code {code - 1}")
    return curves


def fast_gain(vectors):
    time, frequency = blocks.cycle_frequencies(vectors["time"], vectors["v(tankp0)"] - vectors["v(tankn0)"])
    before, jump, final, tau = blocks.step_fit(time, frequency, STEP_AT, 20e-9, STEP_AFTER)
    if not (final - before) > 0:
        raise BenchError("the oscillator does not rise after an upward ctrl step")
    ratio = (jump - before) / (final - before)
    if not 0.3 <= ratio < 3.0 or not 2e-9 < tau < 100e-9:
        raise BenchError(f"the ctrl step gives a fast gain ratio of {ratio:.3f} and tau {tau * 1e9:.1f} ns")
    return ratio, tau, (final - before) / STEP_SIZE


def controller(vectors, pinned, vdd, r_bw, rest):
    time = vectors["time"]
    vb = vectors["v(vb_free)"]
    floor = blocks.value_at(time, vectors["v(vfloor_free)"], HOLD_STOP)
    pulsed = (time > HOLD_START) & (time < HOLD_STOP)
    peak = float(np.max(vb[pulsed]))
    if not peak > floor + 0.05:
        raise BenchError(f"V_B did not rise above its floor under a held phase error ({floor:.3f}, {peak:.3f} V)")
    tau = blocks.decay_fit(time, vb, rest, HOLD_STOP + 100e-9, CONTROL_STOP)
    rise, high, fall, low = RAMP
    wide_on = blocks.value_at(time, vectors["v(vb_held)"],
                              blocks.crossing(time, vectors["v(wide_held)"], vdd / 2, True, rise))
    wide_off = blocks.value_at(time, vectors["v(vb_held)"],
                               blocks.crossing(time, vectors["v(wide_held)"], vdd / 2, False, fall))
    found = {"vb_floor": floor, "vb_peak": peak, "wide_on": wide_on, "wide_off": wide_off,
             "tau_bw": tau, "c_bw": tau / r_bw, "vb_rest": rest}

    # The pin must come after V_B has reached its peak, which the free copy shows under the same pulses.
    # A clamp that holds V_B flat leaves its maximum anywhere on the plateau, so the peak is reached
    # when V_B first comes within PEAK_BAND of it.
    peak_time = float(time[pulsed][np.argmax(vb[pulsed] >= peak - PEAK_BAND)])
    if not peak_time < PIN_AT:
        raise BenchError(f"V_B peaks at {peak_time * 1e9:.0f} ns, after fallback pins it at {PIN_AT * 1e9:.0f} ns")
    found.update(pin(pinned, vdd))
    return found


def pin(vectors, vdd):
    """V_B and vfloor after fallback pins V_B from its peak, the pulses going on."""
    time, vb, vfloor = vectors["time"], vectors["v(vb_pin)"], vectors["v(vfloor_pin)"]
    edge = blocks.crossing(time, vectors["v(fallback)"], vdd / 2, True, PIN_AT - 1e-9)
    before = (time > edge - 1 / F_REF) & (time < edge)
    if np.count_nonzero(before) < 5:
        raise BenchError("too few points before the pin to read the floor")
    floor = float(np.trapezoid(vfloor[before], time[before]) / np.ptp(time[before]))
    start = blocks.value_at(time, vb, edge)
    if not start > floor + 0.05:
        raise BenchError(f"V_B sits at {start:.3f} V against a {floor:.3f} V floor when fallback is asserted")

    after = time >= edge
    later, excess = time[after], vb[after] - floor
    last = np.nonzero(np.abs(excess) > PIN_BAND)[0][-1]
    if last + 1 >= later.size:
        raise BenchError(f"V_B is {excess[-1] * 1e3:.1f} mV from the floor at the end of the run")
    gap = abs(excess[last]) - abs(excess[last + 1])
    settled = later[last] + (abs(excess[last]) - PIN_BAND) / gap * (later[last + 1] - later[last])
    if settled > CONTROL_STOP - PIN_HOLD:
        raise BenchError(f"V_B settles to the floor only {(settled - edge) * 1e9:.0f} ns after the pin, too late "
                         "in the run to show that it stays")
    shift = float(np.max(np.abs(vfloor[after] - floor)))

    # exponential from V_B's level at the edge, fitted over its way into the band
    span = later <= settled
    elapsed = later[span] - edge
    if np.count_nonzero(span) < 10:
        raise BenchError("too few points between the pin and the settling to fit its time constant")

    def error(tau):
        return np.sum((excess[span] - (start - floor) * np.exp(-elapsed / tau)) ** 2)

    taus = np.geomspace(1e-11, 1e-5, 601)
    best = taus[np.argmin([error(tau) for tau in taus])]
    tau = float(optimize.minimize_scalar(error, bounds=(best / 1.1, best * 1.1), method="bounded").x)
    if not 1e-11 < tau < CONTROL_STOP:
        raise BenchError(f"the pin's time constant fits at {tau * 1e9:.3g} ns")
    return {"pin_settle": settled - edge, "floor_shift": shift, "pin_tau": tau}


def clamp_level(vectors, floor):
    """V_B at which the clamp comparator cuts Δθ's charge current to half, at DC."""
    vb = vectors["v(vbs)"]
    charge = vectors["i(vsense_off)"] - vectors["i(vsense_on)"]
    above = vb >= floor
    clamp = blocks.cutoff(vb[above], charge[above])
    if clamp < floor + 0.05:
        raise BenchError(f"Δθ charges C_BW only up to {clamp:.3f} V")
    return clamp


def sweep(vectors, floor, clamp, clamp_dc):
    """Pump currents from the floor to the level where V_B stops, and Δθ's charge current up to the DC clamp."""
    vb = vectors["v(vbs)"]
    up = vectors["i(vout_up)"]
    dn = -vectors["i(vout_dn)"]
    charge = vectors["i(vsense_off)"] - vectors["i(vsense_on)"]
    grid = np.linspace(floor, clamp, GRID)
    pump_up, pump_dn = np.interp(grid, vb, up), np.interp(grid, vb, dn)
    if not np.all(pump_up > 0) or not np.all(pump_dn > 0):
        raise BenchError("a pump current has the wrong sign between the floor and the clamp")
    if not (pump_up[-1] > 2 * pump_up[0] and pump_dn[-1] > 2 * pump_dn[0]):
        raise BenchError("the pump current does not rise with V_B")

    # the charge table ends one sweep step short of the clamp, where the comparator starts to cut in
    charge_vb = np.linspace(floor, clamp_dc - 0.01, GRID)
    charge_current = np.interp(charge_vb, vb, charge)
    if not np.all(charge_current > 0.5 * charge_current[0]):
        raise BenchError("Δθ does not charge C_BW between the floor and the clamp")
    return {"pump_vb": grid, "pump_up": pump_up, "pump_dn": pump_dn, "charge_vb": charge_vb,
            "charge_current": charge_current}


def swing(vectors, vmid):
    """Push and pull currents against out as shares of their values at vmid, and where each falls to half."""
    out = vectors["v(outs)"]
    up, dn = vectors["i(vsense_up)"], -vectors["i(vsense_dn)"]
    if out.size < 10 or np.any(np.diff(out) <= 0):
        raise BenchError("the out sweep is missing or does not rise")
    if not out[0] < vmid < out[-1]:
        raise BenchError(f"the out sweep misses vmid ({vmid:.3f} V)")
    up_mid, dn_mid = float(np.interp(vmid, out, up)), float(np.interp(vmid, out, dn))
    if not (up_mid > 0 and dn_mid > 0):
        raise BenchError(f"the pump gives {up_mid * 1e6:.1f} uA push and {dn_mid * 1e6:.1f} uA pull at vmid")
    up_scale, dn_scale = up / up_mid, dn / dn_mid
    high = out >= vmid
    low = out <= vmid
    return {"out_levels": out, "up_scale": up_scale, "dn_scale": dn_scale,
            "ctrl_high_limit": half_level(out[high], up_scale[high], "push"),
            "ctrl_low_limit": half_level(out[low][::-1], dn_scale[low][::-1], "pull")}


def half_level(out, scale, name):
    """The first out level, walking away from vmid, at which the current has fallen to half."""
    below = np.nonzero(scale < 0.5)[0]
    if below.size == 0:
        raise BenchError(f"the {name} current stays above half its vmid value out to {out[-1]:.3f} V")
    k = below[0]
    return float(out[k - 1] + (0.5 - scale[k - 1]) * (out[k] - out[k - 1]) / (scale[k] - scale[k - 1]))


def cal_network(vectors):
    """Resistance from out to the vmid source with cal asserted, as dV/dI at out."""
    out, into = vectors["v(out_cal)"], -vectors["i(vout)"]
    if out.size < 2:
        raise BenchError("the cal run gives fewer than two points")
    change = float(into[-1] - into[0])
    if not change > 0:
        raise BenchError(f"out draws {change * 1e6:.2f} uA more at {CAL_STEP * 1e3:.0f} mV above vmid in cal")
    resistance = float(out[-1] - out[0]) / change
    if not 1e3 < resistance < 1e6:
        raise BenchError(f"the cal network reads {resistance / 1e3:.1f} kOhm")
    return resistance


def discharge_resistance(vectors, floor):
    """R_BW from the current that V_B's source delivers with Δθ low, over 0.3 V above the floor."""
    vb, into = vectors["v(vbs)"], vectors["i(vsense_off)"]
    span = (vb > floor + 0.02) & (vb < floor + 0.3)
    if np.count_nonzero(span) < 5:
        raise BenchError("the V_B sweep does not cover the floor")
    slope = np.polyfit(vb[span], into[span], 1)[0]
    if not slope > 0:
        raise BenchError("R_BW draws no current from V_B")
    return 1 / slope


def rest_level(vectors, floor):
    """V_B at which the controller with Δθ low draws no current, where a free V_B comes to rest."""
    vb, into = vectors["v(vbs)"], vectors["i(vsense_off)"]
    near = np.abs(vb - floor) <= REST_SPAN
    if np.count_nonzero(near) < 5:
        raise BenchError("the V_B sweep does not cover the floor")
    levels = blocks.crossings(vb[near], into[near], 0.0, True)
    if levels.size != 1:
        raise BenchError(f"the controller's current at V_B crosses zero {levels.size} times within "
                         f"{REST_SPAN * 1e3:.0f} mV of the {floor:.3f} V floor, once expected")
    return float(levels[0])


def loop_filter(values):
    found = {}
    for mode in ("narrow", "wide"):
        high = complex(values[f"re_{mode}_high"], values[f"im_{mode}_high"])
        low = complex(values[f"re_{mode}_low"], values[f"im_{mode}_low"])
        found[mode] = blocks.filter_elements(high, low, 100e6, 100e3)
    (r_narrow, c1, c2), (r_wide, _, _) = found["narrow"], found["wide"]
    if not (1e3 < r_narrow < 50e3 and 0.2 * r_narrow < r_wide < 0.8 * r_narrow):
        raise BenchError(f"filter resistance {r_narrow:.0f} Ohm, {r_wide:.0f} Ohm while wide")
    if not (10e-12 < c1 < 1e-9 and 0.5e-12 < c2 < c1):
        raise BenchError(f"filter capacitors {c1 * 1e12:.2f} pF and {c2 * 1e12:.2f} pF")
    return {"r_filter": r_narrow, "r_filter_wide": r_wide, "c1": c1, "c2": c2}


def detector_estimates(vectors, vdd, charge_vb, charge_current, c_bw):
    """Reset overlaps from UP and DN, and the blankings that give each V_B step with the DC charge current."""
    time = vectors["time"]
    level = vdd / 2
    overlaps, rows = [], []
    for k in range(len(LEADS)):
        up, dn, vb = vectors[f"v(up{k})"], vectors[f"v(dn{k})"], vectors[f"v(vb{k})"]
        for cycle in range(1, PFD_CYCLES):
            edge = 1e-9 + cycle / F_REF
            start, stop = edge - 0.3e-9, edge + 3e-9
            widths = [blocks.pulse_width(time, signal, level, start, stop) for signal in (up, dn)]
            overlaps.append(blocks.overlap(time, up, dn, level, start, stop))
            before, after = blocks.value_at(time, vb, start), blocks.value_at(time, vb, stop)
            rows.append((k, widths[0] - widths[1], after - before, (before + after) / 2))
    rows = np.asarray(rows)

    # With fb aligned, the copy's V_B step is the kick of the switches alone, without Δθ. A lead inside the
    # blanking would read as no charge, so every other lead must charge clearly.
    kick = rows[rows[:, 0] == 0, 2].mean()
    charging = rows[rows[:, 0] > 0]
    steps = charging[:, 2] - kick
    if not np.all(steps > max(10 * abs(kick), 1e-3)):
        raise BenchError(f"a detector lead charges C_BW by only {np.min(steps) * 1e3:.2f} mV, inside the blanking")
    currents = np.interp(charging[:, 3], charge_vb, charge_current)
    return np.asarray(overlaps), blocks.blanking(charging[:, 1], steps, currents, c_bw)


def detector(vectors, vdd, charge_vb, charge_current, c_bw):
    """Reset overlap and blanking for the model."""
    # At the slow corner the steps grow faster with the reference lead than the DC current says, so the two
    # leads disagree. The mean is kept, and the bench prints the spread.
    overlaps, estimates = detector_estimates(vectors, vdd, charge_vb, charge_current, c_bw)
    blank, reset = float(np.mean(estimates)), float(np.mean(overlaps))
    if np.ptp(estimates) > 300e-12:
        raise BenchError(f"the blanking reads {np.min(estimates) * 1e12:.0f} to {np.max(estimates) * 1e12:.0f} ps "
                         "over the leads")
    if not (10e-12 < blank < 600e-12 and 10e-12 < reset < 600e-12):
        raise BenchError(f"detector: blanking {blank * 1e12:.0f} ps, reset overlap {reset * 1e12:.0f} ps")
    return {"reset_delay": reset, "blanking": blank}




# the runs together

def bias_point(settings, folder):
    """The bias block's currents and levels, and its nodes' operating point for the loop runs."""
    _, text = run_ngspice(bias_deck(settings), folder, "bias")
    bias = blocks.read_figures(text, ["ivco", "idiv", "ibuf", "vmid", "vfloor"])
    if not all(bias[name] > 1e-6 for name in ("ivco", "idiv", "ibuf")):
        raise BenchError(f"the bias block gives too little current: {bias}")
    levels = blocks.read_figures(text, [f"node{number}" for number in range(len(BIAS_NODES))])
    bias["nodes"] = {name: levels[f"node{number}"] for number, name in enumerate(BIAS_NODES)}
    return bias


def code_curve(settings, bias, folder, code, fitted=True, step=STEP, seed=False):
    """One code's tuning at TUNE_LEVELS, one copy a deck, because ngspice slows every copy down when
    many share a matrix."""
    groups = [[(0, code, ctrl)] for ctrl in TUNE_LEVELS]
    results = [run_ngspice(tuning_deck(settings, bias, group, f"tuning, code {code} at {group[0][2]:.2f} V",
                                       fitted=fitted, step=step),
                           folder, f"tune_{code}_{round(group[0][2] * 100):02d}")[0] for group in groups]
    return tuning_curves(results, groups, fitted=fitted, seed=seed)[code]


def search_plan(curves, vmid):
    """What the bank search rule reads: each measured code's tuning and the ctrl that cal holds."""
    tuning = {code: {"ctrl": curve["ctrl"], "frequency": curve["frequency"]} for code, curve in curves.items()}
    return types.SimpleNamespace(tuning=tuning, centre=vmid, ratio=RATIO, f_ref=F_REF)


def search_walk(fast, first=SEARCH_FROM):
    """Walk from the first code towards the target, calling fast(code) on each, until the walk holds the
    bracketing pair or an end code, which is all the bank search rule reads. A higher code runs slower."""
    code = first
    start = fast(code)
    direction = 1 if start else -1
    while code + direction in CODES:
        code += direction
        if fast(code) != start:
            break


def search_code(settings, bias, folder, frequency=None):
    """The code that the logic's bank search ends on, from copies held at the corner's vmid, for an
    output frequency (3.5 GHz by default; the spread's centre with spread on).

    Every copy is read as the model bench reads its own, so the bench and the model rank the codes alike.
    """
    vmid = bias["vmid"]
    curves = {}

    def fast(code):
        group = [(0, code, vmid)]
        deck = tuning_deck(settings, bias, group, f"bank search, code {code} at vmid")
        vectors, _ = run_ngspice(deck, folder, f"search_{code}")
        curves.update(tuning_curves([vectors], [group]))
        return search_counts(search_plan(curves, vmid), frequency)[code] >= SEARCH_CYCLES

    search_walk(fast)
    measured = sorted(curves)
    frequencies = np.array([curves[known]["frequency"][0] for known in measured])
    if not np.all(np.diff(frequencies) < 0):
        raise BenchError(f"at vmid the codes {measured} do not fall in frequency with the code ({frequencies / 1e9})")
    plan = search_plan(curves, vmid)
    counts = search_counts(plan, frequency)
    chosen = bank_code(plan, frequency)
    print(f"bank search at vmid {vmid:.4f} V: "
          + ", ".join(f"code {known} counts {counts[known]:.1f}" for known in measured) + f", keeps code {chosen}")
    return chosen


def loop_decks(settings, bias, code=STEP_CODE, start=STEP_FROM, step=STEP):
    """Every block run but the tuning copies."""
    return {
        "step": step_deck(settings, bias, code, start, step),
        "control": control_deck(settings, bias),
        "pin": pin_deck(settings),
        "sweep": sweep_deck(settings, bias),
        "filter": filter_deck(settings, bias),
        "pfd": pfd_deck(settings),
        "push": push_deck(settings, bias),
        "swing": swing_deck(settings, bias),
        "cal": cal_deck(settings, bias),
    }


def loop_values(settings, bias, results, curves):
    """The model's parameters from the block runs, and the figures the bench prints beside them."""
    vdd = float(settings["vdd"])
    ratio, tau, kvco_step = fast_gain(results["step"][0])
    r_bw = discharge_resistance(results["sweep"][0], bias["vfloor"])
    rest = rest_level(results["sweep"][0], bias["vfloor"])
    control = controller(results["control"][0], results["pin"][0], vdd, r_bw, rest)
    clamp_dc = clamp_level(results["sweep"][0], control["vb_floor"])
    control["vb_clamp"] = max(clamp_dc, control["vb_peak"])
    if bias["vfloor"] + SWING_ABOVE_FLOOR < control["vb_clamp"]:
        raise BenchError(f"the out sweep holds V_B at {bias['vfloor'] + SWING_ABOVE_FLOOR:.3f} V, below the "
                         f"{control['vb_clamp']:.3f} V where V_B stops")
    swept = sweep(results["sweep"][0], control["vb_floor"], control["vb_clamp"], clamp_dc)
    swept["r_bw"] = r_bw
    swung = swing(results["swing"][0], bias["vmid"])
    names = [f"{part}_{mode}_{label}" for part in ("re", "im") for mode in ("narrow", "wide") for label in ("high", "low")]
    filtered = loop_filter(blocks.read_figures(results["filter"][1], names))
    detected = detector(results["pfd"][0], vdd, swept["charge_vb"], swept["charge_current"], control["c_bw"])
    spread = np.ptp(detector_estimates(results["pfd"][0], vdd, swept["charge_vb"], swept["charge_current"],
                                       control["c_bw"])[1])

    values = dict(corner=settings["corner"], vdd=vdd, f_ref=F_REF, ratio=float(RATIO),
                  tuning={code: {"ctrl": [float(v) for v in curve["ctrl"]],
                                 "frequency": [float(f) for f in curve["frequency"]]} for code, curve in curves.items()},
                  fast_gain_ratio=ratio, varactor_tau=tau, window=list(WINDOW),
                  push_tau=push_lag(results["push"][0]), vmid=bias["vmid"],
                  cal_resistance=cal_network(results["cal"][0]))
    values.update({key: control[key] for key in ("vb_floor", "vb_clamp", "wide_on", "wide_off", "c_bw", "pin_tau")})
    values.update({key: [float(v) for v in swung[key]] for key in ("out_levels", "up_scale", "dn_scale")})
    values.update(swept)
    values.update(filtered)
    values.update(detected)
    extra = {"tau_bw": control["tau_bw"], "vb_rest": control["vb_rest"], "kvco_step": kvco_step, "bias": bias,
             "vb_peak": control["vb_peak"], "blanking_spread": spread, "vb_clamp_dc": clamp_dc, "pin_settle": control["pin_settle"],
             "floor_shift": control["floor_shift"], "ctrl_high_limit": swung["ctrl_high_limit"],
             "ctrl_low_limit": swung["ctrl_low_limit"]}
    return values, extra


def environment():
    """The corner's settings that signoff hands a command bench."""
    try:
        return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                "dir": os.environ["SIGNOFF_DIR"], "vdd": os.environ["SIGNOFF_VDD"],
                "corner": os.environ["SIGNOFF_CORNER"]}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this bench through signoff") from None


def children_cpu():
    """CPU minutes of every simulator run so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def bias_start(bias, internal, port):
    """.ic terms that start a bias block at its operating point, its capacitors' inner nodes included.

    internal(name) gives the full name of a node inside the block and port(name) that of a net on one
    of its ports. The kit's cap_cmim holds its capacitor on an inner node 1, which with uic would
    otherwise start at 0 V and pull its node down.
    """
    terms, levels = [], {}
    for key, level in bias["nodes"].items():
        name = internal(key[len("xbias."):]) if key.startswith("xbias.") else port(key)
        levels[key] = level
        terms.append(f"v({name})={level:.5f}")
    for instance, node in BIAS_CAPACITORS:
        key = node if node in levels else f"xbias.{node}"
        if key not in levels:
            raise BenchError(f"the bias block's capacitor {instance} sits on {node}, whose level is not read")
        terms.append(f"v({internal(instance + '.1')})={levels[key]:.5f}")
    return terms


def bias_capacitors():
    """(instance, node) of every cap_cmim in the bias block whose other plate is vss."""
    found = []
    for line in (ROOT / "circuits/bias.sp").read_text().split("\n"):
        words = line.split(";")[0].split()
        if len(words) >= 4 and words[0].lower().startswith("x") and words[3].lower() == "cap_cmim":
            if words[2].lower() in ("vss", "0"):
                found.append((words[0].lower(), words[1].lower()))
    if not found:
        raise BenchError("no capacitor found in circuits/bias.sp")
    return found


BIAS_CAPACITORS = bias_capacitors()


# Charge tables for the spur budget: the detector and pump's charge against skew, the fb delay by
# modulus and the capacitance at ctrl

SKEW_DECK = ROOT / "benches/blocks/skew_sweep.sp"
SKEW_GRID = np.round(np.arange(-35, 36) * 20e-12, 15)
SKEW_STEP = 20e-12
# The sources' skew at the sweep's first printed point, the points printed, and how far a printed
# skew may lie from the sources' plus the drivers' offset. A single crossing on gear's time grid reads
# up to 11 ps off, which the mean over the sweep averages out, and a missed edge is 8 ns.
SKEW_FIRST = -0.82e-9
SKEW_POINTS = 81
SKEW_SCATTER = 25e-12
SKEW_SAMPLES = range(1, 11)

# signoff's header for a pfdcp sample: these model sections end in _mismatch, and seed is the sample
MISMATCH_SECTIONS = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")

# fb delay: the prescaler clocked at half the 3.5 GHz output, sel registered on fb's falling edge.
# An fb edge's delay follows the modulus that its reload takes, through the sel2 flop in the q2 stage
# (about 9 ps shorter for 16 at typical), and hardly the modulus of the count that it ends, so the
# delays are kept by the modulus that starts at the edge.
DIVCLK_PERIOD = 2 / F_TARGET
DIVCLK_EDGE = 50e-12
DELAY_SETTLE = 20e-9
DELAY_CHANGE = 8.4e-9
DELAY_MODULI = (14, 12, 16, 13, 15, 12, 14, 16, 15, 13, 12, 16, 14, 15, 13)
DELAY_STOP = len(DELAY_MODULI) * DELAY_CHANGE + 4e-9
DELAY_LEAST = 2

# C2 at ctrl: two oscillator copies on the searched code at the lock point, one stepped by C2_STEP at
# C2_AT. Their charge difference is averaged over C2_WINDOW, about 35 cycles of the varactors' ripple.
# The idle pump and the wire are read apart by an AC run at C2_FREQUENCY, because they are linear there.
C2_STEP = 0.02
C2_AT = 25e-9
C2_RAMP = 0.5e-9
C2_STOP = 65e-9
C2_WINDOW = 5e-9
C2_FREQUENCY = 1e6


def mismatch_header(settings, folder, seed):
    """The corner's header with the kit's mismatch sections and the sample's seed, as signoff writes
    it for a sampled row such as pfdcp's."""
    text = Path(settings["header"]).read_text()
    for name in MISMATCH_SECTIONS:
        text, count = re.subn(rf"^(\.lib \S*/{re.escape(name)} )(\w+?)(_mismatch)?\s*$", r"\g<1>\g<2>_mismatch", text,
                              flags=re.M)
        if count != 1:
            raise BenchError(f"the corner's header loads {name} {count} times, once expected")
    text, count = re.subn(r"^(\.option.*\bseed=)\d+", rf"\g<1>{seed}", text, flags=re.M)
    if count != 1:
        raise BenchError("the corner's header sets no seed")
    path = folder / f"header_seed{seed}.spice"
    path.write_text(text)
    return path


def skew_deck(settings, header, lock):
    """The skew sweep deck with the corner's models and netlist in place of its own includes."""
    lines = SKEW_DECK.read_text().split("\n")
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    values = {"lock": f"{lock:.5f}", "q2_edge": f"{phasedomain.q2_edge():.4g}"}
    for name, value in values.items():
        places = [k for k, line in enumerate(body) if line.startswith(f".param {name}=")]
        if len(places) != 1:
            raise BenchError(f"{SKEW_DECK.name} sets {name} {len(places)} times, once expected")
        body[places[0]] = f".param {name}={value}"
    return "\n".join([lines[0], f".include {header}", f".include {settings['netlist']}", f".include {STDCELLS}",
                      *body]) + "\n"


def skew_table(text):
    """Charge into ctrl on SKEW_GRID from the sweep's printed points, and the drivers' offset.

    The sources step the skew by exactly SKEW_STEP. The drivers add the same delay difference to every
    point, which is read as the mean of the printed skews against the sources'. A single printed skew
    carries a few ps of the time grid's interpolation, so the table is placed by the mean and
    interpolated onto the grid.
    """
    found = {}
    for line in text.split("\n"):
        match = re.match(r"^\s*(skew|charge)_(\d+)\s*=\s*(\S+)\s*$", line)
        if match:
            found.setdefault(int(match.group(2)), {})[match.group(1)] = float(match.group(3))
    points = sorted(found)
    if len(points) != SKEW_POINTS or any(len(found[k]) != 2 for k in points):
        raise BenchError(f"the skew sweep printed {len(points)} whole points, {SKEW_POINTS} expected")
    printed = np.array([found[k]["skew"] for k in points])
    charge = np.array([found[k]["charge"] for k in points])
    sources = SKEW_FIRST + SKEW_STEP * np.arange(SKEW_POINTS)
    offset = float(np.mean(printed - sources))
    if not np.all(np.isfinite(charge)) or np.max(np.abs(printed - sources - offset)) > SKEW_SCATTER:
        raise BenchError(f"the printed skews lie up to {np.max(np.abs(printed - sources - offset)) * 1e12:.1f} ps "
                         "from a constant offset on the sources' skews")
    skew = sources + offset
    if not (skew[0] <= SKEW_GRID[0] and skew[-1] >= SKEW_GRID[-1]):
        raise BenchError(f"the sweep covers {skew[0] * 1e9:.3f} to {skew[-1] * 1e9:.3f} ns, short of the table")
    return np.interp(SKEW_GRID, skew, charge), offset


def zero_charge(charge):
    """The skew at which the net charge crosses zero, once, rising."""
    places = np.nonzero((charge[:-1] < 0) & (charge[1:] >= 0))[0]
    if places.size != 1 or charge[0] >= 0 or charge[-1] <= 0:
        raise BenchError("the net charge does not cross zero once between the ends of the skew table")
    k = places[0]
    return float(SKEW_GRID[k] + SKEW_STEP * -charge[k] / (charge[k + 1] - charge[k]))


def lock_point(curves, vmid):
    """The code that the bank search keeps and the ctrl at which it gives 3.5 GHz."""
    code = bank_code(search_plan(curves, vmid))
    curve = curves[code]
    if not curve["frequency"][0] <= F_TARGET <= curve["frequency"][-1]:
        raise BenchError(f"the searched code {code} does not reach {F_TARGET / 1e9:.2f} GHz")
    return code, float(np.interp(F_TARGET, curve["frequency"], curve["ctrl"]))


def delay_schedule():
    """PWL text of the three sel sources stepping through DELAY_MODULI."""
    sources = []
    for bit in range(3):
        points = []
        for k, modulus in enumerate(DELAY_MODULI):
            level = "{vdd}" if ((modulus - 12) >> bit) & 1 else "0"
            if k:
                points.append(f"{k * DELAY_CHANGE - 20e-12:.5g} {points[-1].split()[1]}")
            points.append(f"{k * DELAY_CHANGE:.5g} {level}")
        sources.append(f"vsel{bit}_set sel{bit}_src 0 pwl(" + " ".join(points) + ")")
    return sources


def delay_deck(settings):
    """Prescaler and counter from an ideal half-rate clock, sel registered on fb as the logic does."""
    vdd = float(settings["vdd"])
    lines = head(settings, "fb delay by modulus", cells=True)
    lines += [
        f"vdivclk divclk 0 pulse(0 {{vdd}} 1n {DIVCLK_EDGE:.4g} {DIVCLK_EDGE:.4g} "
        f"{DIVCLK_PERIOD / 2 - DIVCLK_EDGE:.6g} {DIVCLK_PERIOD:.6g})",
        "xprescaler divclk mode prescaled vdd 0 prescaler_45",
        "xcounter prescaled sel0 sel1 sel2 mode fb vdd 0 modulus_counter",
        "xwire_fb fb 0 cparasitic c=20f",
        "xmash_clock mash_clock fb vdd 0 sg13g2_buf_1",
        "cdetector fb 0 5f",
        *delay_schedule(),
        "asel_adc [sel0_src sel1_src sel2_src fb] [sel0_d sel1_d sel2_d fb_d] sel_adc",
        "afb_inv fb_d fb_dn clock_inverter",
    ]
    for bit in range(3):
        lines += [f"areg{bit} sel{bit}_d fb_dn NULL NULL sel{bit}_q NULL sel_register"]
    lines += [
        "asel_dac [sel0_q sel1_q sel2_q] [sel0_x sel1_x sel2_x] sel_dac",
        f".model sel_adc adc_bridge(in_low={vdd / 2:.3f} in_high={vdd / 2:.3f} rise_delay=1p fall_delay=1p)",
        ".model clock_inverter d_inverter(rise_delay=1p fall_delay=1p)",
        ".model sel_register d_dff(clk_delay=100p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)",
        f".model sel_dac dac_bridge(out_low=0 out_high={vdd:.3f} t_rise=50p t_fall=50p)",
    ]
    for bit in range(3):
        lines += [f"rsel{bit} sel{bit}_x sel{bit}_in 1k", f"xselbuf{bit} sel{bit} sel{bit}_in vdd 0 sg13g2_buf_1"]
    # The registers only move on fb edges, so trtol keeps its default as in the divider bench.
    lines += [".save v(divclk) v(prescaled) v(fb) v(sel0) v(sel1) v(sel2)",
              ".control", "set num_threads=1", "set xtrtol=7",
              f"tran 20p {DELAY_STOP:.5g} 0 20p uic", "write fb_delay_edges.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def divider_delays(settings, folder):
    """The delay deck's run and its delays; the deck writes its own raw file after setting xtrtol."""
    run_ngspice(delay_deck(settings), folder, "fb_delay")
    return fb_delays(raw.read(folder / "fb_delay_edges.raw"), float(settings["vdd"]))


def fb_delays(vectors, vdd):
    """Delay from the clock edge that ends each count to fb's rising edge, by the modulus that starts there."""
    time, level = vectors["time"], vdd / 2
    clocks = measure.crossings(time, vectors["v(divclk)"], level)
    prescaled = measure.crossings(time, vectors["v(prescaled)"], level)
    edges = measure.crossings(time, vectors["v(fb)"], level)
    edges = edges[edges > DELAY_SETTLE]
    if edges.size < 10:
        raise BenchError(f"the divider gives {edges.size} fb edges after {DELAY_SETTLE * 1e9:.0f} ns")
    moduli = [12 + sum(int(blocks.value_at(time, vectors[f"v(sel{bit})"], edge) > level) << bit for bit in range(3))
              for edge in edges]
    found = {}
    for k in range(1, edges.size):
        counted = (edges[k] - edges[k - 1]) / DIVCLK_PERIOD
        if abs(counted - moduli[k - 1]) > 0.25:
            raise BenchError(f"an fb period of {counted:.2f} clock cycles where the modulus was {moduli[k - 1]}")
        # the counter's clock edge before fb, then the divider input's edge before that one
        launch = prescaled[prescaled < edges[k]][-1]
        start = clocks[clocks < launch][-1]
        if not (launch - start < DIVCLK_PERIOD and edges[k] - launch < 4 * DIVCLK_PERIOD):
            raise BenchError(f"the fb edge at {edges[k] * 1e9:.2f} ns cannot be traced to a clock edge")
        found.setdefault(moduli[k], []).append(edges[k] - start)
    short = [modulus for modulus in range(12, 17) if len(found.get(modulus, [])) < DELAY_LEAST]
    if short:
        raise BenchError(f"the divider run starts fewer than {DELAY_LEAST} counts with the moduli {short}")
    delays = {modulus: float(np.mean(found[modulus])) for modulus in range(12, 17)}
    spread = max(float(np.ptp(found[modulus])) for modulus in delays)
    return delays, spread


def c2_deck(settings, bias, code, lock):
    """Two oscillator copies at the lock point, the second with ctrl stepped by C2_STEP."""
    vdd = float(settings["vdd"])
    lines, ic = head(settings, "capacitance at ctrl, oscillator"), []
    for k, step in enumerate((0.0, C2_STEP)):
        lines.append(f"vctrl{k} ctrl{k} 0 pwl(0 {lock:.5f} {C2_AT:.5g} {lock:.5f} {C2_AT + C2_RAMP:.5g} "
                     f"{lock + step:.5f})")
        lines += oscillator_core(k, code, bias)
        ic += oscillator_ic(k, vdd)
    lines += [".ic " + " ".join(ic), ".save i(vctrl0) i(vctrl1)",
              f".tran {STEP:.5g} {C2_STOP:.5g} 0 {STEP:.5g}", ".end"]
    return "\n".join(lines) + "\n"


def pump_c2_deck(settings, lock):
    """The idle pump with its bias block and V_B on the floor, and ctrl's wire, at the lock point."""
    lines = head(settings, "capacitance at ctrl, pump")
    lines += [
        "xbias hi ivco idiv ibuf ipump vmid vfloor vdd 0 bias",
        "xpump lo hi lo hi vfloor ipump lo vmid ctrl vdd 0 charge_pump",
        "xwire_ctrl ctrl 0 cparasitic c=15f",
        f"vctrl ctrl 0 dc {lock:.5f} ac 1",
        ".control",
        f"ac lin 1 {C2_FREQUENCY:g} {C2_FREQUENCY:g}",
        f"let c_pump = -imag(i(vctrl))/(2*pi*{C2_FREQUENCY:g})",
        'echo "c_pump = $&c_pump"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def c2_capacitance(vectors):
    """The oscillator's capacitance at ctrl, at once after the step and once its varactor bias has moved.

    The charge is read as window means over many ripple cycles, so the varactors' large-signal
    average over the tank's swing is what is read, and the twin's difference takes out its settling.
    """
    time = vectors["time"]
    extra = vectors["i(vctrl0)"] - vectors["i(vctrl1)"]
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (extra[1:] + extra[:-1]) / 2)])

    def mean(start):
        inside = (time >= start) & (time <= start + C2_WINDOW)
        return float(np.trapezoid(charge[inside], time[inside]) / np.ptp(time[inside]))

    before = mean(C2_AT - C2_WINDOW)
    fast = (mean(C2_AT + C2_RAMP + 0.5e-9) - before) / C2_STEP
    slow = (mean(C2_STOP - C2_WINDOW) - before) / C2_STEP
    if not (0 < fast < 10e-12 and 0 < slow < 10e-12):
        raise BenchError(f"the oscillator shows {fast * 1e12:.2f} pF at ctrl after the step and {slow * 1e12:.2f} pF later")
    return slow, fast


def tables(settings, bias, folder, curves, c2_filter):
    """The skew charge tables, fb delay by modulus and C2 at ctrl, for the model's spur budget."""
    spent = children_cpu()
    code, lock = lock_point(curves, bias["vmid"])
    headers = [settings["header"]] + [mismatch_header(settings, folder, seed) for seed in SKEW_SAMPLES]
    charges, offsets = [], []
    for index, header in enumerate(headers):
        _, text = run_ngspice(skew_deck(settings, header, lock), folder, f"skew_{index}")
        charge, drivers = skew_table(text)
        charges.append(charge)
        offsets.append(zero_charge(charge))
        if index == 0:
            driver_offset = drivers

    delays, delay_spread = divider_delays(settings, folder)
    c2_slow, c2_fast = c2_capacitance(run_ngspice(c2_deck(settings, bias, code, lock), folder, "c2")[0])
    c2_pump = blocks.read_figures(run_ngspice(pump_c2_deck(settings, lock), folder, "c2_pump")[1], ["c_pump"])["c_pump"]
    if not 0 < c2_pump < 2e-12:
        raise BenchError(f"the idle pump shows {c2_pump * 1e12:.3f} pF at ctrl")

    values = {"skew": [float(s) for s in SKEW_GRID], "skew_charge": [[float(q) for q in c] for c in charges],
              "fb_delay": delays, "c2_ctrl": c2_filter + c2_slow + c2_pump}
    extra = {"lock_code": code, "lock_ctrl": lock, "skew_offsets": offsets, "driver_offset": driver_offset,
             "fb_delay_scatter": delay_spread, "c2_oscillator": c2_slow, "c2_oscillator_fast": c2_fast,
             "c2_pump": c2_pump, "cpu": children_cpu() - spent}
    return values, extra


def table_figures(parameters, extra):
    """The tables' figures for the model bench's report."""
    skew, charges = np.asarray(parameters["skew"]), np.asarray(parameters["skew_charge"])
    nominal = charges[0]
    offsets = np.asarray(extra["skew_offsets"])
    worst = offsets[1:][np.argmax(np.abs(offsets[1:] - offsets[0]))]

    # straight line through the table within 100 ps of its zero, and the bend at a whole divider
    # clock period from the zero
    near = np.abs(skew - offsets[0]) <= 100e-12
    slope, level = np.polyfit(skew[near], nominal[near], 1)
    slope_wide = np.polyfit(skew, nominal, 1)[0]
    bends = [float(np.interp(offsets[0] + side * DIVCLK_PERIOD, skew, nominal)
                   - (slope * (offsets[0] + side * DIVCLK_PERIOD) + level)) for side in (-1, 1)]
    spread = np.ptp(charges[1:], axis=0)
    delays = parameters["fb_delay"]
    figures = {
        "lock_code": extra["lock_code"],
        "lock_ctrl_v": extra["lock_ctrl"],
        "skew_offset_ps": offsets[0] * 1e12,
        "skew_offset_worst_ps": worst * 1e12,
        "skew_offset_spread_ps": np.ptp(offsets[1:]) * 1e12,
        "skew_slope_ua": slope * 1e6,
        "skew_slope_wide_ua": slope_wide * 1e6,
        "skew_bend_early_fc": bends[0] * 1e15,
        "skew_bend_late_fc": bends[1] * 1e15,
        "skew_sample_spread_fc": float(np.max(spread)) * 1e15,
        "skew_driver_offset_ps": extra["driver_offset"] * 1e12,
    }
    figures.update({f"fb_delay_{modulus}_ps": delays[modulus] * 1e12 for modulus in sorted(delays)})
    figures["fb_delay_spread_ps"] = (max(delays.values()) - min(delays.values())) * 1e12
    figures["fb_delay_scatter_ps"] = extra["fb_delay_scatter"] * 1e12
    figures["c2_ctrl_pf"] = parameters["c2_ctrl"] * 1e12
    figures["c2_oscillator_pf"] = extra["c2_oscillator"] * 1e12
    figures["c2_oscillator_fast_pf"] = extra["c2_oscillator_fast"] * 1e12
    figures["c2_pump_pf"] = extra["c2_pump"] * 1e12
    figures["tables_cpu_minutes"] = extra["cpu"]
    return figures
