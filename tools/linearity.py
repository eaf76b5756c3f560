"""Post script of the linearity bench: figures from $SIGNOFF_DIR/grid.txt."""

import argparse
import sys
from pathlib import Path

import numpy as np

if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.bilinear import fit_grid, grid_levels
from tools.rawdata import DataError, fail, format_figure, read_columns, run_folder

PROGRAM = "linearity"
GRID_FILE = "grid.txt"
COLUMNS = ("x", "w", "out", "dp", "dn", "m3", "m4", "m5", "m6")
MARGINS = ("m3", "m4", "m5", "m6")
MISMATCH_LIMIT_PCT = 10


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise DataError(f"bad arguments: {message}")


def parse_shape(text):
    if text == "any":
        return None
    try:
        nx, nw = (int(part) for part in text.lower().split("x"))
    except ValueError:
        raise DataError(f"bad --grid '{text}', use NXxNW (9x9) or any") from None
    return nx, nw


def sign_gain_ratio(x, w, out):
    """Gain for the most negative weight over that for the most positive one.

    Each gain is the change of the slope d out / d x between zero weight and the weight level, so a
    zero-weight coupling of x to the output cancels."""
    levels, index = grid_levels(w, "w")
    if len(levels) < 3 or not (levels[0] < 0 < levels[-1]) or 0.0 not in levels:
        raise DataError("the weight levels need a negative end, zero and a positive end for the sign gain ratio")

    def slope(level):
        inside = index == int(np.flatnonzero(levels == level)[0])
        if np.ptp(x[inside]) <= 0:
            raise DataError(f"x does not move at w = {level:.6g} V")
        return float(np.polyfit(x[inside], out[inside], 1)[0])

    centre = slope(0.0)
    positive = (slope(levels[-1]) - centre) / levels[-1]
    negative = (slope(levels[0]) - centre) / levels[0]
    if positive == 0:
        raise DataError("the gain for positive weights is zero")
    return negative / positive


def measure(path, shape=(9, 9)):
    """Figures of one grid file, as (ordered figures, worst quadrant label)."""
    path = Path(path)
    data = read_columns(path, COLUMNS, min_rows=9)
    try:
        fit = fit_grid(data["x"], data["w"], data["out"], shape)
        ratio = sign_gain_ratio(data["x"], data["w"], data["out"])
    except DataError as error:
        error.path = path
        raise
    figures = {
        "error_pct": fit.error_pct,
        "mm_error_pct": fit.mm_error_pct,
        "within_10pct": 1 if fit.mm_error_pct <= MISMATCH_LIMIT_PCT else 0,
        "bus_delta_mv": 1000 * float(np.max(np.abs(data["dp"] - data["dn"]))),
        "worst_quadrant_pct": fit.worst_quadrant_pct,
        "sign_gain_ratio": ratio,
        "mirror_margin_mv": 1000 * float(min(np.min(data[name]) for name in MARGINS)),
    }
    return figures, fit.worst_quadrant


def main(argv=None):
    parser = Parser(prog=PROGRAM, description="Multiplication and mismatch error of the linearity grid.")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--grid", default="9x9", help="expected grid, NXxNW or any (default: 9x9)")
    try:
        arguments = parser.parse_args(argv)
        shape = parse_shape(arguments.grid)
        figures, quadrant = measure(run_folder(arguments.folder) / GRID_FILE, shape)
    except DataError as error:
        return fail(PROGRAM, error)

    for name, value in figures.items():
        text = str(value) if name == "within_10pct" else format_figure(value)
        print(f"{name} = {text}")
    print(f"worst_quadrant: {quadrant}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
