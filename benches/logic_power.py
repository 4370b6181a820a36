#!/usr/bin/env python3
"""The logic's power at typical, from its synthesised netlist and a gate-level run in lock with spread on.

The netlist has no clock tree and no routed wire load, so OpenSTA sees pin capacitance only and the
figure is an estimate on the synthesised netlist, not on a placed and routed block.
"""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "kentri_logic"
TESTBENCH = ROOT / "benches" / "power" / "logic_tb.sv"
TESTBENCH_TOP = "logic_power_tb"
SCOPE = f"{TESTBENCH_TOP}/dut"

LIBERTY_NAME = "sg13g2_stdcell_typ_1p20V_25C.lib"
CLOCK_PERIOD_NS = {"refclk": 8.0, "fb": 8.0}

# Counts of reference cycles. Lock comes near cycle 8600; the window is one whole triangle.
LOCK_LIMIT = 12000
WINDOW = 4000

# Below this share of pins with VCD activity the report would rest on OpenSTA's defaults
ANNOTATED_LEAST = 0.95

# Lines the testbench prints when it locks
RUN_VALUES = ("lock_cycle", "pin_cycle", "bank", "window_cycles", "window_sel_changes",
              "window_ratio_span_percent", "window_phase_peak_ns")

# Origins of a pin's activity as report_activity_annotation names them
ANNOTATION_ORIGINS = {"vcd", "saif", "user", "global", "input", "propagated", "clock", "constant",
                      "unknown", "unannotated"}

NOTE = ("synthesised netlist at typical (1.20 V, 25 C) with no clock tree and no routed wire load, "
        "so loads are pin capacitance only")


class LogicPowerError(RuntimeError):
    pass


def kit_folder():
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


def rtl_sources(makefile=ROOT / "Makefile"):
    """The RTL list of the Makefile's RTL variable, so the bench follows any change to it."""
    text = makefile.read_text().replace("\\\n", " ")
    match = re.search(r"^RTL\s*:?=(.*)$", text, re.MULTILINE)
    if not match or not match.group(1).split():
        raise LogicPowerError(f"no RTL list in {makefile.name}")
    sources = [ROOT / name for name in match.group(1).split()]
    missing = [str(path.relative_to(ROOT)) for path in sources if not path.exists()]
    if missing:
        raise LogicPowerError(f"RTL files missing: {', '.join(missing)}")
    return sources


def run(command, folder, log_name):
    """One tool run with its output kept in the folder; a non-zero exit raises."""
    environment = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run(command, cwd=folder, env=environment, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    (folder / log_name).write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.strip().splitlines()[-5:])
        raise LogicPowerError(f"{command[0]} exited with {result.returncode} (see {folder / log_name}): "
                              f"{tail}")
    return result.stdout


# Parsers

def parse_stat(text):
    """Cell count and area of the top module from Yosys's `stat -json`."""
    try:
        modules = json.loads(text)["modules"]
        stat = modules.get(TOP) or modules[f"\\{TOP}"]
        cells = int(stat["num_cells"])
        area = float(stat["area"])
        types = stat["num_cells_by_type"]
    except (ValueError, KeyError, TypeError) as error:
        raise LogicPowerError(f"cannot read the synthesis statistics ({error!r})") from None
    unmapped = sorted(name for name in types if not name.startswith("sg13g2_"))
    if unmapped:
        raise LogicPowerError(f"cells left unmapped: {', '.join(unmapped)}")
    if cells <= 0 or area <= 0:
        raise LogicPowerError(f"synthesis gave {cells} cells and {area} um2")
    flops = sum(count for name, count in types.items() if name.startswith(("sg13g2_df", "sg13g2_sdf")))
    return {"cells": cells, "area_um2": area, "flops": flops}


def parse_testbench(text):
    """The testbench's `name = value` lines; anything but a locked result raises."""
    values = dict(re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE))
    fatal = re.search(r"^FATAL: .*?: (.*)$", text, re.MULTILINE)
    if fatal:
        raise LogicPowerError(f"gate-level run: {fatal.group(1)}")
    if values.get("result") != "locked":
        raise LogicPowerError("gate-level run ended without its locked result")
    missing = [name for name in RUN_VALUES if name not in values]
    if missing:
        raise LogicPowerError(f"gate-level run printed no {', '.join(missing)}")
    return values


def parse_annotation(text):
    """Share of pins whose activity came from the VCD, from `report_activity_annotation`."""
    counts = {}
    for origin, count in re.findall(r"^(\w+)\s+(\d+)\s*$", text, re.MULTILINE):
        if origin in ANNOTATION_ORIGINS:
            counts[origin] = int(count)
    if "vcd" not in counts:
        raise LogicPowerError("no VCD annotation in the OpenSTA report")
    total = sum(counts.values())
    return counts["vcd"] / total, counts["vcd"], total


def parse_power(text):
    """Total internal, switching and leakage power in watts from `report_power -format json`."""
    match = re.search(r"^\{\s*$.*?^\}\s*$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise LogicPowerError("no power report in the OpenSTA output")
    try:
        total = json.loads(match.group(0))["Total"]
        power = {name: float(total[name]) for name in ("internal", "switching", "leakage", "total")}
    except (ValueError, KeyError, TypeError) as error:
        raise LogicPowerError(f"cannot read the power report ({error!r})") from None
    for name, value in power.items():
        if not value > 0:
            raise LogicPowerError(f"{name} power reads {value} W")
    return power


# Steps

def synthesise(folder, liberty):
    sources = " ".join(str(path) for path in rtl_sources())
    script = folder / "synth.ys"
    script.write_text(
        f"read_slang --top {TOP} {sources}\n"
        f"synth -top {TOP} -flatten\n"
        f"dfflibmap -liberty {liberty}\n"
        f"abc -liberty {liberty}\n"
        "opt_clean -purge\n"
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO\n"
        f"tee -q -o stat.json stat -json -liberty {liberty}\n"
        "write_verilog -noattr -noexpr -nohex -nodec netlist.v\n")
    (folder / "stat.json").unlink(missing_ok=True)
    run(["yosys", "-q", "-s", script.name], folder, "synth.log")
    if not (folder / "stat.json").exists():
        raise LogicPowerError("Yosys wrote no statistics")
    return parse_stat((folder / "stat.json").read_text())


def cell_models(folder, kit):
    """The kit's cell models as Icarus takes them.

    Icarus refuses `ifnone` on an edge-sensitive path, which the kit's flops use in their specify
    blocks. We drop those lines from a copy; the specify delays are all zero and Icarus ignores
    them without -gspecify, so the cells' function is untouched.
    """
    text = (kit / "verilog" / "sg13g2_stdcell.v").read_text()
    text = re.sub(r"ifnone\s*\(\s*(posedge|negedge)[^;]*;", "", text)
    path = folder / "sg13g2_stdcell_icarus.v"
    path.write_text(text)
    return [path, kit / "verilog" / "sg13g2_udp.v"]


def simulate(folder, kit):
    models = cell_models(folder, kit)
    (folder / "logic.vcd").unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-s", TESTBENCH_TOP, "-o", "logic_tb.vvp", str(TESTBENCH), "netlist.v"]
        + [str(path) for path in models], folder, "iverilog.log")
    output = subprocess.run(["vvp", "-n", "logic_tb.vvp", f"+lock_limit={LOCK_LIMIT}", f"+window={WINDOW}",
                             "+vcd=logic.vcd"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    (folder / "logic_tb.log").write_text(output.stdout)
    values = parse_testbench(output.stdout)
    if output.returncode != 0:
        raise LogicPowerError(f"vvp exited with {output.returncode} (see {folder / 'logic_tb.log'})")
    if not (folder / "logic.vcd").exists():
        raise LogicPowerError("the gate-level run wrote no VCD")
    return values


def analyse(folder, liberty):
    # OpenSTA adds a pin's unconditional internal-power table to its `when` tables instead of
    # using it only where no condition holds. The kit's flops carry both on CLK, so their clock-pin
    # energy is counted about twice and the internal figure errs high. We report the tool's sum.
    clocks = "\n".join(f"create_clock -name {name} -period {period} [get_ports {name}]"
                       for name, period in CLOCK_PERIOD_NS.items())
    script = folder / "power.tcl"
    script.write_text(
        f"read_liberty {liberty}\n"
        "read_verilog netlist.v\n"
        f"link_design {TOP}\n"
        f"{clocks}\n"
        f"read_vcd -scope {SCOPE} logic.vcd\n"
        "report_activity_annotation\n"
        "report_power -digits 6\n"
        "report_power -digits 6 -format json\n")
    text = run(["sta", "-no_init", "-no_splash", "-exit", script.name], folder, "power.log")
    # A clock whose VCD period is off its own, or that never toggles, means the window is wrong
    errors = [line for line in text.splitlines()
              if line.startswith("Error") or "vcd period" in line or "no vcd transitions" in line]
    if errors:
        raise LogicPowerError(f"OpenSTA: {errors[0]}")
    return parse_annotation(text), parse_power(text)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def logic_power(folder, notes=None):
    """Synthesis, gate-level run and power analysis in `folder`; returns the figures by name.

    Lines that describe the run are appended to `notes` when a list is given.
    """
    start = cpu_seconds()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    kit = kit_folder()
    liberty = kit / "lib" / LIBERTY_NAME
    if not liberty.exists():
        raise LogicPowerError(f"no Liberty at {liberty}")

    synthesis = synthesise(folder, liberty)
    run_values = simulate(folder, kit)
    (fraction, annotated, pins), power = analyse(folder, liberty)
    if fraction < ANNOTATED_LEAST:
        raise LogicPowerError(f"only {annotated} of {pins} pins have VCD activity")

    figures = {
        "logic_cells": synthesis["cells"],
        "logic_area_um2": synthesis["area_um2"],
        "logic_mw": power["total"] * 1e3,
        "logic_internal_mw": power["internal"] * 1e3,
        "logic_switching_mw": power["switching"] * 1e3,
        "logic_leakage_mw": power["leakage"] * 1e3,
        "logic_vcd_annotated_fraction": fraction,
        "cpu_minutes": (cpu_seconds() - start) / 60,
    }
    if notes is None:
        notes = []
    notes += [
        NOTE,
        f"{synthesis['flops']} flip-flops, all clocked every reference or fb cycle",
        f"lock declared at reference cycle {run_values['lock_cycle']} on bank code {run_values['bank']}, "
        f"fallback pin asserted at cycle {run_values['pin_cycle']}",
        f"activity window of {run_values['window_cycles']} reference cycles in lock with spread on, "
        f"{run_values['window_sel_changes']} sel changes, a ratio sweep of "
        f"{run_values['window_ratio_span_percent']}% and fb within "
        f"{run_values['window_phase_peak_ns']} ns of refclk",
        f"{annotated} of {pins} pins annotated from the VCD",
    ]
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/logic_power", help="working folder")
    arguments = parser.parse_args()
    notes = []
    figures = logic_power(arguments.out, notes)
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (LogicPowerError, OSError) as error:
        print(f"Error: {error}")
        sys.exit(1)
