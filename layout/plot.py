# Picture of the core's layout, doc/layout.png, from the GDS that layout/core.tcl writes.
# klayout -zz -r layout/plot.py [-rd gds=build/layout/core.gds -rd png=doc/layout.png -rd width=600]
import os
import sys

import pya

gds = globals().get("gds", "build/layout/core.gds")
png = globals().get("png", "doc/layout.png")
width = int(globals().get("width", "600"))
if not os.path.exists(gds):
    sys.stderr.write(f"plot: {gds} not found; run make layout first\n")
    sys.exit(1)

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
given = globals().get("area")  # -rd area=x1,y1,x2,y2 for a detail, in um
box = pya.DBox(*[float(value) for value in given.split(",")]) if given else view.cellview(0).cell.dbbox()
height = max(1, round(width * box.height() / box.width()))
view.save_image_with_options(png, width, height, 0, 1, 0, box, False)
print(f"plot: {png}, {width} x {height} pixels, {box.width():.1f} x {box.height():.1f} um, {os.path.getsize(png)} bytes")
