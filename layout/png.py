"""Layout picture"""

import os

import pya

gds = globals().get("gds", "build/layout/integ1.gds")
png = globals().get("png", "doc/integ1_layout.png")
print(f"png: drawing {gds}")
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1000, 860)
print(f"png: wrote {png}, {os.path.getsize(png)} bytes")
