# Picture of the core's layout for the docs; run with
#   klayout -zz -rd gds=build/layout/core.gds -rd png=doc/core_layout.png -r layout/core_png.py
import os

import pya

TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech")

view = pya.LayoutView()
view.load_layout(gds, True)  # noqa: F821  (set with -rd)
view.load_layer_props(os.path.join(TECH, "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# The BEOL plates would hide the devices: show the front end, the routing and only the edges of the MIMs
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (50, 0), (36, 0), (126, 0)}
for props in view.each_layer():
    layer = (props.source_layer, props.source_datatype)
    props.visible = layer in shown
    if layer in ((36, 0), (126, 0)):
        props.dither_pattern = 1
view.zoom_fit()
view.save_image_with_options(png, 560, 800, 0, 0, 0, pya.DBox(), False)  # noqa: F821
