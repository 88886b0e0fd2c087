# TEKLO core pictures
import os

import pya

CELLS = ["teklo_varactors", "teklo_pair", "teklo_bias"]
LAYERS = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
SCALE = 20
WIDEST = 2000

# render each cell in the kit's layer colours, SCALE pixels per um or narrower for a long cell
for cell in CELLS:
    source = os.path.join("build/layout", cell + ".gds")
    target = os.path.join("doc", cell + ".png")
    view = pya.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    scale = min(SCALE, WIDEST / box.width())
    width, height = int(box.width() * scale) + 40, int(box.height() * scale) + 40
    view.save_image(target, width, height)
    print("wrote %s, %d x %d pixels" % (target, width, height))
