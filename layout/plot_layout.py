# ----------------------------------------------------------------------------
# plot_layout.py   PNG of a drawn block
# ----------------------------------------------------------------------------
# Run under KLayout: klayout -zz -r layout/plot_layout.py -rd gds=IN -rd png=OUT
# Add -rd layers=transistor for a block of transistors.

import pya

LAYERS = [
    # layer, datatype, colour, dither pattern, name
    (70, 20, 0x3060FF, 5,  "met3"),
    (89, 44, 0xE0A000, 9,  "capm"),
    (71, 20, 0xD02020, 2,  "met4"),
    (70, 44, 0x000000, 0,  "via3"),
]
TRANSISTOR_LAYERS = [
    (65, 20, 0x30A030, 5,  "diff"),
    (66, 20, 0xD02020, 9,  "poly"),
    (67, 20, 0x8040C0, 2,  "li1"),
    (68, 20, 0x3060FF, 5,  "met1"),
    (69, 20, 0xE000E0, 9,  "met2"),
    (70, 20, 0x00A0A0, 2,  "met3"),
    (89, 44, 0xE0A000, 9,  "capm"),
    (71, 20, 0x806000, 1,  "met4"),
]
HEIGHT = 600
if globals().get("layers") == "transistor":
    LAYERS = TRANSISTOR_LAYERS
    HEIGHT = 1000

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "0.6")
index = view.load_layout(gds, False)
view.clear_layers()
for layer, datatype, colour, dither, name in LAYERS:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@{index + 1}"
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = dither
    view.insert_layer(view.end_layers(), properties)
properties = pya.LayerPropertiesNode()
properties.source = f"71/5@{index + 1}"
properties.name = "labels"
properties.frame_color = 0x000000
view.insert_layer(view.end_layers(), properties)

# the picture keeps the layout's aspect ratio
box = view.cellview(index).layout().top_cell().dbbox()
width = max(200, int(HEIGHT * box.width() / box.height()))

view.max_hier()
view.zoom_fit()
view.save_image(png, width, HEIGHT)
