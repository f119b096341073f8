# Layout picture for the docs

import pya

# Drawn layers, bottom first, with their colours
LAYERS = [
    ((64, 20), 0xa8c8f0, "nwell"),
    ((65, 20), 0x40b040, "diff"),
    ((66, 20), 0xd03030, "poly"),
    ((67, 20), 0x9090e0, "li"),
    ((68, 20), 0x3050ff, "met1"),
    ((69, 20), 0xe070e0, "met2"),
    ((70, 20), 0x20b0b0, "met3"),
    ((71, 20), 0xe0a000, "met4"),
    ((89, 44), 0x806040, "capm"),
]

# Load the GDS given by -rd gds=... and show only the drawn layers
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
index = view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, name in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 1 if name == "nwell" else 5
    view.insert_layer(view.end_layers(), node)

# Write the picture given by -rd png=..., 1000 pixels wide
box = view.cellview(index).layout().top_cell().dbbox()
view.zoom_fit()
view.save_image(png, 1000, int(1000 * box.height() / box.width()))
print(f"wrote {png}")
