# Layout pictures
import os
import sys

import klayout.db as db
import klayout.lay as lay

LENGTH = 800
MARGIN = 0.5

# the slice's periphery and first two pairs, in um before the turn
DETAIL_TOP = 16.0

# the macro's corner where the row periphery, the latch row and the first bit tiles meet
CORNER = db.DBox(0.0, 55.0, 45.0, 115.0)

gds, png = sys.argv[1:3]
view_name = sys.argv[3] if len(sys.argv) > 3 else "whole"
if view_name not in ("whole", "detail", "corner"):
    sys.exit(f"png: {view_name} is none of whole, detail, corner")
print(f"drawing {gds} into {png}")

layout = db.Layout()
layout.read(gds)
top = layout.top_cell()

# lay the slice on its side, periphery at the left, so that it fits a page
if top.name == "column_slice":
    top.transform(db.Trans(db.Trans.R270))

# show the drawn layers in the kit's colours
view = lay.LayoutView()
index = view.create_layout(True)
view.cellview(index).layout().assign(layout)
view.select_cell(view.cellview(index).layout().top_cell().cell_index(), index)
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# fit the view with a margin and keep its aspect ratio
box = top.dbbox()
if view_name == "detail":
    box = db.DBox(box.left, box.bottom, DETAIL_TOP, box.top)
elif view_name == "corner":
    box = CORNER
box = box.enlarged(MARGIN, MARGIN)
height = max(1, round(LENGTH * box.height() / box.width()))
view.zoom_box(box)
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image(png, LENGTH, height)
print(f"wrote {png}, {LENGTH} x {height} pixels, {os.path.getsize(png)} bytes")
