"""Layout picture: a GDS drawn as a PNG with KLayout (python module), one colour a layer."""
import sys
import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
# sky130 layer/datatype, colour, fill pattern index (KLayout's dither patterns)
LAYERS = [
    ((64, 18), 0x9a9a9a, 1, "dnwell"),
    ((64, 20), 0x4a7fbf, 5, "nwell"),
    ((65, 20), 0x3ca03c, 0, "diff"),
    ((65, 44), 0x3ca03c, 0, "tap"),
    ((66, 20), 0xd03030, 0, "poly"),
    ((67, 20), 0x8a5fb0, 9, "li1"),
    ((68, 20), 0x3070e0, 9, "met1"),
    ((69, 20), 0xe07030, 9, "met2"),
    ((70, 20), 0x30b0b0, 10, "met3"),
    ((89, 44), 0xc0c000, 2, "capm"),
    ((71, 20), 0xb03080, 10, "met4"),
]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.clear_layers()
for (layer, datatype), colour, dither, name in LAYERS:
    lp = lay.LayerProperties()
    lp.source = f"{layer}/{datatype}"
    lp.fill_color = colour
    lp.frame_color = colour
    lp.dither_pattern = dither
    lp.name = name
    view.insert_layer(view.end_layers(), lp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 640)
