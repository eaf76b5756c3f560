# Bias distribution: NMOS mirror rows with their outputs, the rppd, then the PMOS rows in one well
import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__))); import draw
from stack import Island, Row, Tap, Block, nofill, bus_layout

OUT = globals().get("out", "build/gds/bias.gds")

canvas = draw.Canvas("bias")


# resistor, placed in a row like an island

class Resistor:
    """rppd meander from the kit's PCell; an odd bend count leaves both heads at the bottom."""

    kind = "r"
    length = 0.0
    gates = []
    gap = 1.0

    def __init__(self, width, length, bends, strips):
        self.w, self.l, self.bends, self.strips = width, length, bends, strips
        self.cell = canvas.pcell("rppd", w=f"{width:g}u", l=f"{length:g}u", b=str(bends))
        box = self.cell.dbbox()
        self.size = box.width()
        self.width = box.top
        self.left = -box.left

    def place(self, canvas, x, y):
        return canvas.place(self.cell, x + self.left, y)

    def gate_points(self, x):
        return []

    def strip_points(self, x):
        pitch = self.w + 0.18
        ends = [self.left + self.w / 2, self.left + self.bends * pitch + self.w / 2]
        return [(x + end, net) for end, net in zip(ends, self.strips)]

    def strip_top(self, y):
        return y - 0.13


# NMOS mirror: the NB diode units (N) interdigitated with every 2u/4u output that copies them,
# two rows about the ITAIL fingers, all on one gate and one source

def mirror_row(kind, width, length, gate, strips):
    """One diffusion of equal fingers on one gate with an end dummy on each side. A dummy has all
    three terminals on its neighbouring strip's net, since LVS drops only a fully shorted device."""
    fingers = len(strips) - 1
    return Row(kind, [Island(kind, width, length, strips[:1] + [gate] * fingers + strips[-1:],
                             strips[:1] + strips + strips[-1:])])


def n_rows():
    upper = mirror_row("n", 2, 4, "NB",
                       ["VSS", "NB", "VSS", "IOA", "VSS", "NB", "VSS", "PB", "VSS", "NB", "VSS", "VBC"])
    tail = mirror_row("n", 5, 8, "NB", ["VSS", "ITAIL", "VSS", "ITAIL", "VSS"])
    lower = mirror_row("n", 2, 4, "NB",
                       ["VPREP", "VSS", "NB", "VSS", "E", "VSS", "IOA", "VSS", "NB", "VSS", "IOA"])
    precharge = Row("n", [Island("n", 6, 2, ["VPRE"] * 16, ["VSS", "VPRE"] * 8 + ["VSS"])])
    switches = Row("n", [
        Island("n", 5, 1, ["VREF"] * 4, ["E", "VDD", "E", "VDD", "E"]),
        Island("n", 1, 8, ["VBN2"], ["VBN2", "E"]),
        Island("n", 2, 0.5, ["EN"], ["IBIAS", "NB"], gap=1.0),
        Island("n", 1, 1, ["ENB", "ENB"], ["NB", "VSS", "VBN2"]),
        Island("n", 1, 1, ["ENB"], ["VPRE", "VSS"]),
    ])
    return [Tap("ptap", "VSS"), switches, precharge, Tap("ptap", "VSS"), upper, tail, lower, Tap("ptap", "VSS")]


# PMOS: the PB diode units between the two outputs that copy them, the VPREP diode, the parks

def p_rows():
    rail = mirror_row("p", 4, 4, "PB", ["VBN2", "VDD", "PB", "VDD", "VPRE"])
    precharge = Row("p", [Island("p", 4, 2, ["VPREP"] * 16, ["VDD", "VPREP"] * 8 + ["VDD"])])
    parks = Row("p", [
        Island("p", 1, 3, ["VBD"], ["VBD", "VDD"]),
        Island("p", 1, 1, ["EN", "EN"], ["PB", "VDD", "ITAIL"], gap=1.0),
        Island("p", 1, 1, ["EN", "EN"], ["VBC", "VDD", "E"]),
        Island("p", 1, 1, ["EN"], ["VPREP", "VDD"]),
    ])
    return [Tap("ntap", "VDD"), rail, precharge, parks, Tap("ntap", "VDD")]


def channel_box(first, last):
    """The rows from first to last with their track channels, across the block."""
    low = block.spans[id(first)][0] - first.reach(first.down)
    high = block.spans[id(last)][1] + last.reach(last.up)
    return (block.x0, low, block.x0 + block.width, high)


# assembly

PORTS = ["VSS", "VDD", "IBIAS", "EN", "ENB", "VREF", "NB", "PB", "VBN2", "VBC", "IOA", "ITAIL", "VPRE", "VPREP"]

# Extraction counts each of the 35 bends as 1.18 um of length, so 36 stripes of 14.35 um give
# the schematic's 558 um.
resistor = Row("r", [Resistor(0.5, 14.35, 35, ["VBD", "VBC"])])
n_items, p_items = n_rows(), p_rows()
items = n_items + [resistor] + p_items
block = Block(canvas, 0.0, items)
bus_y = bus_layout(canvas, PORTS, 0.0, block.width)
stack_y = max(bus_y.values()) + 1.0
block.draw(stack_y)
block.draw_columns(bus_y)

# the mirror groups stay out of chip fill
nofill(canvas, channel_box(n_items[4], n_items[6]))
nofill(canvas, channel_box(p_items[1], p_items[1]))

canvas.write(OUT)
