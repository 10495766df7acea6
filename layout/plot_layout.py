# ---------------------------------------------------------------------------
# plot_layout.py  Small PNG of a drawn cell for the datasheet
# ---------------------------------------------------------------------------
# Usage: klayout -zz -r layout/plot_layout.py -rd gds=IN.gds -rd png=OUT.png
# Draws the layers that show the floorplan (wells, diffusion, poly, metals
# 1 to 4 and the MIM) with fixed colours on a white background, a scale bar,
# and a box with its name around each block that the layout script lists
# beside the GDS (IN.blocks.json).
import json
import os

import pya

LAYERS = [  # (layer, datatype, fill colour, name)
    (64, 20, 0xc8e6c9, "nwell"), (65, 20, 0x2e7d32, "diff"), (65, 44, 0x8d6e63, "tap"),
    (66, 20, 0xd32f2f, "poly"), (67, 20, 0x7e57c2, "li"), (68, 20, 0x1e88e5, "met1"),
    (69, 20, 0xec407a, "met2"), (70, 20, 0x26a69a, "met3"), (89, 44, 0xffa000, "capm"),
    (71, 20, 0x5d4037, "met4"),
]
SCALE_UM = 20

blocks_path = os.path.splitext(gds)[0] + ".blocks.json"
if not os.path.isfile(blocks_path):
    raise SystemExit(f"plot_layout: missing {blocks_path}; run the layout script again")
with open(blocks_path) as stream:
    blocks = json.load(stream)

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("ruler-color", "#000000")
index = view.load_layout(gds, False)
view.clear_layers()
for layer, datatype, colour, name in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5 if layer in (70, 71, 89) else 0
    props.name = name
    view.insert_layer(view.end_layers(), props)
view.max_hier()

# block outlines, named at their lower left corner
for name, (x1, y1, x2, y2) in blocks.items():
    box = pya.Annotation()
    box.p1, box.p2 = pya.DPoint(x1, y1), pya.DPoint(x2, y2)
    box.outline = pya.Annotation.OutlineBox
    box.style = pya.Annotation.StyleLine
    box.fmt = name
    box.fmt_x = ""
    box.fmt_y = ""
    view.insert_annotation(box)

# scale bar below the cell
bbox = view.active_cellview().cell.dbbox()
bar = pya.Annotation()
bar.p1 = pya.DPoint(bbox.left, bbox.bottom - 4)
bar.p2 = pya.DPoint(bbox.left + SCALE_UM, bbox.bottom - 4)
bar.style = pya.Annotation.StyleRuler
bar.fmt = f"{SCALE_UM} um"
view.insert_annotation(bar)

view.zoom_box(pya.DBox(bbox.left - 3, bbox.bottom - 9, bbox.right + 3, bbox.top + 3))
view.save_image(png, 900, 1100)
