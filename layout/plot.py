"""Generator of doc/stage1_layout.png, a plot of build/layout/stage1.gds with the kit's layer colours."""

import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/stage1.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/stage1_layout.png"
WIDTH = 900

view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# device markers and pin shapes only clutter the plot
layer = view.begin_layers()
while not layer.at_end():
    shown = layer.current()
    if shown.source_layer in (26, 40, 51, 52, 63, 111) or shown.source_datatype == 2:
        shown.visible = False
        view.set_layer_properties(layer, shown)
    layer.next()

box = view.active_cellview().cell.dbbox().enlarged(2, 2)
height = round(WIDTH * box.height() / box.width())
view.zoom_box(box)
view.save_image_with_options(target, WIDTH, height, 0, 1, 0, db.DBox(), False)

# a text chunk after the header names the generator
with open(target, "rb") as image:
    data = image.read()
note = b"Software\0layout/plot.py, from " + source.encode()
chunk = struct.pack(">I", len(note)) + b"tEXt" + note + struct.pack(">I", zlib.crc32(b"tEXt" + note))
with open(target, "wb") as image:
    image.write(data[:33] + chunk + data[33:])

cell = view.active_cellview().cell.dbbox()
print(f"wrote {target}, {WIDTH} x {height} px, cell {cell.width():.1f} x {cell.height():.1f} um")
