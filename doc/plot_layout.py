# Picture of a drawn block for the datasheet, from its GDS.
# Run from the project root with KLayout's Python: $PYTHON_EXE doc/plot_layout.py CELL

import sys

import klayout.db as db
import klayout.lay as lay

# Pixels of each picture, which keep the files well under 200 kB
SIZES = {"gilbert_core": (1000, 1150), "cdac_array": (1000, 1200)}
CAPTION_LAYER = (255, 0)        # a layer the kit does not use

if len(sys.argv) != 2 or sys.argv[1] not in SIZES:
    sys.exit(f"usage: doc/plot_layout.py CELL, where CELL is one of {', '.join(SIZES)}")
CELL = sys.argv[1]
GDS = f"build/layout/{CELL}.gds"
PNG = f"doc/{CELL}.png"
WIDTH, HEIGHT = SIZES[CELL]

layout = db.Layout()
try:
    layout.read(GDS)
except RuntimeError as error:
    sys.exit(f"error: cannot read {GDS}: {error}")
top = layout.cell(CELL)
if top is None:
    sys.exit(f"error: {GDS} has no cell {CELL}")

# Caption under the cell
box = top.dbbox()
caption = layout.layer(db.LayerInfo(*CAPTION_LAYER, "caption"))
height = box.width() / 40.0
text = db.DText(f"{CELL}, drawn from {GDS} by doc/plot_layout.py", box.left, box.bottom - 1.5 * height)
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
