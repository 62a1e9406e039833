import os
import pya

source = os.environ.get("LAYOUT", "build/layout/dco.gds")
target = os.environ.get("PICTURE", "doc/dco_layout.png")
width = int(os.environ.get("PICTURE_WIDTH", "480"))

# DRAWN LAYERS (GDS layer, datatype, colour)
layers = [
    (64, 20, 0xc8a000, "nwell"), (65, 20, 0x00a000, "diff"), (65, 44, 0x60c060, "tap"),
    (66, 20, 0xd00000, "poly"), (67, 20, 0x8080ff, "li1"), (68, 20, 0x3060ff, "met1"),
    (69, 20, 0xe040e0, "met2"), (70, 20, 0x00c0c0, "met3"), (71, 20, 0xe08000, "met4"),
    (89, 44, 0x805000, "capm"), (86, 20, 0xa06060, "poly res"),
]

view = pya.LayoutView()
view.load_layout(source, True)
view.clear_layers()
for layer, datatype, colour, name in layers:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
if "ZOOM" in os.environ:
    view.zoom_box(pya.DBox(*map(float, os.environ["ZOOM"].split(","))))
box = view.box() if "ZOOM" in os.environ else view.active_cellview().layout().top_cell().dbbox()
height = int(width * box.height() / box.width())
view.save_image(target, width, height)
