# ==============================================================================
# render_png.py   Picture of the drawn comparator for the datasheet
# ==============================================================================
#
# klayout -zz -r layout/render_png.py

import os

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
layout_file = os.path.join(root, "build", "layout", "comparator.gds")
picture = os.path.join(root, "doc", "comparator_layout.png")
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

if not os.path.exists(layout_file):
    raise SystemExit(f"render_png: {layout_file} is missing, run make layout")

view = pya.LayoutView()
view.load_layout(layout_file, False)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(picture, 900, 900)
print(f"render_png: wrote {picture}")
