# ------------------------------------------------------------------------------
# plot_layout.py : PNG of a drawn block from its GDS
# ------------------------------------------------------------------------------
# Run under KLayout: klayout -zz -r tools/plot_layout.py -rd gds=IN -rd png=OUT
# A long row is cut into bands that are stacked in the picture.

import pya

gds = globals().get("gds", "build/gds/pfdcp.gds")
png = globals().get("png", "doc/plots/pfdcp_layout.png")
width = int(globals().get("width", "1800"))
bands = int(globals().get("bands", "3"))
caption = globals().get("caption", "")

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
CAPTION = (255, 0)

layout = pya.Layout()
layout.read(gds)
if not layout.top_cells():
    raise SystemExit(f"{gds}: no cell")
block = layout.top_cells()[0]
drawn = block.dbbox()
if drawn.empty():
    raise SystemExit(f"{gds}: empty layout")

# Bands of the block, stacked top to bottom
sheet = layout.create_cell("sheet")
step = drawn.width() / bands
gap = drawn.height() * 0.1
top = drawn.top
for band in range(bands):
    window = pya.DBox(drawn.left + band * step, drawn.bottom, drawn.left + (band + 1) * step, drawn.top)
    piece = layout.clip(block.cell_index(), window.to_itype(layout.dbu))
    extent = layout.cell(piece).dbbox()
    shift = pya.DTrans(-band * step, top - extent.top)
    sheet.insert(pya.DCellInstArray(piece, shift))
    top -= extent.height() + gap

if caption:
    caption += f", {drawn.width():.1f} x {drawn.height():.1f} um in {bands} bands, left to right from the top"
    size = drawn.height() / 14
    text = pya.DText(caption, drawn.left, sheet.dbbox().bottom - 1.5 * size)
    text.size = size
    sheet.shapes(layout.layer(*CAPTION)).insert(text)

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
index = view.show_layout(layout, False)
view.select_cell(sheet.cell_index(), index)
view.max_hier()
view.clear_layers()
for layer, datatype, colour in LAYERS + [CAPTION + (0x000000,)]:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@{index + 1}"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)

box = sheet.dbbox().enlarged(drawn.height() * 0.1)
height = max(200, int(width * box.height() / box.width()))
view.zoom_box(box)
view.save_image(png, width, height)
print(f"{png}: block {drawn.width():.1f} x {drawn.height():.1f} um in {bands} bands")
