"""Writes a small PNG of the drawn core from its GDS, with the kit's layer colours.

Run by KLayout: klayout -zz -r layout/picture.py -rd gds=GDS -rd png=PNG
"""

import os

import pya

WIDTH = 900

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (given by -rd)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
box = view.box()
height = max(200, int(WIDTH * box.height() / box.width()))
view.save_image(png, WIDTH, height)  # noqa: F821
