import os
import sys

import klayout.db as db
import klayout.lay as lay

# encoder_core's layout as a small png: python3 layout/plot_core.py [GDS] [PNG]
gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/encoder_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/encoder_core_layout.png"
# layer, datatype, colour, dither pattern (0 solid, 1 none, 5 and 9 hatches)
LAYERS = [(64, 20, 0x9bd19b, 1), (65, 20, 0x2e8b2e, 0), (66, 20, 0xd03030, 0), (67, 20, 0x8a6bbf, 9),
          (68, 20, 0x3b6fd8, 5), (69, 20, 0xd87a1f, 9), (70, 20, 0x2aa7a7, 5), (89, 44, 0x6b3f18, 1),
          (71, 20, 0xc0359c, 9)]

v = lay.LayoutView()
v.load_layout(gds, True)
v.clear_layers()
for l, dt, col, dith in LAYERS:
    p = lay.LayerPropertiesNode()
    p.source = "%d/%d@1" % (l, dt)
    p.fill_color = p.frame_color = col
    p.dither_pattern = dith
    v.insert_layer(v.end_layers(), p)
v.set_config("background-color", "#ffffff")
v.set_config("grid-visible", "false")
v.max_hier()
bb = v.active_cellview().cell.dbbox()
w = 1100
h = int(w * bb.height() / bb.width())
v.save_image_with_options(png, w, h, 0, 0, 0, bb.enlarged(1, 1), False)
print(png, os.path.getsize(png), "bytes")
