"""Draws doc/plots/rdc_core_layout.png from build/layout/rdc_core.gds with the kit's KLayout colours.

Run with a Python that has the klayout module, from the project's root:
    $PYTHON_EXE doc/plots/layout_png.py build/layout/rdc_core.gds doc/plots/rdc_core_layout.png
"""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# hide implants, boundaries and markers so that wells, poly and metals read clearly
hidden = {(93, 44), (94, 20), (95, 20), (125, 44), (78, 44), (235, 4), (81, 4), (86, 20), (66, 13)}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    iterator.next()

view.zoom_fit()
view.save_image(png, 1200, 640)
print(f"wrote {png}")
