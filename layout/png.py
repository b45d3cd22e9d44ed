"""A small PNG of a drawn cell, with the kit's layer colours.

    klayout -zz -r layout/png.py -rd gds=build/gds/esd_half.gds -rd png=docs/layout_esd_half.png
"""
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, True)  # noqa: F821 (gds and png come from -rd)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
# Only what the drawing is about: active, emitter windows, the metals, MIM and the port labels.
SHOWN = {(1, 0), (33, 0), (8, 0), (10, 0), (67, 0), (36, 0), (126, 0), (8, 25), (10, 25), (126, 25)}
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(it, props)
    it.next()
view.set_config("background-color", "#000000")  # the kit's TopMetal1 and Metal2 colours are pale
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 900, 640)  # noqa: F821
print(f"layout/png.py: wrote {png}")  # noqa: F821
