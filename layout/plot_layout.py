"""Writes doc/pfa_stage_layout.png, a picture of build/gds/pfa_stage.gds (klayout -zz -r, or $PYTHON_EXE); the
other drawn blocks' with GDS=build/gds/CELL.gds PNG=doc/CELL_layout.png (cs_stage and flip_array at PX=700)."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = os.environ.get("GDS", "build/gds/pfa_stage.gds")
png = os.environ.get("PNG", "doc/pfa_stage_layout.png")
size = int(os.environ.get("PX", "900"))    # under 150 kB
if not os.path.isfile(gds):
    sys.exit("no layout: " + gds)
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
lyp = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
if os.path.isfile(lyp):
    view.load_layer_props(lyp)
view.max_hier()
box = view.cellview(0).layout().top_cell().dbbox().enlarged(2, 2)
height = int(size * box.height() / box.width())
view.resize(size, height)
view.zoom_box(box)
view.save_image(png, size, height)
print("wrote " + png)
