# ------------------------------------------------------------------------------
# layout_png.py    picture of the integrator layout for the documents
# ------------------------------------------------------------------------------

# Writes doc/fc_integrator1_layout.png from build/layout/fc_integrator1.gds:
#   klayout -zz -r layout/layout_png.py

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/fc_integrator1.gds"
PNG = "doc/fc_integrator1_layout.png"

# layer, colour, drawn from the bottom up
LAYERS = [
    ((31, 0),  0xc8e6c8),   # NWell
    ((1, 0),   0x2e8b57),   # Activ
    ((5, 0),   0xd04040),   # GatPoly
    ((8, 0),   0x4060ff),   # Metal1
    ((10, 0),  0xa0a0ff),   # Metal2
    ((30, 0),  0x9060c0),   # Metal3
    ((50, 0),  0xe0a000),   # Metal4
    ((67, 0),  0x808080),   # Metal5
    ((36, 0),  0x604020),   # MIM
    ((126, 0), 0xc09060),   # TopMetal1
    ((134, 0), 0xff8060),   # TopMetal2
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(GDS, True)
view.clear_layers()
for (layer, datatype), colour in LAYERS:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@{index + 1}"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 0
    node.transparent = False
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(PNG, 900, 600, 0, 0, 0, db.DBox(), False)
