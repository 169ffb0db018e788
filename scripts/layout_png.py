# draws build/layout/cmp_core.gds as a png: wells, diffusion, poly, li, met1 to met4 and the mim caps, top cell flattened
import sys
import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# gds layer: colour
shown = {
    (64, 20): 0xd0d0ff,  # nwell
    (65, 20): 0x40c040,  # diff
    (66, 20): 0xd04040,  # poly
    (67, 20): 0x8060c0,  # li1
    (68, 20): 0x4080ff,  # met1
    (69, 20): 0xff40ff,  # met2
    (70, 20): 0x40e0e0,  # met3
    (71, 20): 0xffb040,  # met4
    (89, 44): 0xa05000,  # capm
}

view = lay.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    key = (props.source_layer, props.source_datatype)
    props.visible = key in shown
    if key in shown:
        props.fill_color = shown[key]
        props.frame_color = shown[key]
        props.dither_pattern = 2
    view.set_layer_properties(layers, props)
    layers.next()
view.zoom_fit()
view.save_image(png, 900, 1000)
