"""Generates the layout pictures in doc/ from the built GDS, for example
$PYTHON_EXE layout/plot.py build/gds/vga_core.gds doc/vga_core_layout.png [width height]."""

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/vga_core.gds"
image = sys.argv[2] if len(sys.argv) > 2 else "doc/vga_core_layout.png"
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
shown = {"Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Via2", "Metal4", "Via4", "Metal5", "PolyRes", "MIM", "TopMetal1"}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()

# only the layers that show placement and wiring, so the png stays small
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    node.visible = node.name.split(".")[0] in shown and node.name.endswith(".drawing")
    iterator.next()

view.zoom_fit()
width, height = (int(value) for value in sys.argv[3:5]) if len(sys.argv) > 4 else (1600, 560)
view.save_image(image, width, height)
