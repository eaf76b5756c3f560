# Level shifter: the two halves mirrored about the cross-coupled PMOS pair
import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__))); import draw
from stack import Island, Row, Tap, Block, nofill, bus_layout

OUT = globals().get("out", "build/gds/lshift.gds")

# IN and INB come from the 1.2 V logic, so their tracks and buses keep an empty track on either side
LOW_VOLTAGE = {"IN", "INB"}

canvas = draw.Canvas("lshift")


# pull-downs in the middle, output inverters outside, every strip mirrored

pulldowns = Row("n", [
    Island("n", 2, 1, ["A"], ["OUT", "VSS"]),
    Island("n", 5, 1, ["IN"] * 4, ["A", "VSS", "A", "VSS", "A"]),
    Island("n", 5, 1, ["INB"] * 4, ["B", "VSS", "B", "VSS", "B"], gap=1.2),
    Island("n", 2, 1, ["B"], ["VSS", "OUTB"]),
], low_voltage=LOW_VOLTAGE)
loads = Row("p", [
    Island("p", 4, 1, ["A"], ["OUT", "VDD"]),
    Island("p", 0.5, 4, ["B", "A"], ["A", "VDD", "B"]),
    Island("p", 4, 1, ["B"], ["VDD", "OUTB"]),
], low_voltage=LOW_VOLTAGE)

PORTS = ["VSS", "VDD", "IN", "INB", "OUT", "OUTB"]
COLUMNS = {"A": -0.5, "B": 0.5, "OUT": -1.5, "OUTB": 1.5, "VDD": -2.5, "VSS": 2.5, "IN": -4.5, "INB": 4.5}

items = [Tap("ptap", "VSS"), pulldowns, loads, Tap("ntap", "VDD")]
block = Block(canvas, 0.0, items, centre=True)
bus_y = bus_layout(canvas, PORTS, 0.0, block.width, low_voltage=LOW_VOLTAGE)
stack_y = max(bus_y.values()) + 1.0
block.draw(stack_y)
block.draw_columns(bus_y, COLUMNS)
nofill(canvas, (block.x0, stack_y, block.x0 + block.width, block.top))

canvas.write(OUT)
