# the PNG written by this script is generated, do not edit it
# klayout -zz -rd gds=build/gds/CELL.gds -rd png=doc/CELL.png -r layout/picture.py
import os
import sys

import klayout.lay as lay

# a macro is drawn wider than a leaf, with -rd width=
WIDTH = int(globals().get("width", 800))
MAX_HEIGHT = max(900, WIDTH)


# klayout exits 0 on SystemExit with a message, so print it and exit with a code
def fail(message):
    print(f"picture.py: {message}", file=sys.stderr)
    sys.exit(1)


missing = [name for name in ("gds", "png") if name not in globals()]
if missing:
    fail(f"give {' and '.join(missing)} with -rd")

pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
properties = os.path.join(pdk, "libs.tech", "klayout", "tech", "sg13g2.lyp")
if not os.path.isfile(gds):
    fail(f"no layout {gds}")
if not os.path.isfile(properties):
    fail(f"no layer properties {properties}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
view.load_layer_props(properties)
view.max_hier()

# keep the cell's aspect ratio with a small margin, and a bound on very tall cells
box = view.active_cellview().cell.dbbox()
if box.empty():
    fail(f"{gds} holds no shapes")
box = box.enlarged(0.03 * max(box.width(), box.height()))
height = min(MAX_HEIGHT, max(100, round(WIDTH * box.height() / box.width())))
view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)
if not os.path.isfile(png) or os.path.getsize(png) == 0:
    fail(f"no image written to {png}")
