# Render build/layout/csa_core.gds to a PNG with the kit's layer colours.
# klayout -zz -r tools/layout_png.py -rd gds=... -rd png=... [-rd box=x1,y1,x2,y2] [-rd size=1200]
import os

import pya

lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
size = int(globals().get("size", "1000"))
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
if globals().get("box"):
    x1, y1, x2, y2 = (float(v) for v in box.split(","))
    view.zoom_box(pya.DBox(x1, y1, x2, y2))
else:
    view.zoom_fit()
view.save_image(png, size, size)
