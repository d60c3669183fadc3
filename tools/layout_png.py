"""Picture of a drawn leaf for the docs: klayout -zz -rd gds=IN.gds -rd out=OUT.png -r tools/layout_png.py"""

import pya

# GDS layer: colour, dither pattern (1 is hollow)
STYLE = {
    (1, 0): (0x00AA00, 9),      # Activ
    (5, 0): (0xDD0000, 5),      # GatPoly
    (6, 0): (0x000000, 0),      # Cont
    (7, 0): (0x996600, 1),      # nSD
    (8, 0): (0x0000FF, 7),      # Metal1
    (10, 0): (0xCC00CC, 8),     # Metal2
    (14, 0): (0xFF9900, 1),     # pSD
    (30, 0): (0x00AAAA, 10),    # Metal3
    (31, 0): (0xBBBB00, 1),     # NWell
    (36, 0): (0x663399, 1),     # MIM
    (50, 0): (0x669900, 11),    # Metal4
    (67, 0): (0x777777, 1),     # Metal5
    (126, 0): (0xAA5500, 1),    # TopMetal1
}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current().dup()
    key = (properties.source_layer, properties.source_datatype)
    properties.visible = key in STYLE
    if key in STYLE:
        colour, dither = STYLE[key]
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = dither
        properties.width = 2 if dither == 1 else 1
    view.set_layer_properties(layer, properties)
    layer.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(out, int(width), int(height))
