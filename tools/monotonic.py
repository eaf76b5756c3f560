"""Post script of the fold-back bench: direction reversals of SUM and the activation from $SIGNOFF_DIR/foldback.txt."""

import argparse
import sys
from pathlib import Path

import numpy as np

if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.rawdata import DataError, fail, format_figure, read_columns, run_folder

PROGRAM = "monotonic"
SWEEP_FILE = "foldback.txt"
COLUMNS = ("x", "w", "out", "act")
# A fall counts as a reversal when it passes 1% of full scale, the accuracy that the output is
# held to at READY. A railed amplifier output still sags a few mV as the array current grows.
TOLERANCE_FS = 0.01
# full scale is taken at the input range's ends
INPUT_RANGE_V = 0.1
MIN_POINTS = 5


def reversals(values, tolerance):
    """Number of falls of more than tolerance, each counted once, in a sequence that should rise.

    A fall counts when the sequence drops that far below its highest point since the last count,
    so a slow droop is caught as well as a step."""
    values = np.asarray(values, dtype=float)
    count = 0
    peak = values[0]
    falling = False
    for value in values[1:]:
        if falling:
            if value > trough + tolerance:
                falling = False
                peak = value
            trough = min(trough, value)
        else:
            if value < peak - tolerance:
                count += 1
                falling = True
                trough = value
            peak = max(peak, value)
    return count


def sweeps(x, w):
    """Index arrays of each x sweep, split where x starts again, with the mean weight of each.

    w is read from the nodes, so it moves by a few uV along a sweep as VREF moves."""
    starts = [0] + [int(index) + 1 for index in np.flatnonzero(np.diff(x) < 0)] + [len(x)]
    runs = [np.arange(first, last) for first, last in zip(starts[:-1], starts[1:])]
    levels = []
    for run in runs:
        level = float(np.mean(w[run]))
        if len(run) < MIN_POINTS:
            raise DataError(f"the sweep at w = {level:.6g} V has {len(run)} points, at least {MIN_POINTS} needed")
        if np.any(np.diff(x[run]) == 0):
            raise DataError(f"x stands still inside the sweep at w = {level:.6g} V")
        if np.ptp(w[run]) > 0.1 * abs(level):
            raise DataError(f"w moves by {np.ptp(w[run]):.3g} V inside the sweep at w = {level:.6g} V")
        if level == 0:
            raise DataError("a sweep at zero weight has no direction")
        levels.append(level)
    if len(set(np.sign(levels))) < 2:
        raise DataError("the record needs sweeps at both weight signs")
    return levels, runs


def largest_fall(values):
    """Deepest drop below an earlier value, in the sequence's unit; 0 for a rising sequence."""
    values = np.asarray(values, dtype=float)
    return float(np.max(np.maximum.accumulate(values) - values))


def full_scale(x, values, levels, runs):
    """Mean |value| at x = +-INPUT_RANGE_V over every sweep."""
    points = []
    for level, run in zip(levels, runs):
        if x[run][0] > -INPUT_RANGE_V or x[run][-1] < INPUT_RANGE_V:
            raise DataError(f"the sweep at w = {level:.6g} V does not reach x = +-{INPUT_RANGE_V:g} V")
        points += [abs(np.interp(edge, x[run], values[run])) for edge in (-INPUT_RANGE_V, INPUT_RANGE_V)]
    scale = float(np.mean(points))
    if not scale > 0:
        raise DataError("full scale is zero")
    return scale


def measure(path):
    data = read_columns(path, COLUMNS, min_rows=2 * MIN_POINTS)
    x = data["x"]
    levels, runs = sweeps(x, data["w"])
    result = {}
    for name in ("out", "act"):
        scale = full_scale(x, data[name], levels, runs)
        count, fall = 0, 0.0
        for level, run in zip(levels, runs):
            # the weighted sum rises with x for a positive weight and falls for a negative one
            rising = np.sign(level) * data[name][run]
            count += reversals(rising, TOLERANCE_FS * scale)
            fall = max(fall, largest_fall(rising))
        result[name] = (count, fall, scale)
    return levels, result


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise DataError(f"bad arguments: {message}")


def main(argv=None):
    parser = Parser(prog=PROGRAM, description="Direction reversals of SUM and the activation over input sweeps.")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    try:
        arguments = parser.parse_args(argv)
        path = run_folder(arguments.dir) / SWEEP_FILE
        try:
            levels, result = measure(path)
        except DataError as error:
            error.path = error.path or path
            raise
    except DataError as error:
        return fail(PROGRAM, error)

    print(f"sum_reversals = {format_figure(result['out'][0])}")
    print(f"act_reversals = {format_figure(result['act'][0])}")
    print(f"{len(levels)} sweeps at w = {', '.join(f'{level:+.3g}' for level in levels)} V, "
          f"falls over {100 * TOLERANCE_FS:g}% FS counted")
    for name, label in (("out", "SUM - VREF"), ("act", "activation")):
        count, fall, scale = result[name]
        print(f"{label}: full scale {1000 * scale:.4g} mV, largest fall against the weighted sum {1000 * fall:.3g} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
