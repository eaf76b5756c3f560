# Summing amplifier layout: rppd array and Miller capacitor under NMOS rows, PMOS pair and bias rows above
import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__))); import draw
import pya

OUT = globals().get("out", "build/gds/sumamp.gds")

H = draw.PAD / 2
HEAD_CONTACT = 0.30
HEAD_END = 0.53
TRACK_FIRST = 1.0
TRACK_PITCH = 0.6
STACK_GAP = 0.7
TAP_GAP = 0.9
ISLAND_GAP = 0.6
COLUMN_PITCH = 0.8
RES_PITCH = 1.36
RES_WIDE_PITCH = 1.9
POLYRES = (128, 0)

canvas = draw.Canvas("sumamp")
tracks = {}      # (channel, net) -> [y, x1, x2]
attach = {}      # net -> list of ("track", key) or ("tap", y)
boxes = {}       # group name -> list of boxes for wells, implants and fill exclusion


def track(channel, net, y, x):
    key = (channel, net)
    entry = tracks.setdefault(key, [y, x, x])
    entry[1], entry[2] = min(entry[1], x), max(entry[2], x)
    refs = attach.setdefault(net, [])
    if ("track", key) not in refs:
        refs.append(("track", key))


def channel_y(nets, edge, sign):
    return {net: edge + sign * (TRACK_FIRST + TRACK_PITCH * k) for k, net in enumerate(nets)}


def reach(nets):
    return TRACK_FIRST + TRACK_PITCH * (len(nets) - 1) + H if nets else 0.9


class Island:
    def __init__(self, kind, width, length, gates, strips, ties=(), gap=ISLAND_GAP):
        assert len(strips) == len(gates) + 1
        self.kind, self.width, self.length = kind, width, length
        self.gates, self.strips, self.ties, self.gap = gates, strips, set(ties), gap
        self.pitch = length + 0.38
        self.size = len(gates) * self.pitch + 0.30

    def stubbed(self, k):
        """A strip between two tied dummies, or at the end beside one, carries no stub."""
        neighbours = [f for f in (k - 1, k) if 0 <= f < len(self.gates)]
        return any(f not in self.ties for f in neighbours)


class Row:
    def __init__(self, name, islands, x0=0.0):
        self.name, self.islands, self.x0 = name, islands, x0
        self.height = max(island.width for island in islands)
        self.up, self.down = [], []
        for island in islands:
            for k, net in enumerate(island.gates):
                if k not in island.ties and net not in self.up:
                    self.up.append(net)
            for k, net in enumerate(island.strips):
                if island.stubbed(k) and net not in self.down:
                    self.down.append(net)

    def draw(self, y):
        x = self.x0
        up = channel_y(self.up, y + self.height, 1)
        down = channel_y(self.down, y, -1)
        placed = []
        for number, island in enumerate(self.islands):
            if number:
                x += island.gap
            name = "nmosHV" if island.kind == "n" else "pmosHV"
            fingers = len(island.gates)
            cell = canvas.pcell(name, w=f"{island.width * fingers:g}u", l=f"{island.length:g}u", ng=str(fingers))
            placed.append((island, canvas.place(cell, x, y)))
            edge = y + island.width
            contact = edge + HEAD_CONTACT + draw.CONTACT / 2
            c = draw.CONTACT / 2
            for k, net in enumerate(island.gates):
                gx = x + 0.34 + k * island.pitch + island.length / 2
                canvas.rect(draw.GATPOLY, gx - island.length / 2, edge, gx + island.length / 2, edge + HEAD_END)
                canvas.rect(draw.CONT, gx - c, contact - c, gx + c, contact + c)
                canvas.rect(draw.METAL1, gx - H, contact - c - 0.05, gx + H, contact + c + 0.05)
                if k in island.ties:
                    left, right = x + 0.15 + k * island.pitch, x + 0.15 + (k + 1) * island.pitch
                    canvas.rect(draw.METAL1, left - H, contact - c - 0.05, right + H, contact + c + 0.05)
                    for sx in (left, right):
                        canvas.rect(draw.METAL1, sx - 0.08, edge - 0.3, sx + 0.08, contact)
                else:
                    ty = up[net]
                    canvas.rect(draw.METAL1, gx - H, contact, gx + H, ty + H)
                    canvas.via(gx, ty, 1, 2)
                    track(self.name + "u", net, ty, gx)
            for k, net in enumerate(island.strips):
                if not island.stubbed(k):
                    continue
                sx = x + 0.15 + k * island.pitch
                ty = down[net]
                canvas.rect(draw.METAL1, sx - H, ty - H, sx + H, y + 0.3)
                canvas.via(sx, ty, 1, 2)
                track(self.name + "d", net, ty, sx)
            x += island.size
        self.right = x
        pmos = [box for island, box in placed if island.kind == "p"]
        if pmos:
            activ = draw.union([draw.grow(box, -0.62) for box in pmos])
            canvas.rect(draw.PSD, *draw.grow(activ, 0.18, 0.40))
        return [box for _, box in placed]


# rppd array: input degeneration, feedback and nulling resistors in one row,
# a dummy segment at each end and between the groups
segments = [
    ("dummy", 29.0), ("RS1A", 29.0), ("RS2A", 29.0), ("RS2B", 29.0), ("RS1B", 29.0),
    ("dummy", 29.9), ("RF1", 29.9), ("RF2", 29.9), ("RF3", 29.9), ("RF4", 29.9),
    ("dummy", 30.0), ("RZ1", 30.0), ("RZ2", 30.0), ("dummy", 30.0),
]
links = [("RS1A", "RS1B", "top"), ("RS2A", "RS2B", "top"), ("RF1", "RF2", "top"), ("RF2", "RF3", "bottom"),
         ("RF3", "RF4", "top"), ("RZ1", "RZ2", "top")]
terminals = [("RS1A", "TAILP"), ("RS2A", "TAILP"), ("RS2B", "S2"), ("RS1B", "S1"), ("RF1", "FB"), ("RF4", "SUMN"),
             ("RZ1", "D1"), ("RZ2", "CZ")]

bottom_nets = []
for _, net in terminals:
    if net not in bottom_nets:
        bottom_nets.append(net)
TAP0_Y = 0.0
res_bottom_head = TAP0_Y + 1.0 + TAP_GAP + reach(bottom_nets)
RES_Y = res_bottom_head + 0.28
seg_x = {}
dummies = []
x = -RES_PITCH
previous = None
for name, length in segments:
    # Where the length changes, SalBlock would sit 0.16 um from the neighbour's head poly
    # (Sal.d 0.2), so the markers are parted by a full SalBlock space (Sal.b 0.42) instead
    x += RES_PITCH if previous in (None, length) else RES_WIDE_PITCH
    previous = length
    canvas.place(canvas.pcell("rppd", w="1u", l=f"{length:g}u", b="0"), x, RES_Y)
    if name == "dummy":
        dummies.append((x, length))
    else:
        seg_x[name] = (x, length)
res_right = x + 1.0
res_top = RES_Y + max(length for _, length in segments) + 0.43


def head_y(name, end):
    x, length = seg_x[name]
    return RES_Y - 0.28 if end == "bottom" else RES_Y + length + 0.28


for a, b, end in links:
    xa, xb = seg_x[a][0], seg_x[b][0]
    y = head_y(a, end)
    if abs(xb - xa) < RES_PITCH * 1.5:
        canvas.rect(draw.METAL1, xa + 0.02, y - 0.15, xb + 0.98, y + 0.15)
    else:
        canvas.via(xa + 0.5, y, 1, 2)
        canvas.via(xb + 0.5, y, 1, 2)
        canvas.rect(draw.METAL2, xa + 0.5 - H, y - H, xb + 0.5 + H, y + H)

res_channel = channel_y(bottom_nets, res_bottom_head - 0.15, -1)
for name, net in terminals:
    x = seg_x[name][0] + 0.5
    ty = res_channel[net]
    canvas.rect(draw.METAL1, x - H, ty - H, x + H, res_bottom_head)
    canvas.via(x, ty, 1, 2)
    track("res", net, ty, x)

# Miller capacitor right of the array, top plate CZ, bottom plate OUT
CAP = 34.0
cap_x = res_right + 4.0
cap_y = res_channel["CZ"] - 1.5
canvas.place(canvas.pcell("cmim", w=f"{CAP:g}u", l=f"{CAP:g}u"), cap_x, cap_y)
land_x = cap_x - 2.4
cz_y = res_channel["CZ"]
canvas.top_plate(land_x, cz_y, cap_x + 2.0)
track("res", "CZ", cz_y, land_x)

# dummy segments to the substrate strips below and above
TAP1_Y = max(res_top, cap_y + CAP + 0.6) + 2.0
for x, length in dummies:
    canvas.rect(draw.METAL1, x + 0.5 - H, TAP0_Y + 0.5, x + 0.5 + H, RES_Y - 0.13)
    canvas.rect(draw.METAL1, x + 0.5 - H, RES_Y + length + 0.13, x + 0.5 + H, TAP1_Y + 0.5)

out_y = TAP1_Y - 1.0
canvas.via(land_x, out_y, 2, 5, pad=0.62)
canvas.rect(draw.METAL5, land_x - 0.31, out_y - 0.31, cap_x + 1.0, out_y + 0.31)
canvas.rect(draw.METAL5, cap_x, cap_y, cap_x + 1.0, out_y + 0.31)
track("top", "OUT", out_y, land_x)
block_right = cap_x + CAP + 0.6

# transistor rows
drive = Row("drive", [
    Island("n", 1, 1, ["ENB", "ENB"], ["TAILP", "VSS", "D2"]),
    Island("n", 1, 1, ["ENB"], ["D1", "VSS"]),
    Island("n", 10, 2, ["D1", "D1"], ["VSS", "OUT", "VSS"], gap=cap_x + 8.0 - 6.0),
])
mirror_a = Row("mirror_a", [Island("n", 1, 16, ["D2", "D2"], ["D2", "VSS", "D1"])])
mirror_b = Row("mirror_b", [Island("n", 1, 16, ["D2", "D2"], ["D1", "VSS", "D2"])])
pair_a = Row("pair_a", [
    Island("p", 6, 2, ["D1", "VREF", "S1"], ["D1", "D1", "S1", "S1"], ties=(0, 2)),
    Island("p", 6, 2, ["S2", "SUMN", "D2"], ["S2", "S2", "D2", "D2"], ties=(0, 2)),
], x0=4.0)
pair_b = Row("pair_b", [
    Island("p", 6, 2, ["D2", "SUMN", "S2"], ["D2", "D2", "S2", "S2"], ties=(0, 2)),
    Island("p", 6, 2, ["S1", "VREF", "D1"], ["S1", "S1", "D1", "D1"], ties=(0, 2)),
], x0=4.0)
# reference, class-A source and tail in one row: reference and tail at the ends
bias_strips = ["IB"] + ["VDD" if k % 2 else "OUT" for k in range(1, 16)] + ["TAILP"]
bias = Row("bias", [
    Island("p", 8, 1, ["IB"] * 16, bias_strips),
    Island("p", 1, 1, ["EN"], ["IB", "VDD"], gap=1.0),
], x0=4.0)

pair_right = pair_a.x0 + sum(i.size for i in pair_a.islands) + ISLAND_GAP
stack = [("tap", "ptap", "VSS", 0.0, block_right), drive, mirror_a, mirror_b,
         ("tap", "ptap", "VSS", 0.0, block_right), pair_a, ("tap", "ntap", "TAILP", pair_a.x0, pair_right),
         pair_b, bias, ("tap", "ntap", "VDD", 0.0, block_right)]
taps = [("ptap", "VSS", TAP0_Y, 0.0, block_right)]
tap_x = {}
rows = {}
y = TAP1_Y
first = True
for item in stack:
    if isinstance(item, tuple):
        if not first:
            y += TAP_GAP
        taps.append((item[1], item[2], y, item[3], item[4]))
        y += 1.0 + TAP_GAP
    else:
        y += reach(item.down)
        rows[item.name] = (y, item.draw(y))
        y += item.height + reach(item.up) + STACK_GAP
    first = False

stack_bottom = rows["drive"][0] - reach(drive.down)
canvas.rect(draw.THICKOX, -0.8, stack_bottom + 0.2, block_right + 0.8, y - 1.0 - 2 * TAP_GAP)

for kind, net, ty, x1, x2 in taps:
    canvas.place(canvas.pcell(kind + "1", w=f"{x2 - x1:g}u", l="1u"), x1, ty)
    attach.setdefault(net, []).append(("tap", ty + 0.5))
    tap_x[ty + 0.5] = x1

# wells: the pair on its tail, the bias row on VDD
pair_boxes = rows["pair_a"][1] + rows["pair_b"][1]
canvas.rect(draw.NWELL, *draw.union(pair_boxes))
bias_boxes = rows["bias"][1]
vdd_tap = taps[-1][2]
canvas.rect(draw.NWELL, min(b[0] for b in bias_boxes), min(b[1] for b in bias_boxes), block_right + 0.24,
            vdd_tap + 1.24)

# Metal3 columns left of everything, one a net that has more than one piece
columns = {}
nets = [net for net in attach if len(attach[net]) > 1]
for k, net in enumerate(nets):
    x = -1.0 - COLUMN_PITCH * k
    columns[net] = x
    ys = []
    for kind, ref in attach[net]:
        if kind == "track":
            entry = tracks[ref]
            entry[1] = min(entry[1], x)
            ys.append(entry[0])
            canvas.via(x, entry[0], 2, 3)
        else:
            ys.append(ref)
            canvas.rect(draw.METAL1, x - H, ref - H, tap_x[ref] + 0.5, ref + H)
            canvas.via(x, ref, 1, 3, pad=0.4)
    canvas.rect(draw.METAL3, x - H, min(ys) - H, x + H, max(ys) + H)

for (channel, net), (ty, x1, x2) in tracks.items():
    if x2 - x1 < 0.4:
        x1, x2 = (x1 + x2) / 2 - 0.2, (x1 + x2) / 2 + 0.2
    canvas.rect(draw.METAL2, x1 - H, ty - H, x2 + H, ty + H)

# ports
PORTS = ["VDD", "VSS", "VREF", "SUMN", "OUT", "FB", "IB", "EN", "ENB"]
for net in PORTS:
    key = next((k for k in tracks if k[1] == net), None)
    if key:
        ty, x1, x2 = tracks[key]
        canvas.label(draw.METAL2, net, x2, ty)
    else:
        ty = next(t[2] for t in taps if t[1] == net)
        canvas.label(draw.METAL1, net, 1.0, ty + 0.5)


def nofill(box):
    """Fill exclusion over a matched group, the Activ part holed round the poly."""
    canvas.nofill_holed(box, (draw.GATPOLY, POLYRES))


nofill((-0.2, RES_Y - 0.6, res_right + 0.2, res_top + 0.2))
nofill(draw.grow(draw.union(pair_boxes), 0.0, 1.0))
nofill(draw.grow(draw.union(rows["mirror_a"][1] + rows["mirror_b"][1]), 0.0, 1.0))
canvas.write(OUT)
