# Picture of a layout for the documents
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/opamp.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/opamp_layout.png"

# layer, colour, stipple (0 solid, 1 hollow, others hatched)
STYLE = [
    ((64, 20), 0xd7ecd9, 0), ((65, 44), 0x7cb342, 0), ((65, 20), 0x9ccc65, 0),
    ((66, 20), 0xe53935, 0), ((67, 20), 0x8e24aa, 1), ((68, 20), 0x1e88e5, 5),
    ((69, 20), 0xfb8c00, 5), ((70, 20), 0x6d4c41, 9), ((89, 44), 0x00838f, 9),
    ((71, 20), 0x546e7a, 1), ((72, 20), 0xc0ca33, 1),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, False)
view.clear_layers()
for (layer, datatype), colour, stipple in STYLE:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = stipple
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(2, 2)
width = 1000
height = round(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
