"""The frequency plan and the kit paths that every bench shares."""

import os
from pathlib import Path

F_REF = 125e6
PERIOD = 1 / F_REF
RATIO = 28
F_TARGET = RATIO * F_REF
WINDOW = (0.30, 0.84)
CODES = range(8)

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
