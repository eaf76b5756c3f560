#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-metal spacing of a built GDS."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# SG13G2 drawing layers, as in sg13g2.lyp
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH = 20.0

# The reach is a 64-gon with its corners on the circle, so it falls short of
# 20 um by at most 24 nm between corners and never passes a tie that is too far.
CIRCLE_CORNERS = 64

# figure name, layers, line wider than, run longer than, space at least (um)
WIDE_RULES = [
    ("m1_wide", ["Metal1"], 0.3, 1.0, 0.22),
    ("mx_wide", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("m1_wide10", ["Metal1"], 10.0, 10.0, 0.6),
    ("mx_wide10", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("topmetal2_wide", ["TopMetal2"], 5.0, 50.0, 5.0),
]

GDS_HEADER = b"\x00\x06\x00\x02"


class MeasureError(Exception):
    pass


def first_line(error):
    text = str(error).strip()
    return text.splitlines()[0] if text else type(error).__name__


def load(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")
    if header != GDS_HEADER:
        raise MeasureError(f"{path}: not a GDS file")

    # KLayout prints reader warnings on stdout, among the figures, so we turn
    # them off. Errors still raise.
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    layout = db.Layout()
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        raise MeasureError(f"{path}: unreadable GDS ({first_line(error)})")

    if top_name is not None:
        cell = layout.cell(top_name)
        if cell is None:
            raise MeasureError(f"{path}: no cell named {top_name}")
        return layout, cell

    tops = list(layout.top_cells())
    if not tops:
        raise MeasureError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise MeasureError(f"{path}: several top cells ({names}), choose one with --top")
    return layout, tops[0]


def shapes(layout, cell, layer, store):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index), store)


def circle(radius):
    corners = []
    for step in range(CIRCLE_CORNERS):
        angle = 2 * math.pi * step / CIRCLE_CORNERS
        corners.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(corners)


def lu_b_violations(layout, cell, store):
    activ = shapes(layout, cell, ACTIV, store)
    if activ.is_empty():
        raise MeasureError(f"top cell {cell.name} has no Activ, LU.b cannot be measured")
    psd = shapes(layout, cell, PSD, store)
    nwell = shapes(layout, cell, NWELL, store)

    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell

    reach = ties.minkowski_sum(circle(TIE_REACH / layout.dbu)).merged()
    far = (nplus - reach).merged()
    return far.count()


def wide_spacing_violations(metal, width, run, space, dbu):
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    narrow = metal - wide

    # The run must pass the rule value, so the projection has to be one database
    # unit longer.
    options = dict(metrics=db.Region.Projection, min_projection=round(run / dbu) + 1)
    limit = round(space / dbu)

    # We check wide against wide and narrow against wide separately, because a
    # single metal-to-wide check lets every wide line shield itself. A narrow
    # line between two wide ones does not shield them, which only adds a pair
    # where the narrow line already fails.
    pairs = wide.space_check(limit, **options)
    pairs += narrow.separation_check(wide, limit, **options)
    return pairs.count()


def measure(layout, cell):
    # Hierarchical regions keep arrays of cells fast. Their counts are flat, as
    # in a flat DRC report.
    store = db.DeepShapeStore()
    figures = {"lu_b_violations": lu_b_violations(layout, cell, store)}

    metals = {name: shapes(layout, cell, layer, store) for name, layer in METAL.items()}
    total = 0
    for name, layers, width, run, space in WIDE_RULES:
        count = 0
        for layer in layers:
            count += wide_spacing_violations(metals[layer], width, run, space, layout.dbu)
        figures[f"{name}_spacing_violations"] = count
        total += count
    figures["wide_spacing_violations"] = total
    return figures


def check_netlist(path, cell_name):
    """The extracted netlist must hold the cell measured, so the figures belong to the simulated layout."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: netlist can't be read ({error.strerror})") from None
    names = [line.split()[1].lower() for line in text.splitlines()
             if line.lower().startswith(".subckt") and len(line.split()) > 1]
    if cell_name.lower() not in names:
        raise MeasureError(f"{path}: the netlist has no subcircuit {cell_name}, the top cell of the GDS")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and wide-metal spacing on a GDS.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--top", help="top cell, needed when the GDS has several")
    parser.add_argument("--netlist", help="extracted netlist that must hold the top cell")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.top)
        if args.netlist:
            check_netlist(args.netlist, cell.name)
        figures = measure(layout, cell)
    except MeasureError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    except RuntimeError as error:
        print(f"rules: {args.gds}: KLayout failed ({first_line(error)})", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
