"""Post script of the pattern bench: read-back, taps and cells from $SIGNOFF_DIR/pattern.txt."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.rawdata import DataError, fail, format_figure, read_columns, run_folder
from tools.writes import PATTERN, stored_code

PROGRAM = "pattern"
DATA_FILE = "pattern.txt"
CELLS = 16
CODE_BITS = 7
# the held cell is read this long after its strobe opens, the tap this long before
CELL_DELAY = 300e-9
TAP_LEAD = 5e-9
# a cell or a tap counts as wrong when it is half an LSB or more from where it belongs
ERROR_LSB = 0.5


def columns():
    names = ["time", "clk", "vref", "tap"]
    names += [f"rdata{bit}" for bit in range(CODE_BITS)]
    names += [f"ws{cell}" for cell in range(CELLS)]
    names += [f"vw{cell}" for cell in range(CELLS)]
    return names


def falls(time, values, level):
    """Interpolated times where values fall through level."""
    before, after = values[:-1], values[1:]
    index = np.flatnonzero((before >= level) & (after < level))
    share = (level - before[index]) / (after[index] - before[index])
    return time[index] + share * (time[index + 1] - time[index])


def read_code(data, when, level):
    """Two's complement code on RDATA at time when."""
    value = 0
    for bit in range(CODE_BITS):
        if np.interp(when, data["time"], data[f"rdata{bit}"]) >= level:
            value |= 1 << bit
    return value - (1 << CODE_BITS) if value >= 1 << (CODE_BITS - 1) else value


def measure(data, codes, read_start, read_offset, vdd, vlogic):
    """Read-back errors, tap errors and cell errors of a pattern record.

    The read of cell k is sampled at read_start + k periods + read_offset. Each cell is compared with
    the tap at the end of its last strobe, and each tap with a straight line fitted through all of them."""
    time = data["time"]
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise DataError("time is missing or runs backwards")
    if len(codes) != CELLS:
        raise DataError(f"{len(codes)} codes for {CELLS} cells")
    if not (vdd > 0 and vlogic > 0):
        raise DataError("supplies must be positive")
    clock_rises = falls(time, -data["clk"], -vlogic / 2)
    if len(clock_rises) < 3:
        raise DataError(f"clk rises {len(clock_rises)} times, at least 3 needed")
    period = float(np.median(np.diff(clock_rises)))

    # read-back
    read_errors = 0
    for cell, code in enumerate(codes):
        when = read_start + cell * period + read_offset
        if when > time[-1]:
            raise DataError(f"read of cell {cell} at {when * 1e6:.4g} us falls after the record")
        if read_code(data, when, vlogic / 2) != code:
            read_errors += 1

    # taps and cells at each cell's last strobe
    taps, cells, vref = [], [], []
    for cell in range(CELLS):
        ends = falls(time, data[f"ws{cell}"], vdd / 2)
        if not len(ends):
            raise DataError(f"cell {cell} is never strobed")
        # a strobe that ends with the record leaves no time to read the held cell
        ends = ends[ends + CELL_DELAY <= time[-1]]
        if not len(ends):
            raise DataError(f"cell {cell}: its only strobe ends too close to the end of the record")
        end = float(ends[-1])
        taps.append(np.interp(end - TAP_LEAD, time, data["tap"]))
        cells.append(np.interp(end + CELL_DELAY, time, data[f"vw{cell}"]))
        vref.append(np.interp(end - TAP_LEAD, time, data["vref"]))
    taps, cells, vref = map(np.array, (taps, cells, vref))

    codes = np.array(codes, dtype=float)
    if np.ptp(codes) == 0:
        raise DataError("the pattern needs at least two different codes to fit an LSB")
    lsb, offset = np.polyfit(codes, taps - vref, 1)
    if not lsb > 0:
        raise DataError(f"the taps fall with the code (LSB {lsb * 1e3:.4g} mV)")
    tap_deviation = np.abs(taps - vref - offset - lsb * codes)
    cell_deviation = np.abs(cells - taps)
    return {
        "read_errors": read_errors,
        "tap_errors": int(np.count_nonzero(tap_deviation >= ERROR_LSB * lsb)),
        "cell_errors": int(np.count_nonzero(cell_deviation >= ERROR_LSB * lsb)),
        "lsb_mv": 1e3 * lsb,
        "tap_offset_mv": 1e3 * offset,
        "tap_deviation_lsb": float(np.max(tap_deviation) / lsb),
        "cell_deviation_mv": 1e3 * float(np.max(cell_deviation)),
    }


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise DataError(f"bad arguments: {message}")


def main(argv=None):
    parser = Parser(prog=PROGRAM, description="Read-back, tap and cell errors of the pattern bench.")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--read-start", type=float, required=True, help="start of the first read period, s")
    parser.add_argument("--read-offset", type=float, required=True, help="sample time within each read, s")
    parser.add_argument("--vdd", type=float, help="analog supply, V (default: $SIGNOFF_VDD)")
    parser.add_argument("--vlogic", type=float, help="logic supply, V (default: $SIGNOFF_VDD_LOGIC)")
    try:
        arguments = parser.parse_args(argv)
        vdd = arguments.vdd if arguments.vdd is not None else _environment("SIGNOFF_VDD")
        vlogic = arguments.vlogic if arguments.vlogic is not None else _environment("SIGNOFF_VDD_LOGIC")
        path = run_folder(arguments.dir) / DATA_FILE
        data = read_columns(path, columns(), min_rows=2)
        codes = [stored_code(code) for code in PATTERN]
        try:
            figures = measure(data, codes, arguments.read_start, arguments.read_offset, vdd, vlogic)
        except DataError as error:
            error.path = path
            raise
    except DataError as error:
        return fail(PROGRAM, error)

    errors = figures["read_errors"] + figures["tap_errors"] + figures["cell_errors"]
    print(f"pattern_errors = {errors}")
    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")
    return 0


def _environment(name):
    text = os.environ.get(name)
    if text is None:
        raise DataError(f"{name} is not set; give the supply as an option")
    try:
        return float(text)
    except ValueError:
        raise DataError(f"{name} = {text!r} is not a number") from None


if __name__ == "__main__":
    sys.exit(main())
