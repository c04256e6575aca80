# ------------------------------------------------------------------
# plot_core.py  picture of the drawn core for the datasheet
# ------------------------------------------------------------------

import pya

# layer, datatype, colour, stipple
layers = [
    (64, 20, 0xb0b080, 1),    # nwell
    (65, 20, 0x30a030, 0),    # diffusion
    (65, 44, 0x30a030, 0),    # tap
    (66, 20, 0xd03030, 0),    # poly
    (68, 20, 0x3060e0, 5),    # metal1
    (69, 20, 0xe09010, 9),    # metal2
    (70, 20, 0x10a0a0, 5),    # metal3
    (71, 20, 0xa03080, 9),    # metal4
    (89, 44, 0x505050, 2),    # MIM top plate
]

width = 700

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for layer, datatype, colour, stipple in layers:
    props = pya.LayerPropertiesNode()
    props.source = "%d/%d@1" % (layer, datatype)
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = stipple
    props.width = 1
    view.insert_layer(view.end_layers(), props)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# image height follows the cell, with a small border
box = view.active_cellview().cell.dbbox().enlarged(4, 4)
height = int(round(width * box.height() / box.width()))
view.zoom_box(box)
view.save_image_with_options(png, width, height, 1, 1, 0, box, False)
