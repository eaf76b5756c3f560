# Picture of the synapse array's drawing layers, from build/gds/synarray.gds (also called by doc/plots.py)
import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# drawing layers worth seeing at this scale
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0)}


def save_picture(gds, png, width=1600):
    """Write the top cell of gds to png, width pixels wide. Returns (width, height)."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(LYP)
    view.max_hier()

    for props in view.each_layer():
        props.visible = (props.source_layer, props.source_datatype) in SHOWN

    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)
    return width, height


if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/synarray.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/synarray_layout.png"
    width, height = save_picture(gds, png)
    print(f"{png}: {width} x {height}")
