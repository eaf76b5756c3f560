# Pictures of the drawn blocks' layers: one block, or every block at one scale (both called by doc/plots.py)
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


def save_montage(blocks, png, width=1600, gap=12.0):
    """Every block of blocks, a list of (name, gds), at one scale: the first on a row of its own,
    the others in a row below it. Returns {name: (x0, y0, x1, y1)} in pixels from the top left."""
    import klayout.db as db

    montage = db.Layout()
    montage.dbu = 0.001
    top = montage.create_cell("blocks")
    places, x, y, row_height = {}, 0.0, 0.0, 0.0
    for index, (name, gds) in enumerate(blocks):
        source = db.Layout()
        source.read(str(gds))
        cell = montage.create_cell(name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        if index == 1:
            x, y = 0.0, y - row_height - gap
        shift = db.DVector(x - box.left, y - box.top)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(shift)))
        places[name] = (x, y - box.height(), x + box.width(), y)
        x += box.width() + gap
        row_height = max(row_height, box.height()) if index else box.height()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(montage, False)
    view.load_layer_props(LYP)
    view.max_hier()
    for props in view.each_layer():
        props.visible = (props.source_layer, props.source_datatype) in SHOWN

    box = top.dbbox().enlarged(2, 2)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)
    scale = width / box.width()
    return {name: ((x0 - box.left) * scale, (box.top - y1) * scale, (x1 - box.left) * scale, (box.top - y0) * scale)
            for name, (x0, y0, x1, y1) in places.items()}


if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/synarray.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/synarray_layout.png"
    width, height = save_picture(gds, png)
    print(f"{png}: {width} x {height}")
