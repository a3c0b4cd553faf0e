# ============================================================================
# draw_layout.py
# Picture of a drawn or routed layout, for klayout -zz
# ============================================================================

# klayout -zz -rd gds=build/layout/haboc_core.gds -rd png=doc/plots/layout_core.png -r doc/plots/draw_layout.py
# klayout -zz -rd gds=build/flow/results/ihp-sg13g2/haboc_seq/base/6_final.gds \
#         -rd png=doc/plots/sequencer_layout.png -rd size=640x640 -r doc/plots/draw_layout.py

import pya

# layer     GDS          colour     dither
LAYERS = [
    ("NWell",     31, 0,  0xd0d0ff, 9),
    ("Activ",      1, 0,  0x00cc66, 5),
    ("pSD",       14, 0,  0xffcc00, 11),
    ("GatPoly",    5, 0,  0xdd0000, 0),
    ("Metal1",     8, 0,  0x0066ff, 5),
    ("Metal2",    10, 0,  0xcc00cc, 0),
    ("Metal3",    30, 0,  0xff8800, 0),
    ("Metal4",    50, 0,  0x008888, 0),
    ("Metal5",    67, 0,  0x777777, 3),
    ("MIM",       36, 0,  0x333333, 7),
    ("TopMetal1", 126, 0, 0xaa6600, 13),
    ("TopMetal2", 134, 0, 0x664400, 13),
]

width, height = (int(value) for value in globals().get("size", "1200x700").split("x"))

view = pya.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
for name, layer, datatype, colour, dither in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = dither
    props.width = 1
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options(png, width, height, 0, 0, 0, pya.DBox(), False)
