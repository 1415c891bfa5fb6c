# Picture of the drawn Gilbert core for the datasheet, from its GDS.
# Run from the project root with KLayout's Python: $PYTHON_EXE doc/plot_layout.py

import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/gilbert_core.gds"
PNG = "doc/gilbert_core.png"
WIDTH, HEIGHT = 1000, 1150      # pixels, keeps the file well under 200 kB
CAPTION_LAYER = (255, 0)        # a layer the kit does not use

layout = db.Layout()
try:
    layout.read(GDS)
except RuntimeError as error:
    sys.exit(f"error: cannot read {GDS}: {error}")
top = layout.cell("gilbert_core")
if top is None:
    sys.exit(f"error: {GDS} has no cell gilbert_core")

# Caption under the cell
box = top.dbbox()
caption = layout.layer(db.LayerInfo(*CAPTION_LAYER, "caption"))
height = box.width() / 40.0
text = db.DText(f"gilbert_core, drawn from {GDS} by doc/plot_layout.py", box.left, box.bottom - 1.5 * height)
text.size = height
top.shapes(caption).insert(text)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "true")
view.set_config("text-lazy-rendering", "false")
view.set_config("grid-visible", "false")
view.show_layout(layout, False)
view.max_hier()
view.add_missing_layers()

# Outlines only, which read better at this scale and compress far better than stipples
for node in view.each_layer():
    props = node.dup()
    props.dither_pattern = 1
    node.assign(props)

view.zoom_box(top.dbbox().enlarged(height, height))
view.save_image(PNG, WIDTH, HEIGHT)
print(f"wrote {PNG}")
