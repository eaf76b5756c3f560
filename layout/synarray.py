# Synapse array layout: eight synapse slices and the summer on shared Metal2 buses
import pya

OUT = globals().get("out", "build/gds/synarray.gds")

GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICKOX = (44, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# rule-driven dimensions (um)
PAD = 0.29           # via pad on either metal, and the width of stubs, tracks and columns
CUT = 0.19
CONTACT = 0.16
HEAD_CONTACT = 0.30  # gate contact distance from Activ
HEAD_END = 0.53      # gate poly head end, past Activ
TRACK_FIRST = 1.0    # first channel track, from the Activ edge
TRACK_PITCH = 0.6
ISLAND_GAP = 0.6
STACK_GAP = 0.7
TAP_GAP = 0.9
COLUMN_PITCH = 0.8
BUS_WIDTH = 0.38
BUS_PITCH = 0.6
MARGIN = 0.6

GLOBAL_NETS = ["VSS", "VDD", "EN", "ENB", "CLAMP", "CLAMPB", "VPRE", "VPREP", "SN", "SP", "VREF", "DP", "DN",
               "VBN2", "VBC", "NB"]
SUMMER_NETS = ["SUMN", "LP", "X1", "X2"]
PORTS = set(GLOBAL_NETS) | {"SUMN"}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("synarray")
layer_index = {}
cell_cache = {}


def layer(spec):
    if spec not in layer_index:
        layer_index[spec] = layout.layer(*spec)
    return layer_index[spec]


def nm(value):
    return int(round(value * 1000))


def rect(spec, x1, y1, x2, y2):
    top.shapes(layer(spec)).insert(pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def label(spec, text, x, y):
    top.shapes(layer(LABEL[spec])).insert(pya.Text(text, pya.Trans(pya.Point(nm(x), nm(y)))))


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cell_cache:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"PCell {name} {params} not available")
        cell_cache[key] = cell
    return cell_cache[key]


def place(cell, x, y):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Point(nm(x), nm(y)))))
    box = cell.bbox()
    return (x + box.left / 1000, y + box.bottom / 1000, x + box.right / 1000, y + box.top / 1000)


def via1(x, y):
    h = PAD / 2
    rect(METAL1, x - h, y - h, x + h, y + h)
    rect(VIA1, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    rect(METAL2, x - h, y - h, x + h, y + h)


def via2(x, y):
    h = PAD / 2
    rect(METAL2, x - h, y - h, x + h, y + h)
    rect(VIA2, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    rect(METAL3, x - h, y - h, x + h, y + h)


def union(boxes):
    boxes = list(boxes)
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


# devices

class Island:
    """One PCell of equal fingers; adjacent fingers share the strip between them."""

    def __init__(self, kind, width, length, gates, strips, gap=ISLAND_GAP):
        self.kind = kind
        self.width = width
        self.length = length
        self.gates = gates
        self.strips = strips
        self.gap = gap
        if kind in ("n", "p"):
            assert len(strips) == len(gates) + 1
            self.size = len(gates) * (length + 0.38) + 0.30
        else:
            self.size = 1.0

    def cell(self):
        if self.kind == "ntap":
            return pcell("ntap1", w="1u", l=f"{self.width:g}u")
        name = "nmosHV" if self.kind == "n" else "pmosHV"
        fingers = len(self.gates)
        return pcell(name, w=f"{self.width * fingers:g}u", l=f"{self.length:g}u", ng=str(fingers))

    def terminals(self, x):
        if self.kind == "ntap":
            return [], [(x + 0.5, self.strips[0])]
        pitch = self.length + 0.38
        gates = [(x + 0.34 + k * pitch + self.length / 2, net) for k, net in enumerate(self.gates)]
        strips = [(x + 0.15 + k * pitch, net) for k, net in enumerate(self.strips)]
        return gates, strips


def dummy(width, length):
    return Island("n", width, length, ["VSS"], ["VSS", "VSS"])


class Row:
    def __init__(self, name, islands):
        self.name = name
        self.islands = islands
        self.height = max(island.width for island in islands)
        self.size = sum(island.size for island in islands) + sum(island.gap for island in islands[1:])
        self.nets = {"up": [], "down": []}
        for island in islands:
            for net in island.gates:
                if island.kind != "ntap" and net not in self.nets["up"]:
                    self.nets["up"].append(net)
            for net in island.strips:
                if net not in self.nets["down"]:
                    self.nets["down"].append(net)

    def reach(self, side):
        count = len(self.nets[side])
        return TRACK_FIRST + TRACK_PITCH * (count - 1) + PAD / 2 if count else 0.9


class Tap:
    def __init__(self, kind, net):
        self.kind = kind
        self.net = net
        self.height = 1.0


class Block:
    """A column of rows and tap strips with its own Metal3 columns."""

    def __init__(self, name, x0, items):
        self.name = name
        self.x0 = x0
        self.items = items
        rows = [item for item in items if isinstance(item, Row)]
        self.width = max(row.size for row in rows) + 2 * MARGIN
        self.tracks = {}
        self.attach = {}
        self.cells = {}

    def track(self, key, net, y, x):
        entry = self.tracks.setdefault((key, net), [y, x, x])
        entry[1] = min(entry[1], x)
        entry[2] = max(entry[2], x)
        refs = self.attach.setdefault(net, [])
        if ("track", (key, net)) not in refs:
            refs.append(("track", (key, net)))

    def draw(self, y0, bus_y):
        y = y0
        for index, item in enumerate(self.items):
            if isinstance(item, Tap):
                y += TAP_GAP
                self.draw_tap(item, y)
                y += item.height + TAP_GAP
            else:
                y += item.reach("down")
                self.draw_row(item, f"{index}", y)
                y += item.height + item.reach("up") + STACK_GAP
        self.top = y
        self.draw_columns(bus_y)
        return y

    def draw_tap(self, tap, y):
        x1 = self.x0 + MARGIN
        length = self.width - 2 * MARGIN
        name = "ptap1" if tap.kind == "ptap" else "ntap1"
        box = place(pcell(name, w=f"{length:g}u", l="1u"), x1, y)
        self.cells.setdefault(tap.kind, []).append(box)
        self.attach.setdefault(tap.net, []).append(("tap", y + 0.5))

    def draw_row(self, row, key, y):
        x = self.x0 + MARGIN
        boxes, heads, pmos, ntaps = [], [], [], []
        up = {net: y + row.height + TRACK_FIRST + TRACK_PITCH * k for k, net in enumerate(row.nets["up"])}
        down = {net: y - TRACK_FIRST - TRACK_PITCH * k for k, net in enumerate(row.nets["down"])}
        for number, island in enumerate(row.islands):
            if number:
                x += island.gap
            box = place(island.cell(), x, y)
            boxes.append(box)
            if island.kind == "p":
                pmos.append(box)
            if island.kind == "ntap":
                ntaps.append(box)
            gates, strips = island.terminals(x)
            top_edge = y + island.width
            h = PAD / 2

            # gate heads and stubs, all towards the upper channel
            for gx, net in gates:
                half = island.length / 2
                rect(GATPOLY, gx - half, top_edge, gx + half, top_edge + HEAD_END)
                heads.append((gx - half, top_edge, gx + half, top_edge + HEAD_END))
                c = top_edge + HEAD_CONTACT
                rect(CONT, gx - CONTACT / 2, c, gx + CONTACT / 2, c + CONTACT)
                ty = up[net]
                rect(METAL1, gx - h, c - 0.05, gx + h, ty + h)
                via1(gx, ty)
                self.track(key + "u", net, ty, gx)

            # source and drain strips, all towards the lower channel
            for sx, net in strips:
                ty = down[net]
                rect(METAL1, sx - h, ty - h, sx + h, y + 0.3)
                via1(sx, ty)
                self.track(key + "d", net, ty, sx)
            x += island.size

        # One oxide over the row, run to the block edges so that it merges with
        # the next slice's (TGO.e), and one implant and well over its PMOS.
        outline = union(boxes + [grow(head, 0.34) for head in heads])
        rect(THICKOX, self.x0, outline[1] - 0.05, self.x0 + self.width, outline[3] + 0.05)
        if pmos:
            activ = union([grow(b, -0.62) for b in pmos])
            rect(PSD, *grow(activ, 0.18, 0.40))
            rect(NWELL, *union(pmos + [grow(b, 0.38) for b in ntaps]))
        self.cells.setdefault("pmos", []).extend(pmos)

    def draw_columns(self, bus_y):
        shared = {net for net in self.attach if net in bus_y}
        nets = [net for net in self.attach if net in shared or len(self.attach[net]) > 1]
        self.columns = {}
        for k, net in enumerate(nets):
            x = self.x0 + MARGIN + 0.2 + COLUMN_PITCH * k
            self.columns[net] = x
            ys = []
            for kind, ref in self.attach[net]:
                if kind == "track":
                    entry = self.tracks[ref]
                    entry[1] = min(entry[1], x)
                    entry[2] = max(entry[2], x)
                    ys.append(entry[0])
                    via2(x, entry[0])
                else:
                    ys.append(ref)
                    via1(x, ref)
                    rect(METAL2, x - 0.3, ref - PAD / 2, x + 0.3, ref + PAD / 2)
                    via2(x, ref)
            if net in bus_y:
                ys.append(bus_y[net])
                via2(x, bus_y[net])
            ys = sorted(set(ys))
            rect(METAL3, x - PAD / 2, ys[0] - PAD / 2, x + PAD / 2, ys[-1] + PAD / 2)

        # tracks last, once the columns have stretched them
        for (key, net), (ty, x1, x2) in self.tracks.items():
            if x2 - x1 < 0.4:
                x1, x2 = (x1 + x2) / 2 - 0.2, (x1 + x2) / 2 + 0.2
            rect(METAL2, x1 - PAD / 2, ty - PAD / 2, x2 + PAD / 2, ty + PAD / 2)


# synapse slice

def slice_items(i):
    vin, vw, ta, tb = f"VIN{i}", f"VW{i}", f"TA{i}", f"TB{i}"
    d1, d2, d9 = f"D1_{i}", f"D2_{i}", f"D9_{i}"

    pair_b = Row("pair_b", [
        dummy(2, 4),
        Island("n", 2, 4, ["VREF", vin, vin, "VREF"], ["DN", tb, "DP", tb, "DN"]),
        dummy(2, 4),
    ])
    pair_a = Row("pair_a", [
        dummy(2, 4),
        Island("n", 2, 4, [vin, "VREF", "VREF", vin], ["DN", ta, "DP", ta, "DN"]),
        dummy(2, 4),
    ])

    # 1:4 tail mirrors, diode unit in the middle
    tails = Row("tails", [
        Island("n", 6, 2, [d2, d2], [ta, "VSS", ta]),
        Island("n", 6, 2, [d2], [d2, "VSS"]),
        Island("n", 6, 2, [d2, d2], [ta, "VSS", ta]),
        Island("n", 6, 2, [d9, d9], [tb, "VSS", tb], gap=1.0),
        Island("n", 6, 2, [d9], [d9, "VSS"]),
        Island("n", 6, 2, [d9, d9], [tb, "VSS", tb]),
    ])

    # NMOS converter and switches, then the PMOS branch in its own well. The
    # 1.5 um gap keeps the NMOS Activ clear of the well (NW.d1), and the 1.6 um
    # gap keeps the well tap clear of the PMOS implant.
    converter = Row("converter", [
        Island("n", 1, 7, [vw], [d1, "SN"]),
        Island("n", 1, 1, ["CLAMP", "CLAMP"], [d2, "VPRE", d9], gap=1.0),
        Island("p", 4, 2, [d1, d1], [d1, "VDD", d2], gap=1.5),
        Island("p", 1, 1, ["CLAMPB"], [d1, "VPREP"]),
        Island("p", 1.72, 4, [vw], [d9, "SP"]),
        Island("ntap", 4, 1, [], ["VDD"], gap=1.6),
    ])

    # mirror-gate bleeds, sharing their VSS strip
    bleeds = Row("bleeds", [Island("n", 0.5, 5, ["VPRE", "VPRE"], [d2, "VSS", d9])])

    return [Tap("ptap", "VSS"), pair_b, pair_a, Tap("ptap", "VSS"), tails, bleeds, Tap("ptap", "VSS"), converter]


# summer, NMOS stack and PMOS stack side by side

def summer_n_items():
    sinks = Row("sinks", [
        Island("n", 10, 4, ["NB"] * 8, ["DP", "VSS", "DN", "VSS", "DP", "VSS", "DN", "VSS", "DP"]),
    ])

    # M1 (A) and M2 (B) in A BB AA BB AA BB A
    a1 = lambda: Island("n", 10, 1, ["VBN2"], ["DP", "LP"])
    a2 = lambda: Island("n", 10, 1, ["VBN2"] * 2, ["DP", "LP", "DP"])
    b2 = lambda: Island("n", 10, 1, ["VBN2"] * 2, ["DN", "SUMN", "DN"])
    cascodes = Row("cascodes", [
        a1(), b2(), a2(), b2(), a2(), b2(), a1(),
        Island("n", 1, 1, ["ENB", "ENB"], ["DP", "VSS", "DN"], gap=1.0),
    ])
    return [Tap("ptap", "VSS"), sinks, cascodes, Tap("ptap", "VSS")]


def summer_p_items():
    # M3 (A) and M5 (B) share VDD strips in ABBA order
    mirror_strips = ["X1", "VDD", "X2", "VDD"] * 3 + ["X1"]
    mirror = Row("mirror", [
        Island("p", 10, 2, ["LP"] * 12, mirror_strips),
    ])

    # M4 (A) and M6 (B) in A BB AA BB AA BB AA BB A
    c1 = lambda: Island("p", 10, 1, ["VBC"], ["X1", "LP"])
    c2 = lambda: Island("p", 10, 1, ["VBC"] * 2, ["X1", "LP", "X1"])
    d2 = lambda: Island("p", 10, 1, ["VBC"] * 2, ["X2", "SUMN", "X2"])
    pcascodes = Row("pcascodes", [
        c1(), d2(), c2(), d2(), c2(), d2(), c2(), d2(), c1(),
        Island("p", 1, 1, ["EN", "EN"], ["LP", "VDD", "X1"], gap=1.0),
        Island("p", 1, 1, ["EN"], ["X2", "VDD"]),
    ])
    return [mirror, Tap("ntap", "VDD"), pcascodes]


# assembly

blocks = []
x = 0.0
for i in range(8):
    block = Block(f"slice{i}", x, slice_items(i))
    blocks.append(block)
    x += block.width
summer_n = Block("summer_n", x + 1.0, summer_n_items())
# 2 um between the stacks keeps the NMOS Activ clear of the PMOS well (NW.d1)
summer_p = Block("summer_p", summer_n.x0 + summer_n.width + 2.0, summer_p_items())
blocks += [summer_n, summer_p]
right = summer_p.x0 + summer_p.width

# the summer's own nets run only under the summer
buses = [(net, 0.0, right) for net in GLOBAL_NETS]
buses += [(net, summer_n.x0, right) for net in SUMMER_NETS]
bus_y = {net: 0.6 + BUS_PITCH * k for k, (net, _, _) in enumerate(buses)}
stack_y = max(bus_y.values()) + 0.8

for block in blocks:
    block.draw(stack_y, bus_y)

# the summer's PMOS rows and the tap between them share one well
rect(NWELL, *union(summer_p.cells["pmos"] + summer_p.cells["ntap"]))

for net, x1, x2 in buses:
    y = bus_y[net]
    rect(METAL2, x1, y - BUS_WIDTH / 2, x2, y + BUS_WIDTH / 2)
    if net in PORTS:
        label(METAL2, net, x1 + 0.5, y)

# per-synapse ports
for i, block in enumerate(blocks[:8]):
    for name in (f"VIN{i}", f"VW{i}"):
        key = next(k for k in block.tracks if k[1] == name)
        ty, x1, x2 = block.tracks[key]
        if name in block.columns:
            label(METAL3, name, block.columns[name], ty)
        else:
            label(METAL2, name, (x1 + x2) / 2, ty)

box = top.dbbox()
print(f"synarray: {box.width():.2f} x {box.height():.2f} um = {box.area():.0f} um2, bounding box {box}")
layout.write(OUT)
