import os
import sys

import klayout.db as db
import klayout.lay as lay

# the kit's layer colours, when the kit is installed
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech",
                          "sky130A.lyp")
MARGIN = 2.0


def main(arguments):
    if len(arguments) not in (3, 7):
        print("usage: picture.py GDS PNG WIDTH [X0 Y0 X1 Y1]", file=sys.stderr)
        return 2
    gds, png, width = arguments[0], arguments[1], int(arguments[2])
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    if os.path.exists(PROPERTIES):
        view.load_layer_props(PROPERTIES)
    view.max_hier()
    if len(arguments) == 7:
        box = db.DBox(*map(float, arguments[3:]))
    else:
        box = view.cellview(0).layout().top_cell().dbbox().enlarged(MARGIN, MARGIN)
    height = max(1, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
