#!/usr/bin/env python3
"""Checks the model bench's skew sweep against runs held at one skew for several cycles.

Usage: scripts/skew_settling.py RUN_FOLDER CORNER, where RUN_FOLDER holds a run written by
`signoff sim signoff/kentri.toml model --corner CORNER --out RUN_FOLDER`. For each source skew below,
the sweep's deck (no mismatch) is run with fb held at that skew, and its sixth cycle's charge is
printed beside the sweep's point, with the part of it that comes after the first half cycle.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

SKEWS = (-500e-12, -40e-12, 0.0, 500e-12)
PERIOD = 8e-9
CYCLES = 6
STEP = 20e-12


def first_skew(sweep):
    """The sources' skew in the sweep's first cycle, from its q2 source against the 2 ns reference edge."""
    match = re.search(r"^vq2 q2 0 pulse\(\{vdd\} 0 \{([\d.]+)n - 0.625\*q2_edge\}", sweep, re.M)
    if not match:
        raise SystemExit("the sweep deck has no q2 source")
    return float(match.group(1)) * 1e-9 - 2e-9


def held_deck(sweep, skew):
    body = sweep.split(".control", 1)[0]
    fall = 2e-9 + skew
    body, count = re.subn(r"^vq2 .*$", f"vq2 q2 0 pulse({{vdd}} 0 {{{fall * 1e12:.1f}p - 0.625*q2_edge}} "
                          "{1.25*q2_edge} {1.25*q2_edge} {4n - 1.25*q2_edge} 8n)", body, flags=re.M)
    if count != 1:
        raise SystemExit("the sweep deck has no q2 source")
    start = 2e-9 + CYCLES * PERIOD - 2e-9
    return body + "\n".join([
        ".control", "set num_threads=1", f"tran 10p {start + PERIOD + 1e-9:.4g} 0 1n",
        f"meas tran whole integ i(vhold) from={start:.4g} to={start + PERIOD:.4g}",
        f"meas tran first integ i(vhold) from={start:.4g} to={start + PERIOD / 2:.4g}",
        'echo "whole = $&whole"', 'echo "first = $&first"', ".endc", ".end"]) + "\n"


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    folder = Path(sys.argv[1]).resolve()
    work = folder / "spec/model" / sys.argv[2]
    sweep = (work / "skew_0.sp").read_text()
    printed = dict(re.findall(r"^charge_(\d+) = (\S+)", (work / "skew_0.log").read_text(), re.M))
    first = first_skew(sweep)
    for skew in SKEWS:
        name = f"held_{round(skew * 1e12)}"
        (work / f"{name}.sp").write_text(held_deck(sweep, skew))
        text = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True,
                              env={**os.environ, "SPICE_USERINIT_DIR": str(folder / "spice")}).stdout
        found = dict(re.findall(r"^(whole|first) = (\S+)", text, re.M))
        if len(found) != 2:
            raise SystemExit(f"the held run at {skew * 1e12:.0f} ps printed no charge")
        point = str(round((skew - first) / STEP))
        whole, half = float(found["whole"]), float(found["first"])
        print(f"source skew {skew * 1e12:6.0f} ps: held {whole * 1e15:8.3f} fC, sweep {float(printed[point]) * 1e15:8.3f} fC, "
              f"after the first half cycle {(whole - half) * 1e15:6.3f} fC")


if __name__ == "__main__":
    main()
