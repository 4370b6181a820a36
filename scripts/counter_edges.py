#!/usr/bin/env python3
"""Edge times of the counter's q2 and fb in the divider bench's chain at one corner.

Usage: scripts/counter_edges.py RUN_FOLDER CORNER, where RUN_FOLDER holds a divider run written by
`signoff sim signoff/kentri.toml divider --corner CORNER --out RUN_FOLDER`.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kentri import measure, raw  # noqa: E402

SAVED = ("xcounter_a.q2", "xcounter_a.q2n", "fb_a")
SETTLED = 20e-9


def deck(run_deck, name):
    """The divider deck with chain a's fb also loaded by the top level's 20 fF wire, a 2 ps step and a
    raw file in place of the count."""
    head = run_deck.split(".control", 1)[0]
    loaded = head.replace("Cpfd_a fb_a vss 5f", "Cpfd_a fb_a vss 5f\nXwire_a fb_a vss cparasitic c=20f")
    if loaded == head:
        raise SystemExit("the divider deck has no detector load on fb_a")
    saved = " ".join(f"v({node})" for node in SAVED)
    return loaded + "\n".join([".control", "set num_threads=1", "set xtrtol=7", "tran 1p 60n 0 2p uic",
                               f"write {name}.raw {saved}", "quit", ".endc", ".end"]) + "\n"


def transition_times(time, signal, vdd, rising):
    """10-90% times of every full transition in the given direction."""
    low, high = 0.1 * vdd, 0.9 * vdd
    starts = measure.crossings(time, signal, low if rising else high, rising)
    ends = measure.crossings(time, signal, high if rising else low, rising)
    times = []
    for start in starts:
        after = ends[ends > start]
        if after.size and after[0] - start < 1e-9:
            times.append(after[0] - start)
    if not times:
        raise SystemExit("no full transition")
    return np.array(times)


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    folder, corner = Path(sys.argv[1]).resolve(), sys.argv[2]
    source = folder / "spec/divider" / corner
    work = folder / "edges"
    work.mkdir(exist_ok=True)
    shutil.copy(source / "cells.spice", work / "cells.spice")
    (work / "edges.sp").write_text(deck((source / "run.sp").read_text(), "edges"))
    with open(work / "edges.log", "w") as log:
        subprocess.run(["ngspice", "-b", "edges.sp"], cwd=work, check=True, stdout=log, stderr=subprocess.STDOUT,
                       env={**os.environ, "SPICE_USERINIT_DIR": str(folder / "spice")})

    vectors = raw.read(work / "edges.raw")
    keep = vectors["time"] > SETTLED
    time = vectors["time"][keep]
    q2, fb = vectors["v(xcounter_a.q2)"][keep], vectors["v(fb_a)"][keep]
    vdd = float(re.search(r"^\.param vdd=(\S+)", (source / "run.sp").read_text(), re.M).group(1))
    falls = measure.crossings(time, q2, vdd / 2, rising=False)
    rises = measure.crossings(time, fb, vdd / 2)
    delays = [rises[rises > fall][0] - fall for fall in falls if np.any(rises > fall)]
    print(f"q2_fall_ps = {np.mean(transition_times(time, q2, vdd, False)) * 1e12:.1f}")
    print(f"q2_rise_ps = {np.mean(transition_times(time, q2, vdd, True)) * 1e12:.1f}")
    print(f"fb_rise_ps = {np.mean(transition_times(time, fb, vdd, True)) * 1e12:.1f}")
    print(f"fb_fall_ps = {np.mean(transition_times(time, fb, vdd, False)) * 1e12:.1f}")
    print(f"q2_to_fb_ps = {np.mean(delays) * 1e12:.1f}")
    print(f"edges = {len(delays)}")


if __name__ == "__main__":
    main()
