# Picture of a layout for the datasheet. Run as klayout -zz -r with -rd source=GDS -rd target=PNG, and
# optionally -rd size=WIDTHxHEIGHT in pixels.
import pya

# LAYERS SHOWN
COLOURS = {
    (1, 0): 0x2E8B57,    # Activ
    (5, 0): 0xD62728,    # GatPoly
    (14, 0): 0xBCBD22,   # pSD
    (28, 0): 0x17BECF,   # SalBlock
    (8, 0): 0x1F77B4,    # Metal1
    (10, 0): 0xFF7F0E,   # Metal2
    (30, 0): 0x9467BD,   # Metal3
    (50, 0): 0x7F7F7F,   # Metal4
    (67, 0): 0xE377C2,   # Metal5
    (126, 0): 0xBCBCBC,  # TopMetal1
    (6, 0): 0x000000,    # Cont
    (19, 0): 0x333333,   # Via1
    (29, 0): 0x8C564B,   # Via2
    (49, 0): 0x444444,   # Via3
}
CUTS = {(6, 0), (19, 0), (29, 0), (49, 0)}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(source, 0)
view.max_hier()

layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    key = (properties.source_layer, properties.source_datatype)
    properties.visible = key in COLOURS
    if properties.visible:
        properties.fill_color = properties.frame_color = COLOURS[key]
        properties.dither_pattern = 0 if key in CUTS else 5
    view.set_layer_properties(layer, properties)
    layer.next()

view.zoom_fit()
width, height = (int(side) for side in globals().get("size", "1400x860").split("x"))
view.save_image(target, width, height)
