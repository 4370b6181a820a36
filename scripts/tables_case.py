#!/usr/bin/env python3
"""The skew charge table, fb delay by modulus and C2 at ctrl from a model bench run, as a test case.

Usage: scripts/tables_case.py RUN_FOLDER CORNER OUTPUT [COMMIT], where RUN_FOLDER holds a run written by
`signoff sim signoff/kentri.toml model --corner CORNER --out RUN_FOLDER` on COMMIT (HEAD by default).
"""

import json
import subprocess
import sys
from pathlib import Path

FIELDS = ("skew", "skew_charge", "fb_delay", "c2_ctrl")


def main():
    if len(sys.argv) not in (4, 5):
        raise SystemExit(__doc__)
    folder, corner, output = Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3])
    parameters = json.loads((folder / "spec/model" / corner / "parameters.json").read_text())
    missing = [name for name in FIELDS if not parameters.get(name)]
    if missing:
        raise SystemExit(f"the run's parameters have no {', '.join(missing)}")
    commit = subprocess.run(["git", "rev-parse", "--short", sys.argv[4] if len(sys.argv) == 5 else "HEAD"],
                            capture_output=True, text=True, check=True).stdout.strip()
    case = {"generator": "scripts/tables_case.py",
            "run": f"signoff sim signoff/kentri.toml model --corner {corner} on commit {commit}",
            "corner": parameters["corner"]}
    case.update({name: parameters[name] for name in FIELDS})
    case["skew"] = [round(skew, 15) for skew in case["skew"]]
    output.write_text(json.dumps(case, indent=1) + "\n")


if __name__ == "__main__":
    main()
