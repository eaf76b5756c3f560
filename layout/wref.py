# Threshold replicas: the NMOS loop and the PMOS loop side by side, each cmim beside its own stack
import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__))); import draw
from draw import METAL4
from stack import Island, Row, Tap, Block, nofill, bus_layout

OUT = globals().get("out", "build/gds/wref.gds")

BLOCK_GAP = 3.0

canvas = draw.Canvas("wref")


# MIM capacitor

CAP_SIDE = 24.0
TOP_STACK = 1.64   # TopMetal1 pad of the kit's Metal4 to TopMetal1 via stack


def capacitor(x, y, top_y, bottom_y, toward):
    """cmim with its lower left MIM corner at (x, y). The top plate leaves on TopMetal1 to a via
    stack beside the cap, the bottom plate on a Metal5 margin via; both reach the block on Metal4
    at top_y and bottom_y, on the side given by toward (-1 left, +1 right)."""
    canvas.place(canvas.pcell("cmim", w=f"{CAP_SIDE:g}u", l=f"{CAP_SIDE:g}u"), x, y)
    edge = x if toward < 0 else x + CAP_SIDE
    stack_x = edge + toward * 3.0
    canvas.place(canvas.pcell("via_stack", b_layer="Metal4", t_layer="TopMetal1", vn_columns=1, vn_rows=1,
                              vt1_columns=1, vt1_rows=1), stack_x, top_y)
    canvas.rect((126, 0), stack_x - TOP_STACK / 2, top_y - TOP_STACK / 2, x + CAP_SIDE / 2, top_y + TOP_STACK / 2)
    plate_x = edge + toward * 0.3
    canvas.via(plate_x, bottom_y, 4, 5)
    return stack_x, plate_x


def strap(x1, x2, y):
    canvas.rect(METAL4, min(x1, x2) - 0.2, y - 0.2, max(x1, x2) + 0.2, y + 0.2)


# NMOS loop: replica and follower first, then the switches, then its PMOS

def n_loop():
    replica = Row("n", [Island("n", 8, 7, ["GRN", "GRN"], ["SN", "DRN", "SN"])])
    follower = Row("n", [
        Island("n", 2, 1, ["DRN"], ["VDD", "GSN"]),
        Island("n", 2, 4, ["NB"], ["GSN", "VSS"]),
        Island("n", 2, 2, ["GSN", "GSN"], ["SNF", "VSS", "SNF"]),
        Island("n", 1, 1, ["ENB", "ENB"], ["DRN", "VSS", "GSN"], gap=1.0),
        Island("n", 1, 1, ["ENB"], ["GRN", "VSS"]),
        Island("n", 1, 0.5, ["EN"], ["GRN", "VREF"]),
    ])
    sources = Row("p", [
        Island("p", 4, 4, ["PB"], ["VDD", "DRN"]),
        Island("p", 1, 1, ["EN"], ["SN", "VDD"], gap=1.0),
        Island("p", 1, 0.5, ["ENB"], ["GRN", "VREF"]),
    ])
    return [Tap("ptap", "VSS"), replica, follower, Tap("ptap", "VSS"), sources, Tap("ntap", "VDD")]


# PMOS loop: its NMOS first, then the replica and follower in one well

def p_loop():
    sinks = Row("n", [
        Island("n", 2, 4, ["NB"], ["DRP", "VSS"]),
        Island("n", 1, 1, ["ENB"], ["SP", "VSS"], gap=1.0),
        Island("n", 1, 0.5, ["EN"], ["GRP", "VREF"]),
    ])
    replica = Row("p", [Island("p", 6.88, 4, ["GRP"] * 4, ["SP", "DRP", "SP", "DRP", "SP"])])
    follower = Row("p", [
        Island("p", 4, 1, ["DRP"], ["VSS", "GSP"]),
        Island("p", 4, 4, ["PB"], ["GSP", "VDD"]),
        Island("p", 6, 2, ["GSP", "GSP"], ["SPF", "VDD", "SPF"]),
        Island("p", 1, 1, ["EN", "EN"], ["DRP", "VDD", "GSP"], gap=1.0),
        Island("p", 1, 1, ["EN"], ["GRP", "VDD"]),
        Island("p", 1, 0.5, ["ENB"], ["GRP", "VREF"]),
    ])
    return [Tap("ptap", "VSS"), sinks, Tap("ntap", "VDD"), replica, follower, Tap("ntap", "VDD")]


# assembly

PORTS = ["VSS", "VDD", "VREF", "EN", "ENB", "NB", "PB", "SN", "SNF", "SP", "SPF"]

cap_left = 0.6
nblock = Block(canvas, cap_left + CAP_SIDE + 5.0, n_loop())
pblock = Block(canvas, nblock.x0 + nblock.width + BLOCK_GAP, p_loop())
right = pblock.x0 + pblock.width
cap_right = right + 5.0

bus_y = bus_layout(canvas, PORTS, 0.0, cap_right + CAP_SIDE + 0.6)
stack_y = max(bus_y.values()) + 1.0
nblock.draw(stack_y)
pblock.draw(stack_y)

# caps level with the replicas, straps at their middle
cap_y = stack_y + 1.0
c1 = capacitor(cap_left, cap_y, cap_y + 10.0, cap_y + 14.0, +1)
c2 = capacitor(cap_right, cap_y, cap_y + 10.0, cap_y + 14.0, -1)
nblock.link("DRN", cap_y + 10.0)
nblock.link("VSS", cap_y + 14.0)
pblock.link("DRP", cap_y + 10.0)
pblock.link("VDD", cap_y + 14.0)
nblock.draw_columns(bus_y)
pblock.draw_columns(bus_y)
strap(nblock.columns["DRN"], c1[0], cap_y + 10.0)
strap(nblock.columns["VSS"], c1[1], cap_y + 14.0)
strap(pblock.columns["DRP"], c2[0], cap_y + 10.0)
strap(pblock.columns["VDD"], c2[1], cap_y + 14.0)

# the matched groups stay out of chip fill
for block in (nblock, pblock):
    nofill(canvas, (block.x0, stack_y, block.x0 + block.width, block.top))

canvas.write(OUT)
