"""Wiring capacitance of the drain buses and of each synapse's two tails, from an extracted netlist."""

import argparse
import re
import sys
from pathlib import Path

if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.rawdata import DataError, fail, format_figure

PROGRAM = "capbalance"
SYNAPSES = 8
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([afpnum]?)(?:[fF])?", re.IGNORECASE)


def parse_value(text):
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def net_capacitance(path, cell):
    """{net (lower case): summed capacitance in F} over every capacitor of the cell's subcircuit."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise DataError("file not found", path) from None
    except (OSError, UnicodeDecodeError) as error:
        raise DataError(f"can't be read ({error})", path) from None

    totals = {}
    inside = found = False
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("c"):
            continue
        if len(words) < 4:
            raise DataError(f"line {number}: capacitor with {len(words) - 1} fields: {line.strip()}", path)
        try:
            value = parse_value(words[3])
        except ValueError:
            raise DataError(f"line {number}: capacitor value '{words[3]}' is not a number", path) from None
        if value < 0:
            raise DataError(f"line {number}: negative capacitance {words[3]}", path)
        for net in words[1:3]:
            totals[net.lower()] = totals.get(net.lower(), 0.0) + value
    if not found:
        raise DataError(f"no subcircuit {cell}", path)
    if not totals:
        raise DataError(f"subcircuit {cell} holds no capacitor (not an extracted netlist?)", path)
    return totals


def difference_pct(totals, first, second):
    """|C(first) - C(second)| in % of the smaller."""
    values = []
    for net in (first, second):
        value = totals.get(net.lower(), 0.0)
        if not value > 0:
            raise DataError(f"net {net} has no wiring capacitance in the netlist")
        values.append(value)
    return 100 * abs(values[0] - values[1]) / min(values), values


def measure(path, cell="synarray", synapses=SYNAPSES):
    totals = net_capacitance(path, cell)
    buses, bus_values = difference_pct(totals, "dp", "dn")
    tails = [difference_pct(totals, f"ta{index}", f"tb{index}") for index in range(synapses)]
    return buses, bus_values, tails


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise DataError(f"bad arguments: {message}")


def main(argv=None):
    parser = Parser(prog=PROGRAM, description="DP to DN and TA to TB wiring-capacitance difference of the extracted array.")
    parser.add_argument("netlist", help="extracted netlist (Magic's, with coupling capacitors)")
    parser.add_argument("--cell", default="synarray")
    try:
        arguments = parser.parse_args(argv)
        buses, (dp, dn), tails = measure(arguments.netlist, arguments.cell)
    except DataError as error:
        return fail(PROGRAM, error)

    worst = max(range(len(tails)), key=lambda index: tails[index][0])
    print(f"dp_dn_wiring_pct = {format_figure(buses)}")
    print(f"ta_tb_wiring_pct = {format_figure(tails[worst][0])}")
    print(f"DP {dp * 1e15:.4g} fF, DN {dn * 1e15:.4g} fF")
    for index, (pct, (ta, tb)) in enumerate(tails):
        print(f"synapse {index}: TA {ta * 1e15:.4g} fF, TB {tb * 1e15:.4g} fF, {pct:.3g} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
