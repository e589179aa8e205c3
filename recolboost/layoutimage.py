"""Drawn column as a bitmap (KLayout)"""

# Run as a script, not as a module. It imports nothing from the project, so the kit's Python, which
# has klayout but no matplotlib, can run it for recolboost.plots.

import glob
import os
import sys

import klayout.db as db
import klayout.lay as lay


def kit_layer_properties():
    root = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout")
    found = sorted(glob.glob(os.path.join(root, "**", "*.lyp"), recursive=True))
    return found[0] if found else None


def main(gds, png, height):
    height = int(height)

    # read the layout's one top cell
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as exc:
        print(f"layoutimage: {gds}: cannot read: {exc}", file=sys.stderr)
        return 1
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"layoutimage: {gds}: {len(tops)} top cells, one needed", file=sys.stderr)
        return 1
    top = tops[0]
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        print(f"layoutimage: {gds}: top cell {top.name} is empty", file=sys.stderr)
        return 1

    # set up the view
    view = lay.LayoutView()
    view.load_layout(gds)
    lyp = kit_layer_properties()
    if lyp:
        view.load_layer_props(lyp)
        print(f"layoutimage: layer properties {lyp}", file=sys.stderr)
    else:
        print("layoutimage: no .lyp in the kit, KLayout's default colours", file=sys.stderr)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_box(box)

    # save the bitmap at the box's aspect, oversampled 2x
    width = max(1, round(height * box.width() / box.height()))
    view.save_image_with_options(png, width, height, 0, 2, 0, box, False)

    # print the boxes in um, one line each
    print(f"{top.name} {box.left:.4f} {box.bottom:.4f} {box.right:.4f} {box.top:.4f}")
    for inst in top.each_inst():
        b = inst.dbbox()
        print(f"{inst.cell.name} {b.left:.4f} {b.bottom:.4f} {b.right:.4f} {b.top:.4f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: layoutimage.py GDS PNG HEIGHT_PX", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
