# Synapse array layout: eight synapse slices in a row and the summer, buses over the devices
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw
from draw import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, METALS, NWELL, PSD, THICKOX, VIAS,
                  CUT, PAD, union)

OUT = globals().get("out", "build/gds/synarray.gds")

cv = draw.Canvas("synarray")

WIRE = 0.3        # bus and strap width, below the wide-metal threshold of 0.39 um
TRACK = 0.6       # bus pitch
STACK_PAD = 0.38  # lone pad inside a via stack, large enough for the Metal2 to Metal5 minimum area
HEAD = 0.53       # gate head past Activ
HEAD_CONTACT = 0.38  # contact centre past Activ

SLICE_WIDTH = 36.6


# primitives

def box(layer, x1, y1, x2, y2):
    cv.rect(layer, x1, y1, x2, y2)


def hwire(metal, x1, x2, y, width=WIRE):
    box(metal, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(metal, x, y1, y2, width=WIRE):
    box(metal, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def stack(x, y, low, high):
    """Via stack; the end pads join wires, the pads between stand alone."""
    for level in range(low, high + 1):
        size = PAD if level in (low, high) else STACK_PAD
        box(METALS[level - 1], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for level in range(low, high):
        box(VIAS[level - 1], x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def label(metal, net, x, y):
    cv.label(metal, net, x, y)


def riser(x, y, target, high):
    """Metal1 point up by Via1, a Metal2 run to the target line, and a stack on to Metal high."""
    stack(x, y, 1, 2)
    if abs(target - y) > 1e-6:
        vwire(METAL2, x, y, target, width=PAD if abs(target - y) > 0.25 else STACK_PAD)
    stack(x, target, 2, high)


# devices

class Island:
    """One PCell of equal fingers in one diffusion; neighbouring fingers share the strip between them."""

    def __init__(self, kind, width, length, gates, strips):
        assert len(strips) == len(gates) + 1
        self.kind = kind
        self.w = width
        self.l = length
        self.gates = gates
        self.strips = strips
        self.pitch = length + 0.38
        self.size = len(gates) * self.pitch + 0.30

    def place(self, x, y):
        self.x, self.y = x, y
        fingers = len(self.gates)
        name = "nmosHV" if self.kind == "n" else "pmosHV"
        cell = cv.pcell(name, w=f"{round(self.w * fingers, 3):g}u", l=f"{self.l:g}u", ng=str(fingers))
        cv.place(cell, x, y)
        return self

    @property
    def top(self):
        return self.y + self.w

    @property
    def right(self):
        return self.x + self.size

    def box(self):
        return (self.x, self.y, self.right, self.top)

    def gx(self, k):
        return self.x + 0.34 + k * self.pitch + self.l / 2

    def sx(self, k):
        return self.x + 0.15 + k * self.pitch

    def head(self, k, side):
        """Gate head with one contact on the top or bottom side; returns the contact centre."""
        half = self.l / 2
        x = self.gx(k)
        if side == "top":
            box(GATPOLY, x - half, self.top, x + half, self.top + HEAD)
            y = self.top + HEAD_CONTACT
        else:
            box(GATPOLY, x - half, self.y - HEAD, x + half, self.y)
            y = self.y - HEAD_CONTACT
        box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        box(METAL1, x - 0.18, y - 0.13, x + 0.18, y + 0.13)
        return x, y

    def bar(self, fingers, side, x1=None, x2=None):
        """Heads on the given fingers joined by one Metal1 bar; returns the bar's centre line."""
        points = [self.head(k, side) for k in fingers]
        y = points[0][1]
        left = min(p[0] for p in points) - 0.18 if x1 is None else x1
        right = max(p[0] for p in points) + 0.18 if x2 is None else x2
        box(METAL1, left, y - 0.13, right, y + 0.13)
        return y

    def extend(self, k, y):
        """Strip k's Metal1 run on to y, outside the Activ."""
        x = self.sx(k)
        box(METAL1, x - 0.08, min(y, self.y), x + 0.08, max(y, self.top))

    def via(self, k, y, high=2):
        stack(self.sx(k), y, 1, high)


def bridge(lower, upper, k):
    """Poly across the gap between two rows for finger k of both, with a contact in the middle."""
    x = lower.gx(k)
    half = lower.l / 2
    box(GATPOLY, x - half, lower.top, x + half, upper.y)
    y = (lower.top + upper.y) / 2
    box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    return x, y


def ptap(x, y, width, height):
    cell = cv.pcell("ptap1", w=f"{width:g}u", l=f"{height:g}u")
    return cv.place(cell, x, y)


def ntap(x, y, width, height):
    cell = cv.pcell("ntap1", w=f"{width:g}u", l=f"{height:g}u")
    return cv.place(cell, x, y)


# vertical plan of a slice (um from its bottom)

# Facing gate heads of a mirror and a pair row need 1.26 um between their Activ. The two pair rows
# keep 0.7 um, enough for the VIN bridges' contacts and the Metal1 bar between them.
TAP_A = 0.0
MIRROR_A = TAP_A + 1.65
ROW_1 = MIRROR_A + 3 + 1.26
ROW_2 = ROW_1 + 2 + 0.7
MIRROR_B = ROW_2 + 2 + 1.26
TAP_B = MIRROR_B + 3 + 0.65
CONV_N = TAP_B + 1 + 0.65
CONV_P = CONV_N + 1 + 1.3

MIDDLE = (ROW_1 + 2 + ROW_2) / 2
BAND = {k: MIDDLE + TRACK * k for k in range(-4, 5)}
SHIELDS = [BAND[k] for k in (-4, -2, 0, 2, 4)]
DN_LINES = [BAND[-3], BAND[1]]
DP_LINES = [BAND[-1], BAND[3]]
VREF_LINES = [BAND[-4] - TRACK, BAND[4] + TRACK]

VSS_A = TAP_A + 0.5
VSS_B = TAP_B + 0.5
BUS = {
    "SN": VSS_B + 0.8,
    "CLAMP": VSS_B + 1.4,
    "VPRE": VSS_B + 2.0,
    "CLAMPB": VSS_B + 4.4,
    "VPREP": VSS_B + 5.0,
    "SP": VSS_B + 5.6,
    "VDD": VSS_B + 6.2,
}
LOCAL = {"D2": VSS_B + 2.6, "D9": VSS_B + 3.2, "D1": VSS_B + 3.8}


def draw_slice(i, x0):
    vin, vw, ta, tb = f"VIN{i}", f"VW{i}", f"TA{i}", f"TB{i}"
    edge_left, edge_right = x0 + 0.35, x0 + SLICE_WIDTH - 0.35
    groups = []

    # substrate ties, one beside each tail mirror
    ptap(x0 + 0.3, TAP_A, SLICE_WIDTH - 0.6, 1)
    ptap(x0 + 0.3, TAP_B, SLICE_WIDTH - 0.6, 1)
    for y in (VSS_A, VSS_B):
        for x in (3.0, 9.0, 15.0, 21.0, 27.0, 33.0):
            stack(x0 + x, y, 1, 4)

    # 1:4 tail mirrors, diode halves in the middle of the island and a tied-off dummy at each end
    def mirror(out, diode):
        gates = ["VSS"] + [diode] * 10 + ["VSS"]
        strips = ["VSS", "VSS", out, "VSS", out, "VSS", diode, "VSS", out, "VSS", out, "VSS", "VSS"]
        return Island("n", 3, 2, gates, strips)

    vss_strips = [0, 1, 3, 5, 7, 9, 11, 12]
    tail_strips = [2, 4, 8, 10]
    mirror_x = x0 + (SLICE_WIDTH - mirror(ta, "D2").size) / 2

    mir_a = mirror(ta, "D2").place(mirror_x, MIRROR_A)
    # Both gate bars run the whole slice width, so the dummy ties of TA and TB beside them match.
    y = mir_a.bar(range(1, 11), "top", x1=edge_left - 0.145, x2=edge_right)
    mir_a.extend(6, y)
    stack(edge_left, y, 1, 3)
    d2_bar = y
    for k in (0, 11):
        mir_a.head(k, "bottom")
        box(METAL1, mir_a.gx(k) - 0.18, TAP_A + 0.9, mir_a.gx(k) + 0.18, mir_a.y)
    for k in vss_strips:
        mir_a.extend(k, TAP_A + 0.9)
    ta_bar = mir_a.y + 1.5
    for k in tail_strips:
        mir_a.via(k, ta_bar)

    mir_b = mirror(tb, "D9").place(mirror_x, MIRROR_B)
    y = mir_b.bar(range(1, 11), "bottom", x1=edge_left, x2=edge_right + 0.145)
    mir_b.extend(6, y)
    stack(edge_right, y, 1, 3)
    d9_bar = y
    for k in (0, 11):
        mir_b.head(k, "top")
        box(METAL1, mir_b.gx(k) - 0.18, mir_b.top, mir_b.gx(k) + 0.18, TAP_B + 0.1)
    for k in vss_strips:
        mir_b.extend(k, TAP_B + 0.1)
    tb_bar = mir_b.y + 1.5
    for k in tail_strips:
        mir_b.via(k, tb_bar)
    groups += [mir_a.box(), mir_b.box()]

    # Pairs, two islands a row with a tied-off dummy at each end: A(VIN) B(VREF) | A(VREF) B(VIN) below,
    # and above the same with the tails swapped, B(VIN) A(VREF) | B(VREF) A(VIN). All four devices share
    # one centroid, both pairs keep their DN device in the left island below and in the right one above,
    # and the block is its own mirror image about the gap with TA and TB, DP and DN exchanged.
    island = Island("n", 2, 4, ["VSS"] * 4, ["TA"] * 5).size
    left_x = x0 + (SLICE_WIDTH - 2 * island - 0.6) / 2
    right_x = left_x + island + 0.6
    low_left = Island("n", 2, 4, [ta, vin, "VREF", tb], [ta, ta, "DN", tb, tb]).place(left_x, ROW_1)
    low_right = Island("n", 2, 4, [ta, "VREF", vin, tb], [ta, ta, "DP", tb, tb]).place(right_x, ROW_1)
    high_left = Island("n", 2, 4, [tb, vin, "VREF", ta], [tb, tb, "DP", ta, ta]).place(left_x, ROW_2)
    high_right = Island("n", 2, 4, [tb, "VREF", vin, ta], [tb, tb, "DN", ta, ta]).place(right_x, ROW_2)
    pairs = [low_left, low_right, high_left, high_right]
    groups += [row.box() for row in pairs]

    # VIN gates bridged across the gap, VREF gates and the dummies outside
    ends = [bridge(low_left, high_left, 1), bridge(low_right, high_right, 2)]
    for x, y in ends:
        box(METAL1, x - 0.18, y - 0.13, x + 0.18, y + 0.13)
    box(METAL1, ends[0][0] - 0.18, MIDDLE - 0.13, ends[1][0] + 0.18, MIDDLE + 0.13)
    label(METAL1, vin, (ends[0][0] + ends[1][0]) / 2, MIDDLE)

    for rows, side, line in (([(low_left, 2), (low_right, 1)], "bottom", VREF_LINES[0]),
                             ([(high_left, 2), (high_right, 1)], "top", VREF_LINES[1])):
        heads = [row.head(k, side) for row, k in rows]
        for x, y in heads:
            stack(x, y, 1, 3)
        hwire(METAL3, heads[0][0], heads[1][0], heads[0][1])
        middle = (heads[0][0] + heads[1][0]) / 2
        vwire(METAL3, middle, heads[0][1], line)
        stack(middle, line, 3, 4)

    # Dummies: gate tied to the two strips on its own net. signoff drops a dummy only when its gate,
    # source and drain share one net.
    for row, side in ((low_left, "bottom"), (low_right, "bottom"), (high_left, "top"), (high_right, "top")):
        for k, (a, b) in ((0, (0, 1)), (3, (3, 4))):
            x, y = row.head(k, side)
            row.extend(a, y)
            row.extend(b, y)
            box(METAL1, row.sx(a) - 0.08, y - 0.13, row.sx(b) + 0.08, y + 0.13)

    # drains straight up to their bus lines
    low_left.via(2, DN_LINES[0], 4)
    low_right.via(2, DP_LINES[0], 4)
    high_right.via(2, DN_LINES[1], 4)
    high_left.via(2, DP_LINES[1], 4)

    # Tails on Metal2: each row's own tail straight to its mirror from the inner strip of the island's
    # near end, and the other tail through both rows from a strip of the far end.
    low_y, high_y = ROW_1 + 1, ROW_2 + 1
    runs = []
    for row in (low_left, low_right):
        runs += [("TA", row.sx(1), low_y), ("TB", row.sx(3), low_y)]
    for row in (high_left, high_right):
        runs += [("TB", row.sx(1), high_y), ("TA", row.sx(4), high_y)]
    span = [min(x for _, x, _ in runs), max(x for _, x, _ in runs)]
    for net, x, y in runs:
        stack(x, y, 1, 2)
        vwire(METAL2, x, y, ta_bar if net == "TA" else tb_bar)
    hwire(METAL2, min(span[0], mir_a.sx(2)), max(span[1], mir_a.sx(10)), ta_bar)
    hwire(METAL2, min(span[0], mir_b.sx(2)), max(span[1], mir_b.sx(10)), tb_bar)

    # converter, NMOS row
    bleed = Island("n", 0.5, 5, ["VPRE", "VPRE"], ["D2", "VSS", "D9"]).place(x0 + 0.6, CONV_N)
    switch_n = Island("n", 1, 1, ["CLAMP", "CLAMP"], ["D2", "VPRE", "D9"]).place(x0 + 12.3, CONV_N)
    conv_n = Island("n", 1, 7, [vw], ["D1", "SN"]).place(x0 + 24.0, CONV_N)

    y = bleed.bar([0, 1], "top")
    stack(bleed.gx(0), y, 1, 4)
    bleed.extend(1, TAP_B + 0.9)
    strip_y = bleed.y + bleed.w / 2
    riser(bleed.sx(0), strip_y, LOCAL["D2"], 3)
    riser(bleed.sx(2), strip_y, LOCAL["D9"], 3)

    y = switch_n.bar([0, 1], "top")
    riser(switch_n.gx(0), y, BUS["CLAMP"], 4)
    strip_y = switch_n.y + 0.5
    riser(switch_n.sx(0), strip_y, LOCAL["D2"], 3)
    riser(switch_n.sx(1), strip_y, BUS["VPRE"], 4)
    riser(switch_n.sx(2), strip_y, LOCAL["D9"], 3)

    vw_low = conv_n.head(0, "top")
    riser(conv_n.sx(0), conv_n.y + 0.5, LOCAL["D1"], 3)
    riser(conv_n.sx(1), conv_n.y + 0.5, BUS["SN"], 4)

    # Converter, PMOS row in one well with its tap. The 1:1 mirror M2 M3 M3 M2 is drawn in 2 um
    # fingers, and its end dummies share the diode's D1 on gate and both strips.
    pmir = Island("p", 2, 2, ["D1"] * 6, ["D1", "D1", "VDD", "D2", "VDD", "D1", "D1"]).place(x0 + 0.9, CONV_P)
    switch_p = Island("p", 1, 1, ["CLAMPB"], ["D1", "VPREP"]).place(x0 + 16.1, CONV_P)
    well_tap = ntap(x0 + 20.0, CONV_P, 1, 2)
    conv_p = Island("p", 1.72, 4, [vw], ["D9", "SP"]).place(vw_low[0] - 2.34, CONV_P)
    groups.append(pmir.box())

    y = pmir.bar(range(6), "bottom", x1=pmir.sx(0) - 0.08, x2=pmir.sx(6) + 0.08)
    for k in (0, 1, 5, 6):
        pmir.extend(k, y)
    riser(pmir.gx(1), y, LOCAL["D1"], 3)
    strip_y = pmir.y + 1
    riser(pmir.sx(3), strip_y, LOCAL["D2"], 3)
    for k in (2, 4):
        riser(pmir.sx(k), strip_y, BUS["VDD"], 4)

    x, yh = switch_p.head(0, "bottom")
    riser(x, yh, BUS["CLAMPB"], 4)
    stack(switch_p.sx(0), switch_p.y + 0.5, 1, 3)
    riser(switch_p.sx(1), switch_p.y + 0.5, BUS["VPREP"], 4)

    vw_high = conv_p.head(0, "bottom")
    box(METAL1, vw_low[0] - 0.18, vw_low[1], vw_high[0] + 0.18, vw_high[1])
    label(METAL1, vw, vw_low[0], (vw_low[1] + vw_high[1]) / 2)
    riser(conv_p.sx(0), conv_p.y + conv_p.w / 2, LOCAL["D9"], 3)
    riser(conv_p.sx(1), conv_p.y + conv_p.w / 2, BUS["SP"], 4)
    riser(well_tap[0] + 0.74, CONV_P + 1, BUS["VDD"], 4)

    # The well tap sits between the PMOS groups, so the implant is drawn in two parts.
    for part in ([pmir.box(), switch_p.box()], [conv_p.box()]):
        activ = union(part)
        box(PSD, activ[0] - 0.18, CONV_P - 0.4, activ[2] + 0.18, CONV_P + 2.4)
    box(NWELL, pmir.x - 0.62, CONV_P - 0.62, conv_p.right + 0.62, CONV_P + 2.62)

    # local nets of the converter on Metal3, the mirror gates brought up at the slice edges
    hwire(METAL3, edge_left, switch_n.sx(0), LOCAL["D2"])
    hwire(METAL3, bleed.sx(2), edge_right, LOCAL["D9"])
    hwire(METAL3, pmir.gx(1), conv_n.sx(0), LOCAL["D1"])
    vwire(METAL3, edge_left, d2_bar, LOCAL["D2"])
    vwire(METAL3, edge_right, d9_bar, LOCAL["D9"])

    # shields tied down at both slice edges on Metal5
    for x in (x0 + 1.1, x0 + SLICE_WIDTH - 1.1):
        vwire(METAL5, x, VSS_A, VSS_B)
        for y in [VSS_A, VSS_B] + SHIELDS:
            stack(x, y, 4, 5)

    return groups


# slices

matched = []
for i in range(8):
    matched += draw_slice(i, i * SLICE_WIDTH)
array_right = 8 * SLICE_WIDTH

# summer: every group two rows high as a cross-quad of islands, the lower row's heads below it and the
# upper row's above

ROW_A = 0.75
ROW_B = ROW_A + 10 + 0.6
GAP_MIDDLE = ROW_A + 10.3
SUMMER_BUS = {"LP": 1.7, "SHIELD_LOW": 12.57, "SUMN": 13.17, "SHIELD_HIGH": 13.77, "X1": 15.0, "X2": 17.5}


class Group:
    """Islands in two rows at the same x, Metal2 lines over each row and Metal3 columns through both."""

    def __init__(self, x, lower, upper, slots):
        self.x = x
        self.lower, self.upper = [], []
        for islands, y, store in ((lower, ROW_A, self.lower), (upper, ROW_B, self.upper)):
            cursor = x
            for island in islands:
                store.append(island.place(cursor, y))
                cursor += island.size + 0.6
        self.right = max(island.right for island in self.lower + self.upper)
        self.slots = slots

        # strips to their row's lines
        for islands, y in ((self.lower, ROW_A), (self.upper, ROW_B)):
            for island in islands:
                for k, net in enumerate(island.strips):
                    if net in slots:
                        island.via(k, y + slots[net])
            for net, dy in slots.items():
                hwire(METAL2, self.x + 0.15, self.right - 0.15, y + dy)

        # end dummies, gate tied to the outer strip
        for islands, side in ((self.lower, "bottom"), (self.upper, "top")):
            for island in islands:
                for k, strip in ((0, 0), (len(island.gates) - 1, len(island.gates))):
                    hx, hy = island.head(k, side)
                    island.extend(strip, hy)
                    box(METAL1, min(hx, island.sx(strip)) - 0.18, hy - 0.13, max(hx, island.sx(strip)) + 0.18, hy + 0.13)
        matched.extend(island.box() for island in self.lower + self.upper)

    def gates(self, net, columns, join=None, port=None):
        """Heads of the active fingers, one bar per island below the lower row and above the upper, and a
        Metal3 column per island position; several columns are joined on Metal4 at join."""
        for j, x in enumerate(columns):
            ends = []
            for islands, side in ((self.lower, "bottom"), (self.upper, "top")):
                island = islands[j]
                heads = [island.head(k, side) for k, gate in enumerate(island.gates) if gate == net]
                y = heads[0][1]
                box(METAL1, min(x, heads[0][0]) - 0.18, y - 0.13, max(x, heads[-1][0]) + 0.18, y + 0.13)
                stack(x, y, 1, 3)
                ends.append(y)
            vwire(METAL3, x, ends[0], ends[1])
            if join is not None:
                stack(x, join, 3, 4)
        if join is not None:
            hwire(METAL4, columns[0], columns[-1], join)
        if port:
            label(METAL3, port, columns[0], (ROW_A + ROW_B + 10) / 2)

    def column(self, net, x, lines=()):
        """Metal3 column at x joining the net's line of both rows and the given Metal4 lines."""
        ys = [ROW_A + self.slots[net], ROW_B + self.slots[net]]
        for y in ys:
            stack(x, y, 2, 3)
        for y in lines:
            stack(x, y, 3, 4)
        vwire(METAL3, x, min(ys + list(lines)), max(ys + list(lines)))


def summer_tap(kind, x):
    place = ptap if kind == "p" else ntap
    return place(x, ROW_A, 1, 20.6)


xs = array_right + 1.0
tap_0 = summer_tap("p", xs)

sinks = Group(tap_0[2] + 0.6,
              [Island("n", 10, 4, ["VSS", "NB", "NB", "NB", "NB", "VSS"], ["DP", "DP", "VSS", "DN", "VSS", "DP", "DP"])],
              [Island("n", 10, 4, ["VSS", "NB", "NB", "NB", "NB", "VSS"], ["DN", "DN", "VSS", "DP", "VSS", "DN", "DN"])],
              {"DP": 2.0, "VSS": 5.0, "DN": 8.0})
tap_1 = summer_tap("p", sinks.right + 0.6)


def cascode(drain, source, flip):
    strips = [source, source, drain, source, drain, drain]
    return Island("n", 10, 1, ["VSS", "VBN2", "VBN2", "VBN2", "VSS"], strips[::-1] if flip else strips)


cascodes = Group(tap_1[2] + 0.6,
                 [cascode("LP", "DP", False), cascode("SUMN", "DN", False)],
                 [cascode("SUMN", "DN", True), cascode("LP", "DP", True)],
                 {"DP": 2.0, "LP": 4.0, "DN": 6.0, "SUMN": 8.0})

# power-down switches of the buses
park_n = Island("n", 1, 1, ["ENB", "ENB"], ["DP", "VSS", "DN"]).place(cascodes.right + 0.6, ROW_A + 1.5)

tap_2 = summer_tap("n", park_n.right + 1.9)
mirror_rows = ["X1", "X1", "VDD", "X2", "VDD", "X1", "VDD", "X2", "X2"]
pmirror = Group(tap_2[2] + 1.0,
                [Island("p", 10, 2, ["VDD"] + ["LP"] * 6 + ["VDD"], mirror_rows)],
                [Island("p", 10, 2, ["VDD"] + ["LP"] * 6 + ["VDD"], mirror_rows[::-1])],
                {"X1": 2.0, "VDD": 5.0, "X2": 8.0})
park_p = Island("p", 1, 1, ["EN", "EN"], ["LP", "VDD", "X1"]).place(pmirror.right + 1.0, ROW_A + 1.5)
park_p3 = Island("p", 1, 1, ["EN"], ["X2", "VDD"]).place(park_p.right + 0.6, ROW_A + 1.5)
tap_3 = summer_tap("n", park_p3.right + 1.0)


def pcascode(drain, source):
    return Island("p", 10, 1, ["VDD"] + ["VBC"] * 4 + ["VDD"], [source, source, drain, source, drain, source, source])


pcascodes = Group(tap_3[2] + 1.0,
                  [pcascode("LP", "X1"), pcascode("SUMN", "X2")],
                  [pcascode("SUMN", "X2"), pcascode("LP", "X1")],
                  {"X1": 2.0, "LP": 4.0, "X2": 6.0, "SUMN": 8.0})
summer_right = pcascodes.right


def centre(group):
    return (group.x + group.right) / 2


def island_centres(group):
    return [(island.x + island.right) / 2 for island in group.lower]


# gates
GATE_JOIN = 19.0
sinks.gates("NB", [centre(sinks) - 3.0], port="NB")
cascodes.gates("VBN2", island_centres(cascodes), GATE_JOIN, "VBN2")
pmirror.gates("LP", [centre(pmirror)], SUMMER_BUS["LP"])
pcascodes.gates("VBC", island_centres(pcascodes), GATE_JOIN, "VBC")

# drains and sources
middle = (sinks.x + sinks.right) / 2
sinks.column("DP", middle - 1.0, DP_LINES)
sinks.column("DN", middle + 1.0, DN_LINES)
middle = (cascodes.x + cascodes.right) / 2
cascodes.column("DP", middle - 2.4, DP_LINES)
cascodes.column("DN", middle + 2.4, DN_LINES)
cascodes.column("LP", middle - 1.2, [SUMMER_BUS["LP"]])
cascodes.column("SUMN", middle + 1.2, [SUMMER_BUS["SUMN"]])
middle = (pmirror.x + pmirror.right) / 2
pmirror.column("X1", middle - 1.2, [SUMMER_BUS["X1"]])
pmirror.column("X2", middle + 1.2, [SUMMER_BUS["X2"]])
middle = (pcascodes.x + pcascodes.right) / 2
pcascodes.column("X1", middle - 2.4, [SUMMER_BUS["X1"]])
pcascodes.column("X2", middle + 2.4, [SUMMER_BUS["X2"]])
pcascodes.column("LP", middle - 1.2, [SUMMER_BUS["LP"]])
pcascodes.column("SUMN", middle + 1.2, [SUMMER_BUS["SUMN"]])

hwire(METAL4, cascodes.x, pcascodes.right, SUMMER_BUS["LP"])
hwire(METAL4, cascodes.x, pcascodes.right, SUMMER_BUS["SUMN"])
label(METAL4, "SUMN", pcascodes.right - 1.0, SUMMER_BUS["SUMN"])
for net in ("X1", "X2"):
    hwire(METAL4, pmirror.x, pcascodes.right, SUMMER_BUS[net])

# the switches
y = park_n.bar([0, 1], "top")
label(METAL1, "ENB", park_n.gx(0), y)
strip_y = park_n.y + 0.5
riser(park_n.sx(0), strip_y, DP_LINES[0], 4)
riser(park_n.sx(2), strip_y, DN_LINES[0], 4)
riser(park_n.sx(1), strip_y, VSS_A, 4)

y = park_p.bar([0, 1], "top", x2=park_p3.gx(0) + 0.18)
park_p3.head(0, "top")
label(METAL1, "EN", park_p.gx(0), y)
strip_y = park_p.y + 0.5
riser(park_p.sx(0), strip_y, SUMMER_BUS["LP"], 4)
for x, net in ((park_p.sx(2), "X1"), (park_p3.sx(0), "X2")):
    stack(x, strip_y, 1, 3)
    vwire(METAL3, x, strip_y, SUMMER_BUS[net])
    stack(x, SUMMER_BUS[net], 3, 4)
for x in (park_p.sx(1), park_p3.sx(1)):
    riser(x, strip_y, GAP_MIDDLE, 2)
hwire(METAL2, park_p.sx(1), park_p3.sx(1), GAP_MIDDLE)

# supplies: the taps to the sinks' VSS lines, the mirror's VDD lines and the shields
for tap in (tap_0, tap_1):
    x = (tap[0] + tap[2]) / 2
    for y in (ROW_A + 5.0, ROW_B + 5.0):
        stack(x, y, 1, 2)
    for y in SHIELDS[1:4] + [SUMMER_BUS["SHIELD_LOW"], SUMMER_BUS["SHIELD_HIGH"]]:
        stack(x, y, 1, 4)
    riser(x, ROW_A + 0.5, VSS_A, 4)
for net_y in (ROW_A + 5.0, ROW_B + 5.0):
    hwire(METAL2, tap_0[0] + 0.5, tap_1[0] + 0.5, net_y)
for tap in (tap_2, tap_3):
    x = (tap[0] + tap[2]) / 2
    for y in (GAP_MIDDLE, ROW_A + 5.0, ROW_B + 5.0):
        stack(x, y, 1, 2)
    riser(x, ROW_B + 9.5, BUS["VDD"], 4)
for net_y in (ROW_A + 5.0, ROW_B + 5.0):
    hwire(METAL2, tap_2[0] + 0.5, tap_3[0] + 0.5, net_y)
hwire(METAL2, tap_2[0] + 0.5, tap_3[0] + 0.5, GAP_MIDDLE)
hwire(METAL4, array_right - 0.5, summer_right, BUS["VDD"])
for y in (SUMMER_BUS["SHIELD_LOW"], SUMMER_BUS["SHIELD_HIGH"]):
    hwire(METAL4, xs, pcascodes.right, y)

for part in (pmirror.lower + pmirror.upper, [park_p, park_p3], pcascodes.lower + pcascodes.upper):
    activ = union(island.box() for island in part)
    box(PSD, activ[0] - 0.18, activ[1] - 0.4, activ[2] + 0.18, activ[3] + 0.4)
box(NWELL, tap_2[0] - 0.38, ROW_A - 0.62, summer_right + 0.62, ROW_B + 10.62)

# buses along the slices on Metal4
left = 0.3
for y in [VSS_A, VSS_B] + SHIELDS + DN_LINES + DP_LINES:
    hwire(METAL4, left, park_n.right + 0.3, y)
for y in VREF_LINES:
    hwire(METAL4, left, array_right, y)
for net, y in BUS.items():
    hwire(METAL4, left, array_right, y)

box(THICKOX, -0.15, -0.3, summer_right + 0.4, CONV_P + 2.9)

# ports
for net, y in list(BUS.items()) + [("VSS", VSS_A), ("VREF", VREF_LINES[0])]:
    label(METAL4, net, left + 0.3, y)
label(METAL4, "DP", left + 0.3, DP_LINES[0])
label(METAL4, "DN", left + 0.3, DN_LINES[0])

# fill kept off every matched group
for group in matched:
    cv.nofill_holed(group)

# the VREF lines of the two pair rows joined at both ends of the array
for x in (left + 0.15, array_right - 0.3):
    vwire(METAL5, x, VREF_LINES[0], VREF_LINES[1])
    for y in VREF_LINES:
        stack(x, y, 4, 5)

cv.write(OUT)
