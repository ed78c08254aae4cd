# ------------------------------------------------------------------------------
# plot_layout.py : PNG of a drawn block from its GDS
# ------------------------------------------------------------------------------
# Run under KLayout: klayout -zz -r tools/plot_layout.py -rd gds=IN -rd png=OUT

import pya

gds = globals().get("gds", "build/gds/pfdcp.gds")
png = globals().get("png", "doc/plots/pfdcp_layout.png")
width = int(globals().get("width", "1600"))
window = globals().get("window", "")

# Layers drawn, bottom first: (layer, datatype, colour)
LAYERS = [
    (64, 20, 0x9ad0ff),   # nwell
    (65, 20, 0x3fa34d),   # diff
    (66, 20, 0xd33f3f),   # poly
    (67, 20, 0x8c6bb1),   # li1
    (68, 20, 0x3b6fd1),   # met1
    (69, 20, 0xd9a21b),   # met2
    (70, 20, 0x2bb3a3),   # met3
    (71, 20, 0xb04fc6),   # met4
    (89, 44, 0x606060),   # capm
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
layout = view.cellview(index).layout()
view.max_hier()
view.clear_layers()
for layer, datatype, colour in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@{index + 1}"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    props.transparent = False
    view.insert_layer(view.end_layers(), props)

box = view.cellview(index).cell.dbbox()
if window:
    x0, y0, x1, y1 = (float(v) for v in window.split(","))
    box = pya.DBox(x0, y0, x1, y1)
height = max(200, int(width * box.height() / box.width()))
view.zoom_box(box)
view.save_image(png, width, height)
print(f"{png}: {box.width():.1f} x {box.height():.1f} um")
