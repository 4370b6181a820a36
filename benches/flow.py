#!/usr/bin/env python3
"""Flow bench: kentri_logic through the kit's stock OpenROAD flow, then timed at the slow and fast corners."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kentri.usage import cpu_minutes  # noqa: E402

FLOW = ROOT / "flow"
SEED = 20261223
PLATFORM = "ihp-sg13g2"
DESIGN = "kentri_logic"

# Liberty file of each corner, as the platform names them
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


# Report parsers

def parse_figures(text):
    """Figures that flow/timing.tcl prints as 'kentri_figure NAME VALUE'."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^kentri_figure\s+(\w+)\s+(\S+)\s*$", line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise FlowError(f"figure {name} is not a number: {value!r}") from None
        if figures[name] != figures[name] or abs(figures[name]) == float("inf"):
            raise FlowError(f"figure {name} is not finite: {value!r}")
    return figures


def parse_drc_report(text):
    """Violations in a detailed router's DRC report, one 'violation type:' line each."""
    return sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))


def parse_antennas(text):
    """Pin violations from check_antennas' log lines (ANT-0001 pins, ANT-0002 nets)."""
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations", text)
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", text)
    if len(pins) != 1 or len(nets) != 1:
        raise FlowError("check_antennas left no single count of pin and net violations")
    return int(pins[0])


def need(figures, name, corner):
    if name not in figures:
        raise FlowError(f"the {corner} timing session printed no {name}")
    return figures[name]


# Runs

def run(command, folder, environment, log):
    with open(log, "w") as out:
        process = subprocess.run(command, cwd=folder, env=environment, stdout=out,
                                 stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if process.returncode != 0:
        tail = " | ".join(Path(log).read_text(errors="replace").strip().splitlines()[-4:])
        raise FlowError(f"{command[0]} exited {process.returncode}; see {log}: {tail}")


def rtl_files():
    """The Makefile's RTL list, so the flow reads exactly what the tests read."""
    process = subprocess.run(["make", "-s", "--no-print-directory", "-C", str(ROOT),
                              "--eval=print-rtl: ; @echo $(RTL)", "print-rtl"],
                             capture_output=True, text=True)
    files = process.stdout.split()
    if process.returncode != 0 or not files:
        raise FlowError(f"the Makefile's RTL list could not be read: {process.stderr.strip()}")
    return " ".join(str(ROOT / name) for name in files)


def flow_environment(work, threads):
    environment = dict(os.environ)
    flow_home = environment.get("FLOW_HOME", "/opt/orfs/flow")
    if not (Path(flow_home) / "Makefile").exists():
        raise FlowError(f"no OpenROAD flow at {flow_home}")
    # Yosys's abc hangs on a long TMPDIR when TERM is dumb or unset
    environment.update({
        "FLOW_HOME": flow_home,
        "WORK_HOME": str(work),
        "KENTRI_RTL": rtl_files(),
        "NUM_CORES": str(threads),
        "OR_SEED": str(SEED),
        "TMPDIR": "/tmp",
        "TERM": "xterm",
    })
    return environment


def timing(work, environment, corner):
    platform = Path(environment["FLOW_HOME"]) / "platforms" / PLATFORM
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "timing"
    reports.mkdir(exist_ok=True)
    odb = results / "6_final.odb"
    if not odb.exists():
        raise FlowError(f"the flow left no {odb}")
    session = dict(environment)
    session.update({
        "KENTRI_ODB": str(odb),
        "KENTRI_SDC": str(FLOW / "kentri_logic.sdc"),
        "KENTRI_LIBERTY": str(platform / "lib" / LIBERTY[corner]),
        "KENTRI_RCX_RULES": str(platform / "rcx_patterns.rules"),
        "KENTRI_CORNER": corner,
        "KENTRI_REPORTS": str(reports),
    })
    log = reports / f"{corner}.log"
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "timing.tcl")],
        work, session, log)
    return log.read_text(errors="replace"), reports


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="work folder when run by hand (default build/flow)")
    arguments = parser.parse_args()

    work = Path(os.environ.get("SIGNOFF_DIR") or arguments.out or ROOT / "build" / "flow").resolve()
    # Two threads unless told otherwise, because sign-off runs its benches side by side
    threads = int(os.environ.get("KENTRI_FLOW_THREADS", "2"))
    for folder in ("results", "logs", "reports", "objects", "timing"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    environment = flow_environment(work, threads)
    start = time.monotonic()
    try:
        run(["make", "-f", str(Path(environment["FLOW_HOME"]) / "Makefile"),
             f"DESIGN_CONFIG={FLOW / 'config.mk'}", "finish"], work, environment, work / "flow.log")

        slow_log, reports = timing(work, environment, "slow")
        fast_log, _ = timing(work, environment, "fast")
        slow = parse_figures(slow_log)
        fast = parse_figures(fast_log)

        drc_file = reports / "drc.rpt"
        if not drc_file.exists():
            raise FlowError(f"check_drc wrote no {drc_file}")
        drc = parse_drc_report(drc_file.read_text(errors="replace"))
        antennas = parse_antennas(slow_log)

        for corner, figures in (("slow", slow), ("fast", fast)):
            for kind in ("setup", "hold"):
                print(f"{kind}_slack_{corner}_ns = {need(figures, f'{kind}_slack_ns', corner):.3f}")
        print(f"setup_slack_ns = {min(slow['setup_slack_ns'], fast['setup_slack_ns']):.3f}")
        print(f"hold_slack_ns = {min(slow['hold_slack_ns'], fast['hold_slack_ns']):.3f}")
        print(f"drc_violations = {drc}")
        print(f"antenna_violations = {antennas}")
        print(f"route_violations = {drc + antennas}")
        print(f"cells = {int(need(slow, 'cells', 'slow'))}")
        print(f"area_um2 = {need(slow, 'area_um2', 'slow'):.1f}")
        print(f"core_area_um2 = {need(slow, 'core_area_um2', 'slow'):.1f}")
        print(f"threads = {threads}")
    finally:
        print(f"wall_minutes = {(time.monotonic() - start) / 60:.2f}")
        print(f"cpu_minutes = {cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        print(f"Error: {error}")
        sys.exit(1)
