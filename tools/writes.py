#!/usr/bin/env python3
"""Write-port, reset and power-down stimulus of the stored-mode benches, written as SPICE include files."""

import argparse
import sys
from pathlib import Path

PERIOD = 1e-6
EDGE = 2e-9
EDGE_STEPS = 20
# inputs change a quarter period after a rising edge and are sampled at the next one
SETUP_SHARE = 0.25
CODE_MIN, CODE_MAX = -64, 63
ADDRESS_BITS, CODE_BITS = 4, 7

# column A's cells are 0 to 7, column B's 8 to 15
PATTERN = [63, -63, 0, 1, -1, 42, -42, 21, -21, 32, -32, 15, -16, 31, -64, 7]
MAC_B = [-52, 35, 17, -63, 43, -26, 9, 60]
WAKE = [63] * 8 + [-63] * 8
# input vectors of the stored mac, each held for three periods
MAC_INPUTS = [
    [0.1] * 8,
    [0.1, 0.08, -0.06, 0.1, -0.04, 0.02, 0.09, -0.1],
    [-0.1, 0.05, 0.1, -0.07, 0.03, -0.09, 0.06, 0.1],
    [-0.1] * 8,
]


class StimulusError(Exception):
    pass


def stored_code(code):
    """The code the register file keeps: -64 is kept as -63."""
    if not CODE_MIN <= code <= CODE_MAX:
        raise StimulusError(f"code {code} is outside {CODE_MIN}..{CODE_MAX}")
    return max(code, -63)


def bits(value, width, signed):
    """Bits of value, most significant first, in two's complement when signed."""
    low, high = (-(1 << (width - 1)), 1 << (width - 1)) if signed else (0, 1 << width)
    if not low <= value < high:
        raise StimulusError(f"{value} does not fit in {width} {'signed' if signed else 'unsigned'} bits")
    return [(value >> k) & 1 for k in range(width - 1, -1, -1)]


def pwl(levels):
    """PWL source text of one logic input that holds levels[k] from period k + SETUP_SHARE on.

    Each linear edge carries a corner every EDGE / EDGE_STEPS, so the time step stays short while the
    logic switches, as on the benches' clock (benches/logic.inc)."""
    points = [(0.0, float(levels[0]))]
    for period in range(1, len(levels)):
        if levels[period] != levels[period - 1]:
            start = (period + SETUP_SHARE) * PERIOD
            low, high = levels[period - 1], levels[period]
            points += [(start + EDGE * step / EDGE_STEPS, low + (high - low) * step / EDGE_STEPS)
                       for step in range(EDGE_STEPS + 1)]
    return "pwl(" + " ".join(f"{time:.9g} {_level(share)}" for time, share in points) + ")"


def _level(share):
    if share == 0:
        return "0"
    if share == 1:
        return "{vdd_logic}"
    return f"{{{share:g}*vdd_logic}}"


def source(name, node, levels):
    return [f"V{name} {node}s 0 {pwl(levels)}", f"R{name} {node}s {node} 100", f"C{name} {node} 0 1p"]


def stimulus(periods, reset_periods, writes, reads=(), awake=()):
    """Source lines for RST, PD, WE, WADDR and WDATA.

    writes: (period, address, code), sampled at the rising edge that ends the period.
    reads: (period, address) with WE low. awake: (first, last) periods with PD low."""
    if periods < 1:
        raise StimulusError("no periods")
    rst = [1 if period < reset_periods else 0 for period in range(periods)]
    we = [0] * periods
    address = [[0] * periods for _ in range(ADDRESS_BITS)]
    data = [[0] * periods for _ in range(CODE_BITS)]
    used = set()
    for period, cell, code in writes:
        if period in used or not 0 <= period < periods:
            raise StimulusError(f"write period {period} is taken or outside 0..{periods - 1}")
        if period < reset_periods:
            raise StimulusError(f"write period {period} falls in reset")
        used.add(period)
        we[period] = 1
        for k, bit in enumerate(bits(cell, ADDRESS_BITS, signed=False)):
            address[k][period] = bit
        for k, bit in enumerate(bits(code, CODE_BITS, signed=True)):
            data[k][period] = bit
    for period, cell in reads:
        if period in used or not 0 <= period < periods:
            raise StimulusError(f"read period {period} is taken or outside 0..{periods - 1}")
        used.add(period)
        for k, bit in enumerate(bits(cell, ADDRESS_BITS, signed=False)):
            address[k][period] = bit

    pd = [1] * periods
    for first, last in awake:
        for period in range(first, min(last, periods - 1) + 1):
            pd[period] = 0
    lines = source("RST", "rst", rst) + source("PD", "pd", pd) + source("WE", "we", we)
    for k in range(ADDRESS_BITS):
        index = ADDRESS_BITS - 1 - k
        lines += source(f"WADDR{index}", f"waddr{index}", address[k])
    for k in range(CODE_BITS):
        index = CODE_BITS - 1 - k
        lines += source(f"WDATA{index}", f"wdata{index}", data[k])
    return lines


def params(name, values):
    return [f".csparam {name}{k}={value}" for k, value in enumerate(values)]


def pattern():
    writes = [(1 + cell, cell, code) for cell, code in enumerate(PATTERN)]
    reads = [(17 + cell, cell) for cell in range(16)]
    lines = stimulus(36, 1, writes, reads, awake=[(1, 35)])
    lines += params("code", [stored_code(code) for code in PATTERN])
    return lines


def mac():
    codes = [63] * 8 + MAC_B
    writes = [(1 + cell, cell, code) for cell, code in enumerate(codes)]
    lines = stimulus(45, 1, writes, awake=[(17, 44)])
    # ideal weighted sums in code volts, column by column and vector by vector
    for column, offset in (("a", 0), ("b", 8)):
        sums = [sum(stored_code(codes[offset + k]) * x[k] for k in range(8)) for x in MAC_INPUTS]
        lines += [f".param s{column}{vector}={value:.6g}" for vector, value in enumerate(sums)]
    return lines


def wake():
    writes = [(1 + cell, cell, code) for cell, code in enumerate(WAKE)]
    return stimulus(51, 1, writes, awake=[(17, 38), (43, 50)])


def supply():
    return stimulus(11, 1, [])


BENCHES = {"pattern": pattern, "storedmac": mac, "storedwake": wake, "storedsupply": supply}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("output", help="include file to write")
    arguments = parser.parse_args(argv)
    try:
        lines = BENCHES[arguments.bench]()
    except StimulusError as error:
        print(f"writes: {error}", file=sys.stderr)
        return 1
    header = [f"* Write-port, reset and power-down stimulus of the {arguments.bench} bench, generated by tools/writes.py; do not edit"]
    Path(arguments.output).write_text("\n".join(header + lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
