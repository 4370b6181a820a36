# Renders the drawn front end, side by side, into a small PNG (run by `make layout-plot` through
# `klayout -zz -r`, with the GDS files that Magic writes from build/layout)
import os

import pya

ROOT = os.environ.get("KENTRI_ROOT", ".")
CELLS = os.environ.get("KENTRI_CELLS", "divide_by_2 cvs_preamp prescaler_45").split()
GDS = os.path.join(ROOT, "build", "layout", "{}.gds")
OUT = os.environ.get("KENTRI_PLOT", os.path.join(ROOT, "doc", "layout_front_end.png"))
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
GAP_UM = 4.0
WIDTH_PX = 1200

# one top cell holding the three blocks in a row, bottoms aligned
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("front_end")
x_um = 0.0
for name in CELLS:
    part = pya.Layout()
    part.read(GDS.format(name))
    source = part.top_cell()
    cell = layout.create_cell(name)
    cell.copy_tree(source)
    box = cell.dbbox()
    shift = pya.DCplxTrans(1.0, 0, False, x_um - box.left, -box.bottom)
    top.insert(pya.DCellInstArray(cell.cell_index(), shift))
    text_layer = layout.layer(pya.LayerInfo(250, 0, "name"))
    top.shapes(text_layer).insert(pya.DText(name, x_um, box.height() + 1.0))
    x_um += box.width() + GAP_UM

# the view reads files only
combined = os.path.join(ROOT, "build", "layout", "front_end_plot.gds")
layout.write(combined)

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "1.5")
view.load_layout(combined, True)
view.load_layer_props(LYP)
view.add_missing_layers()
view.max_hier()
view.zoom_fit()
box = top.dbbox()
height_px = max(200, int(WIDTH_PX * (box.height() + 3.0) / max(box.width(), 1.0)))
view.save_image(OUT, WIDTH_PX, height_px)
print(f"wrote {OUT}: {box.width():.1f} um by {box.height():.1f} um")
