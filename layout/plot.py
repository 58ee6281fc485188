# gds and png are set by klayout -rd gds=... -rd png=...
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# TopMetal1 and the thick-oxide marker cover most of the array, so they are hidden to show the units and their lines.
for layer in view.each_layer():
    if layer.source_layer in (44, 126):
        layer.visible = False

view.zoom_fit()
view.save_image(png, 560, 900)
