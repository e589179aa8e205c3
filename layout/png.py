"""Layout picture: the drawn column as a small PNG (run with the Python that has klayout)."""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png, width=420):
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    print(f"layout png: {gds} -> {png}")
    view = lay.LayoutView()
    view.load_layout(gds)
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
