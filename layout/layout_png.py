# ==========================================================================
# layout_png.py    layout picture of a drawn block for the documents
# ==========================================================================

import os
import sys

import klayout.lay as lay

HEIGHT = 1000


def main(gds, png):
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(gds):
        sys.exit(f"{gds} is missing; run make layout first")
    if not os.path.isfile(properties):
        sys.exit(f"{properties} is missing")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()

    box = view.box()
    width = round(HEIGHT * box.width() / box.height())
    view.save_image(png, width, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
