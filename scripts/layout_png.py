"""Plot of the drawn core from its GDS, with the kit's layer colours.

Run as: $PYTHON_EXE scripts/layout_png.py build/layout/vtc_core.gds doc/vtc_core.png
"""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("text-visible", "false")
view.zoom_fit()

# implants, wells and marker layers hide the devices at this scale
hidden = {(7, 0), (14, 0), (31, 0), (189, 4), (1, 0), (5, 0), (6, 0)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if (properties.source_layer, properties.source_datatype) in hidden:
        properties.visible = False
        view.set_layer_properties(layer, properties)
    layer.next()

view.save_image(png, 1600, 700)
