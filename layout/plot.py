# Made docs/layout.png: renders the built pixel tile, enlarged, under the strip of four tiles,
# with KLayout's layout view.
# Usage: $PYTHON_EXE layout/plot.py build/layout/stim_pixel.gds build/layout/stim_strip.gds docs/layout.png
import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour; drawn in this order, so the upper metals stay visible
LAYERS = [
    ((1, 0), 0x2e8b57),    # Activ
    ((5, 0), 0xc0392b),    # GatPoly
    ((128, 0), 0xe67e22),  # PolyRes
    ((31, 0), 0xbdc3c7),   # NWell
    ((8, 0), 0x2980b9),    # Metal1
    ((10, 0), 0x8e44ad),   # Metal2
    ((30, 0), 0x16a085),   # Metal3
    ((50, 0), 0xd4ac0d),   # Metal4
    ((67, 0), 0x7f8c8d),   # Metal5
    ((36, 0), 0x34495e),   # MIM
    ((126, 0), 0xa04000),  # TopMetal1
]

tile_gds, strip_gds, target = sys.argv[1:4]

# one layout: the strip on top, the tile four times larger below it
layout = db.Layout()
layout.read(strip_gds)
strip = layout.top_cell()
tile = layout.cell("stim_pixel")
if tile is None:
    sys.exit(f"no stim_pixel cell in {strip_gds}")
check = db.Layout()
check.read(tile_gds)
if check.top_cell().name != "stim_pixel":
    sys.exit(f"{tile_gds} is not the stim_pixel tile")
sheet = layout.create_cell("sheet")
height = tile.dbbox().height()
sheet.insert(db.DCellInstArray(strip.cell_index(), db.DTrans(0, 0)))
sheet.insert(db.DCellInstArray(tile.cell_index(), db.DCplxTrans(4.0, 0, False, 0, -4.4 * height)))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.show_layout(layout, True)
view.clear_layers()
for (layer, datatype), colour in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5 if layer in (31, 67, 126) else 0
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.select_cell(sheet.cell_index(), index)
view.zoom_fit()
view.save_image(target, 800, 1000)
print(f"wrote {target}")
