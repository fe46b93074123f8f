# plot_layout.py GDS PNG [WIDTH]: a small picture of a drawn cell, with KLayout's own layer colours
import sys

import klayout.lay as lay

if len(sys.argv) not in (3, 4):
    sys.exit("usage: $PYTHON_EXE scripts/plot_layout.py CELL.gds CELL.png [WIDTH]")
gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) == 4 else 480

view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.zoom_fit()
bbox = view.active_cellview().cell.dbbox()
height = max(1, round(width * bbox.height() / bbox.width()))
view.save_image(png, width, height)
print(f"{png}: {gds}, {bbox.width():.1f} x {bbox.height():.1f} um, {width} x {height} px")
