"""Draw the cw_array layout from its GDS into a PNG with KLayout's Python module.

    $PYTHON_EXE scripts/plot_layout.py build/layout/cw_array.gds doc/plots/cw_array_layout.png
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# the PDK's layer colours, when the kit is there
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    gds, png = sys.argv[1], sys.argv[2]
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"plot_layout: {gds} has {len(tops)} top cells, expected one")
    box = tops[0].dbbox()
    if box.empty():
        sys.exit(f"plot_layout: {gds} is empty")

    view = lay.LayoutView()
    view.load_layout(gds, False)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_box(box.enlarged(2.0, 2.0))

    # the array is long and flat: keep its aspect, about 1600 pixels wide
    width = 1600
    height = max(200, int(width * (box.height() + 4.0) / (box.width() + 4.0)))
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    view.save_image(png, width, height)
    print(f"{png}: {box.width():.1f} x {box.height():.1f} um, {width} x {height} px")


if __name__ == "__main__":
    main()
