#!/usr/bin/env python3
"""Logic bench: kentri_logic in Icarus through cocotb, around the loop model measured at the corner."""

import ast
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blockruns as runs  # noqa: E402
from benches.blockruns import BenchError  # noqa: E402
from kentri import raw, spice  # noqa: E402
from kentri.measure import MeasureError  # noqa: E402
from kentri.usage import cpu_minutes  # noqa: E402

CASES = ROOT / "benches" / "logic"
RTL = ROOT / "rtl"
TOP = "kentri_logic"
SEED = 20261220


def parameters(settings, folder):
    """The model's parameters, measured by its own block runs at the corner in this run."""
    from benches.model import measure
    from model.parameters import LoopParameters

    values, _ = measure(settings, folder)
    path = folder / "parameters.json"
    LoopParameters(**values).to_json(path)
    return path


def simulate(folder, parameter_file):
    """Build kentri_logic and run every case; returns the cases' results in order."""
    from cocotb_tools.runner import get_runner

    sources = sorted(RTL.glob("*.sv"))
    if not (RTL / f"{TOP}.sv").exists():
        raise BenchError(f"rtl/{TOP}.sv is missing")
    results = folder / "cases.jsonl"
    results.unlink(missing_ok=True)
    build = folder / "sim_build"

    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=build, timescale=("1ns", "1ps"),
                     always=True, log_file=folder / "build.log")
    except (SystemExit, RuntimeError, subprocess.CalledProcessError) as error:
        raise BenchError(f"the RTL does not build in Icarus ({error}); see {folder / 'build.log'}") from None

    # the runner hands the simulator this interpreter's sys.path as PYTHONPATH
    sys.path.insert(0, str(CASES))
    environment = {"KENTRI_LOGIC_PARAMETERS": str(parameter_file), "KENTRI_LOGIC_RESULTS": str(results)}
    try:
        runner.test(test_module="cases", hdl_toplevel=TOP, build_dir=build, test_dir=folder, seed=SEED,
                    extra_env=environment, results_xml=str(folder / "results.xml"), log_file=folder / "cases.log")
    except (SystemExit, RuntimeError) as error:
        raise BenchError(f"the simulation stopped ({error}); see {folder / 'cases.log'}") from None

    if not results.exists():
        raise BenchError(f"the simulation wrote no results; see {folder / 'cases.log'}")
    return [json.loads(line) for line in results.read_text().splitlines() if line.strip()]


def reset_test():
    """The RTL's own reset test. Its count of unknown outputs is printed whenever the test reports one,
    and a test that fails for any reason still fails the bench."""
    process = subprocess.run(["make", "-s", "reset-test"], cwd=ROOT, capture_output=True, text=True)
    found = [line.split("=", 1)[1].strip() for line in process.stdout.splitlines()
             if line.strip().startswith("reset_unknown") and "=" in line]
    if len(found) == 1:
        print(f"reset_unknown = {int(found[0])}")
    if process.returncode != 0 or len(found) != 1:
        tail = (process.stdout + process.stderr).strip().splitlines()[-5:]
        raise BenchError(f"make reset-test failed (exit {process.returncode}): {' | '.join(tail)}")


def expected_names():
    """The cases that cases.py registers, read from its source so that a crashed run still lists them."""
    tree = ast.parse((CASES / "cases.py").read_text())
    return [node.name for node in tree.body if isinstance(node, ast.AsyncFunctionDef)
            and any(isinstance(decorator, ast.Name) and decorator.id == "case" for decorator in node.decorator_list)]


def report(entries):
    """One line a case, its figures below it; a case that left no result is a miss."""
    by_name = {entry["name"]: entry for entry in entries}
    failures = 0
    for name in expected_names():
        entry = by_name.get(name)
        if entry is None:
            failures += 1
            print(f"case {name}: MISS, it left no result")
            continue
        verdict = "PASS" if entry["passed"] else "MISS"
        failures += not entry["passed"]
        print(f"case {name}: {verdict}, {entry['reason']}")
        for key, value in entry["figures"].items():
            print(f"    {key}: {value}")
        if not entry["passed"]:
            for line in entry["history"]:
                print(f"    | {line}")
    return failures, len(expected_names())


def main():
    settings = runs.environment()
    folder = Path(settings["dir"])
    parameter_file = parameters(settings, folder)
    entries = simulate(folder, parameter_file)
    failures, cases = report(entries)
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    try:
        reset_test()
    finally:
        print(f"cpu_minutes = {cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SpiceError, MeasureError, raw.RawError, ValueError, OSError) as error:
        print(f"Error: {error}")
        sys.exit(1)
