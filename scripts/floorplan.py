"""Floorplan estimate of the whole IP: coils, capacitors, resistors, transistors, drawn blocks and logic.

Schematic blocks are sized from their devices, the drawn blocks from the area that sign-off's LVS
check reports for them, the coils from the modified Wheeler formula ("Simple accurate expressions
for planar spiral inductances", IEEE Journal of Solid-State Circuits, 1999) and the logic from
Yosys's cell area on the kit's typical library. It prints a table and the IP area, and exits
non-zero when a figure it needs is missing.
"""
import json
import math
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = "kentri_core"
DRAWN = ["divide_by_2", "cvs_preamp", "prescaler_45"]
RTL = ["mash2", "triangle", "lock_detector", "bank_search", "sequencer", "registers", "kentri_logic"]

# Coils: centre-tapped tank coil (two 1.4 nH halves) and the tail filter coil, octagonal spirals
# in the top metal, each with a keep-out ring for the substrate and other wiring
COILS = {"coil_tank": dict(nh=2.8, turns=2, width=10.0, space=2.5, count_as=0.5),
         "coil_tail": dict(nh=4.3, turns=3, width=6.0, space=2.0, count_as=1.0)}
KEEP_OUT_UM = 40.0
WHEELER_K1 = 2.25
WHEELER_K2 = 3.55
MU0 = 4e-7 * math.pi

# Device outlines beyond the drawn body, and packing of a schematic block
MIM_BORDER_UM = 1.0
RPPD_HEAD_UM = 1.5
MOS_PITCH_UM = 0.6
WIRING_FACTOR = 4.0
PACKING = 0.75
LOGIC_UTILISATION = 0.7


def value_um(text):
    """A SPICE length in metres or with a suffix, in um."""
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}
    match = re.fullmatch(r"([0-9.eE+-]+)([unmp]?)", text.strip())
    if not match:
        raise ValueError(f"cannot read length {text!r}")
    number, suffix = match.groups()
    return float(number) * scale[suffix] if suffix else float(number) * 1e6


def read_subcircuits():
    subcircuits = {}
    for path in sorted((ROOT / "circuits").glob("*.sp")):
        name = None
        for line in path.read_text().splitlines():
            line = line.split("$")[0].split(";")[0].strip()
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                subcircuits[name] = []
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0] in "xX":
                params = dict(word.split("=", 1) for word in words if "=" in word)
                model = [word for word in words[1:] if "=" not in word][-1]
                subcircuits[name].append((model, params))
    return subcircuits


def device_area(model, params):
    if model == "cap_cmim":
        return (value_um(params["w"]) + 2 * MIM_BORDER_UM) * (value_um(params["l"]) + 2 * MIM_BORDER_UM)
    if model == "rppd":
        return (value_um(params["w"]) + 1.0) * (value_um(params["l"]) + 2 * RPPD_HEAD_UM)
    if model.startswith("sg13_"):
        fingers = int(params.get("ng", "1"))
        finger_width = value_um(params["w"]) / fingers
        return (finger_width + 2 * MOS_PITCH_UM) * fingers * (value_um(params["l"]) + 2 * MOS_PITCH_UM) * WIRING_FACTOR
    return 0.0


def coil_outer_um(nh, turns, width, space):
    """Outer diameter of an octagonal spiral of the given inductance, by bisection on Wheeler's formula."""
    low, high = 20.0, 2000.0
    for _ in range(80):
        outer = 0.5 * (low + high)
        inner = outer - 2 * (turns * width + (turns - 1) * space)
        if inner <= 0:
            low = outer
            continue
        average = 0.5 * (outer + inner) * 1e-6
        fill = (outer - inner) / (outer + inner)
        henry = WHEELER_K1 * MU0 * turns ** 2 * average / (1 + WHEELER_K2 * fill)
        if henry < nh * 1e-9:
            low = outer
        else:
            high = outer
    return outer


def drawn_area(cell):
    report = ROOT / "build" / "signoff" / cell / "report.json"
    if not report.exists():
        sys.exit(f"floorplan: {report.relative_to(ROOT)} is missing; run signoff on signoff/{cell}.toml first")
    figures = json.loads(report.read_text()).get("figures", {})
    key = f"{cell}.area_um2"
    if key not in figures:
        sys.exit(f"floorplan: {report.relative_to(ROOT)} holds no {key}")
    return float(figures[key])


def logic_area():
    liberty = pathlib.Path(subprocess.run(["sh", "-c", "echo $PDK_ROOT"], capture_output=True, text=True).stdout.strip())
    liberty = liberty / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    sources = " ".join(str(ROOT / "rtl" / f"{name}.sv") for name in RTL)
    script = (f"read_slang {sources}; synth -top kentri_logic; dfflibmap -liberty {liberty}; "
              f"abc -liberty {liberty}; opt_clean; stat -liberty {liberty}")
    result = subprocess.run(["yosys", "-q", "-p", script, "-l", "/dev/stdout"], capture_output=True, text=True, cwd=ROOT)
    match = re.search(r"Chip area for (?:top )?module '\\?kentri_logic':\s*([0-9.]+)", result.stdout)
    if result.returncode != 0 or not match:
        sys.exit(f"floorplan: Yosys gave no chip area for kentri_logic\n{result.stderr[-2000:]}")
    return float(match.group(1))


def expand(subcircuits, name, counts, factor=1.0):
    for model, params in subcircuits[name]:
        if model in DRAWN or model in COILS:
            counts[model] = counts.get(model, 0.0) + factor
        elif model in subcircuits:
            expand(subcircuits, model, counts, factor)


def main():
    subcircuits = read_subcircuits()
    rows = []

    # schematic blocks, from their own devices
    for model, _ in subcircuits[TOP]:
        if model in subcircuits and model not in DRAWN:
            devices = []
            stack = [model]
            while stack:
                for child, params in subcircuits[stack.pop()]:
                    if child in subcircuits and child not in COILS:
                        stack.append(child)
                    else:
                        devices.append((child, params))
            area = sum(device_area(child, params) for child, params in devices) / PACKING
            rows.append((model, "schematic devices", area))

    # drawn blocks
    for cell in DRAWN:
        rows.append((cell, "drawn (LVS area)", drawn_area(cell)))

    # coils
    counts = {}
    expand(subcircuits, TOP, counts)
    for coil, shape in COILS.items():
        outer = coil_outer_um(shape["nh"], shape["turns"], shape["width"], shape["space"])
        number = counts.get(coil, 0.0) * shape["count_as"]
        area = number * (outer + 2 * KEEP_OUT_UM) ** 2
        rows.append((coil, f"{number:g} spiral, {outer:.0f} um across", area))

    rows.append(("kentri_logic", "Yosys cell area / utilisation", logic_area() / LOGIC_UTILISATION))

    total = sum(area for _, _, area in rows)
    print("| Part | From | Area (um2) |")
    print("|---|---|---|")
    for name, source, area in rows:
        print(f"| {name} | {source} | {area:,.0f} |")
    print(f"| IP | sum | {total:,.0f} |")
    print(f"ip_area_mm2 = {total * 1e-6:.4f}")


if __name__ == "__main__":
    main()
