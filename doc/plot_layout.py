"""Draws doc/plots/vco_core_layout.png from the core's GDS: klayout -zz -r doc/plot_layout.py."""
import os

import pya

gds = os.environ.get("GDS", "build/layout/vco_core.gds")
png = os.environ.get("PNG", "doc/plots/vco_core_layout.png")
size = int(os.environ.get("SIZE", "900"))
window = os.environ.get("WINDOW")

# drawing order and colours, from the substrate up
STYLE = [
    ((1, 0), 0x40a040, "activ"),
    ((14, 0), 0xc0c040, "psd"),
    ((5, 0), 0xd03030, "poly"),
    ((128, 0), 0x905020, "rppd"),
    ((8, 0), 0x4060e0, "metal1"),
    ((10, 0), 0xd080d0, "metal2"),
    ((30, 0), 0x40c0c0, "metal3"),
    ((50, 0), 0xe0a040, "metal4"),
    ((67, 0), 0x8080ff, "metal5"),
    ((36, 0), 0xff4060, "mim"),
    ((126, 0), 0x808080, "topmetal1"),
]

view = pya.LayoutView()
view.load_layout(gds, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.clear_layers()
for (layer, datatype), colour, name in STYLE:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 1 if layer in (126, 67) else 0
    node.transparent = layer == 126
    view.insert_layer(view.end_layers(), node)
view.max_hier()
if window:
    box = pya.DBox(*(float(v) for v in window.split(",")))
else:
    box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
height = int(size * box.height() / box.width())
view.resize(size, height)
view.zoom_box(box)
view.save_image(png, size, height)
print(f"wrote {png} ({size} x {height})")
