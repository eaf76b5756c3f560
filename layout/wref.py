# Threshold replicas: the NMOS loop and the PMOS loop side by side, each cmim beside its own stack
import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__))); import draw
import pya
from draw import GATPOLY, CONT, METAL1, METAL2, METAL3, METAL4, PSD, NWELL, THICKOX, PAD, CONTACT

OUT = globals().get("out", "build/gds/wref.gds")

HEAD_CONTACT = 0.30
HEAD_END = 0.53
TRACK_FIRST = 1.0
TRACK_PITCH = 0.6
ISLAND_GAP = 0.6
STACK_GAP = 0.7
TAP_GAP = 0.9
COLUMN_PITCH = 0.8
BUS_WIDTH = 0.38
BUS_PITCH = 0.6
MARGIN = 0.6
BLOCK_GAP = 3.0

canvas = draw.Canvas("wref")


# device rows

class Island:
    """One PCell of equal fingers; neighbouring fingers share the strip between them."""

    def __init__(self, kind, width, length, gates, strips, gap=ISLAND_GAP):
        assert len(strips) == len(gates) + 1
        self.kind, self.width, self.length = kind, width, length
        self.gates, self.strips, self.gap = gates, strips, gap
        self.size = len(gates) * (length + 0.38) + 0.30

    def cell(self):
        name = "nmosHV" if self.kind == "n" else "pmosHV"
        fingers = len(self.gates)
        return canvas.pcell(name, w=f"{self.width * fingers:g}u", l=f"{self.length:g}u", ng=str(fingers))

    def place(self, x, y):
        return canvas.place(self.cell(), x, y)

    def gate_points(self, x):
        pitch = self.length + 0.38
        return [(x + 0.34 + k * pitch + self.length / 2, net) for k, net in enumerate(self.gates)]

    def strip_points(self, x):
        pitch = self.length + 0.38
        return [(x + 0.15 + k * pitch, net) for k, net in enumerate(self.strips)]

    def strip_top(self, y):
        return y + 0.3


class Row:
    def __init__(self, kind, islands):
        self.kind = kind
        self.islands = islands
        self.height = max(island.width for island in islands)
        self.size = sum(island.size for island in islands) + sum(island.gap for island in islands[1:])
        self.up = list(dict.fromkeys(net for island in islands for net in island.gates))
        self.down = list(dict.fromkeys(net for island in islands for net in island.strips))

    def reach(self, nets):
        return TRACK_FIRST + TRACK_PITCH * (len(nets) - 1) + PAD / 2


class Tap:
    def __init__(self, kind, net):
        self.kind, self.net, self.height = kind, net, 1.0


class Block:
    """A stack of rows and tap strips; every net that leaves a channel gets a Metal3 column."""

    def __init__(self, x0, items):
        self.x0 = x0
        self.items = items
        rows = [item for item in items if isinstance(item, Row)]
        self.width = max(row.size for row in rows) + 2 * MARGIN
        self.tracks = {}
        self.attach = {}
        self.links = {}

    def track(self, key, net, y, x):
        entry = self.tracks.setdefault((key, net), [y, x, x])
        entry[1], entry[2] = min(entry[1], x), max(entry[2], x)
        refs = self.attach.setdefault(net, [])
        if ("track", (key, net)) not in refs:
            refs.append(("track", (key, net)))

    def draw(self, y0):
        y = y0
        spans = []
        for index, item in enumerate(self.items):
            if isinstance(item, Tap):
                y += TAP_GAP
                self.draw_tap(item, y)
                spans.append((y - 0.24, y + 1.24))
                y += item.height + TAP_GAP
            else:
                y += item.reach(item.down)
                self.draw_row(item, str(index), y)
                spans.append((y - 0.62, y + item.height + 0.62))
                y += item.height + item.reach(item.up) + STACK_GAP
        self.top = y

        # one well over each run of PMOS rows and ntap strips
        runs, open_run = [], False
        for item, span in zip(self.items, spans):
            if item.kind in ("p", "ntap"):
                if open_run:
                    runs[-1][1] = span[1]
                else:
                    runs.append(list(span))
                open_run = True
            else:
                open_run = False
        for low, high in runs:
            canvas.rect(NWELL, self.x0, low, self.x0 + self.width, high)

    def draw_tap(self, tap, y):
        length = self.width - 2 * MARGIN
        name = "ptap1" if tap.kind == "ptap" else "ntap1"
        canvas.place(canvas.pcell(name, w=f"{length:g}u", l="1u"), self.x0 + MARGIN, y)
        self.attach.setdefault(tap.net, []).append(("tap", y + 0.5))

    def draw_row(self, row, key, y):
        x = self.x0 + MARGIN
        boxes, heads, pmos = [], [], []
        up = {net: y + row.height + TRACK_FIRST + TRACK_PITCH * k for k, net in enumerate(row.up)}
        down = {net: y - TRACK_FIRST - TRACK_PITCH * k for k, net in enumerate(row.down)}
        h = PAD / 2
        for number, island in enumerate(row.islands):
            if number:
                x += island.gap
            box = island.place(x, y)
            boxes.append(box)
            if island.kind == "p":
                pmos.append(box)
            top_edge = y + island.width
            half = island.length / 2

            # gate heads up, strips down
            for gx, net in island.gate_points(x):
                canvas.rect(GATPOLY, gx - half, top_edge, gx + half, top_edge + HEAD_END)
                heads.append((gx - half, top_edge, gx + half, top_edge + HEAD_END))
                c = top_edge + HEAD_CONTACT
                canvas.rect(CONT, gx - CONTACT / 2, c, gx + CONTACT / 2, c + CONTACT)
                canvas.rect(METAL1, gx - h, c - 0.05, gx + h, up[net] + h)
                canvas.via(gx, up[net], 1, 2)
                self.track(key + "u", net, up[net], gx)
            for sx, net in island.strip_points(x):
                canvas.rect(METAL1, sx - h, down[net] - h, sx + h, island.strip_top(y))
                canvas.via(sx, down[net], 1, 2)
                self.track(key + "d", net, down[net], sx)
            x += island.size

        # one oxide across the block for the row, one implant over its PMOS
        if row.kind == "r":
            return
        outline = draw.union(boxes + [draw.grow(head, 0.34) for head in heads])
        canvas.rect(THICKOX, self.x0, outline[1] - 0.05, self.x0 + self.width, outline[3] + 0.05)
        if pmos:
            activ = draw.union([draw.grow(b, -0.62) for b in pmos])
            canvas.rect(PSD, *draw.grow(activ, 0.18, 0.40))

    def link(self, net, y):
        """A Metal4 strap leaves the net's column at y."""
        self.links.setdefault(net, []).append(y)

    def draw_columns(self, bus_y):
        nets = [net for net in self.attach if net in bus_y or len(self.attach[net]) > 1 or net in self.links]
        self.columns = {}
        for k, net in enumerate(nets):
            x = self.x0 + MARGIN + 0.2 + COLUMN_PITCH * k
            self.columns[net] = x
            ys = []
            for kind, ref in self.attach[net]:
                if kind == "track":
                    entry = self.tracks[ref]
                    entry[1], entry[2] = min(entry[1], x), max(entry[2], x)
                    ys.append(entry[0])
                    canvas.via(x, entry[0], 2, 3)
                else:
                    ys.append(ref)
                    canvas.via(x, ref, 1, 3)
                    canvas.rect(METAL2, x - 0.3, ref - PAD / 2, x + 0.3, ref + PAD / 2)
            if net in bus_y:
                ys.append(bus_y[net])
                canvas.via(x, bus_y[net], 2, 3)
            for y in self.links.get(net, []):
                ys.append(y)
                canvas.via(x, y, 3, 4)
            canvas.rect(METAL3, x - PAD / 2, min(ys) - PAD / 2, x + PAD / 2, max(ys) + PAD / 2)

        for (key, net), (ty, x1, x2) in self.tracks.items():
            if x2 - x1 < 0.4:
                x1, x2 = (x1 + x2) / 2 - 0.2, (x1 + x2) / 2 + 0.2
            canvas.rect(METAL2, x1 - PAD / 2, ty - PAD / 2, x2 + PAD / 2, ty + PAD / 2)


def nofill(box):
    """Fill exclusion over a matched group. Magic reads the Activ exclusion (1/23) as an obstruction
    that replaces poly outside diffusion, which cuts every gate head off its channel, so that layer
    is drawn with holes over the poly."""
    for spec in draw.NOFILL:
        if spec != (1, 23):
            canvas.rect(spec, *box)
    poly = pya.Region(canvas.top.begin_shapes_rec(canvas.layer(GATPOLY)))
    area = pya.Region(pya.Box(*[draw.nm(v) for v in box])) - poly.sized(draw.nm(0.1))
    canvas.top.shapes(canvas.layer((1, 23))).insert(area)


def bus_layout(nets, x1, x2, y0=0.6):
    bus_y = {net: y0 + BUS_PITCH * k for k, net in enumerate(nets)}
    for net, y in bus_y.items():
        canvas.rect(METAL2, x1, y - BUS_WIDTH / 2, x2, y + BUS_WIDTH / 2)
        canvas.label(METAL2, net, x1 + 0.5, y)
    return bus_y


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
nblock = Block(cap_left + CAP_SIDE + 5.0, n_loop())
pblock = Block(nblock.x0 + nblock.width + BLOCK_GAP, p_loop())
right = pblock.x0 + pblock.width
cap_right = right + 5.0

bus_y = bus_layout(PORTS, 0.0, cap_right + CAP_SIDE + 0.6)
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
    nofill((block.x0, stack_y, block.x0 + block.width, block.top))

canvas.write(OUT)
