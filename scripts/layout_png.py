"""Picture of a GDS cell; runs under the Python that has the klayout module."""

import argparse

import klayout.db as db
import klayout.lay as lay

# layer, datatype, fill colour, dither pattern (KLayout's numbering)
STYLE = [
    ((64, 20), 0xd8d8d8, 1),
    ((65, 20), 0x3cb043, 1),
    ((65, 44), 0x1f6f28, 1),
    ((66, 20), 0xd62828, 5),
    ((67, 20), 0x9c6ad1, 9),
    ((68, 20), 0x2b6cd4, 9),
    ((69, 20), 0xd4339c, 10),
    ((70, 20), 0xe08a00, 1),
    ((89, 44), 0x8a5a00, 5),
    ((71, 20), 0x17a2b8, 9),
]

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=900)
arguments = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(arguments.gds, False)
view.clear_layers()
for (layer, datatype), colour, pattern in STYLE:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@{index + 1}"
    node.fill_color = 0xff000000 | colour
    node.frame_color = 0xff000000 | colour
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)
view.max_hier()

box = view.active_cellview().cell.dbbox()
height = int(arguments.width * box.height() / box.width())
view.zoom_box(box.enlarged(1, 1))
view.save_image_with_options(arguments.png, arguments.width, height, 0, 0, 0, db.DBox(), False)
print(f"{arguments.png}: {arguments.width} x {height} pixels")
