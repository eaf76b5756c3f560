# Activation stage layout: cross-quad input pair under an interleaved rppd load array
import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__))); import draw
import pya

OUT = globals().get("out", "build/gds/act.gds")

HEAD_CONTACT = 0.30
HEAD_END = 0.53
H = draw.PAD / 2

canvas = draw.Canvas("act")
POLYRES = (128, 0)


def finger_row(x, y, width, length, gates, strips, heads_down=False, stub_shift=0.0, ties=()):
    """One nmosHV PCell of equal fingers with Activ from y to y + width.

    Gate heads face up (or down), each with a contact at its centre plus stub_shift.
    A finger listed in ties gets its gate joined to both of its strips on Metal1.
    Returns gate stub and strip positions as (x, net) lists and the head contact height.
    """
    fingers = len(gates)
    cell = canvas.pcell("nmosHV", w=f"{width * fingers:g}u", l=f"{length:g}u", ng=str(fingers))
    if heads_down:
        canvas.place(cell, x, y + width, mirror_x=True)
        edge, sign = y, -1
    else:
        canvas.place(cell, x, y)
        edge, sign = y + width, 1
    pitch = length + 0.38
    contact = edge + sign * (HEAD_CONTACT + draw.CONTACT / 2)
    stubs = []
    for k, net in enumerate(gates):
        gx = x + 0.34 + k * pitch + length / 2
        canvas.rect(draw.GATPOLY, gx - length / 2, edge, gx + length / 2, edge + sign * HEAD_END)
        cx = gx if k in ties else gx + stub_shift
        c = draw.CONTACT / 2
        canvas.rect(draw.CONT, cx - c, contact - c, cx + c, contact + c)
        canvas.rect(draw.METAL1, cx - H, contact - c - 0.05, cx + H, contact + c + 0.05)
        if k in ties:
            left, right = x + 0.15 + k * pitch, x + 0.15 + (k + 1) * pitch
            canvas.rect(draw.METAL1, left - H, contact - c - 0.05, right + H, contact + c + 0.05)
            for sx in (left, right):
                canvas.rect(draw.METAL1, sx - 0.08, edge - sign * 0.3, sx + 0.08, contact)
        else:
            stubs.append((cx, net))
    strip_list = [(x + 0.15 + k * pitch, net) for k, net in enumerate(strips)]
    return stubs, strip_list, contact


def run(tracks, net, y, x):
    entry = tracks.setdefault((net, y), [x, x])
    entry[0], entry[1] = min(entry[0], x), max(entry[1], x)


# input pair: M1 (A, gate SUM) and M2 (B, gate VREF) in 2u/4u halves, AB over BA
# with the tail strip shared, a dummy at each end on the drain strip it sits on
W, L = 2.0, 4.0
ROW1_Y = 4.2
ROW2_Y = ROW1_Y + W + 2.8
row1 = dict(gates=["ACTN", "SUM", "VREF", "ACTP"], strips=["ACTN", "ACTN", "TAIL", "ACTP", "ACTP"])
row2 = dict(gates=["ACTP", "VREF", "SUM", "ACTN"], strips=["ACTP", "ACTP", "TAIL", "ACTN", "ACTN"])
FINGERS = len(row1["gates"])

tracks = {}
gate_y = {"SUM": ROW1_Y + W + 1.1, "VREF": ROW1_Y + W + 1.7}
low_y = {"ACTN": ROW1_Y - 1.0, "TAIL": ROW1_Y - 1.6, "ACTP": ROW1_Y - 2.2}
high_y = {"ACTP": ROW2_Y + W + 1.0, "TAIL": ROW2_Y + W + 1.6, "ACTN": ROW2_Y + W + 2.2}

for row, y, down, shift, channel, outward in ((row1, ROW1_Y, False, -1.0, low_y, -1),
                                              (row2, ROW2_Y, True, 1.0, high_y, 1)):
    stubs, strips, contact = finger_row(0.0, y, W, L, row["gates"], row["strips"], heads_down=down,
                                        stub_shift=shift, ties=(0, FINGERS - 1))
    for gx, net in stubs:
        ty = gate_y[net]
        canvas.rect(draw.METAL1, gx - H, min(contact, ty) - H, gx + H, max(contact, ty) + H)
        canvas.via(gx, ty, 1, 2)
        run(tracks, net, ty, gx)
    edge = y if outward < 0 else y + W
    for sx, net in strips[1:-1]:
        ty = channel[net]
        canvas.rect(draw.METAL1, sx - H, min(edge - outward * 0.3, ty) - H, sx + H, max(edge - outward * 0.3, ty) + H)
        canvas.via(sx, ty, 1, 2)
        run(tracks, net, ty, sx)

pair_right = 0.30 + FINGERS * (L + 0.38)
canvas.rect(draw.THICKOX, -0.6, ROW1_Y - 0.6, pair_right + 0.6, ROW2_Y + W + 0.6)

# load resistors: ten 62u segments each, PNNP order so both centroids sit
# mid-array, one dummy segment at each end tied to the substrate
SEGMENTS = 10
SEG_L = 62.0
PITCH = 1.36
RES_Y = 14.5
order = []
for k in range(SEGMENTS):
    order += ["P", "N"] if k % 2 == 0 else ["N", "P"]
RES_X0 = pair_right / 2 - (len(order) + 2) * PITCH / 2 + (PITCH - 1.0) / 2
seg_x = [RES_X0 + (k + 1) * PITCH for k in range(len(order))]
dummy_x = [RES_X0, RES_X0 + (len(order) + 1) * PITCH]

resistor = canvas.pcell("rppd", w="1u", l=f"{SEG_L:g}u", b="0")
for x in seg_x + dummy_x:
    canvas.place(resistor, x, RES_Y)
bottom = RES_Y - 0.28
top = RES_Y + SEG_L + 0.28


def head(x, y):
    return (x + 0.02, y - 0.15, x + 0.98, y + 0.15)


# series chain of each load; neighbours join on Metal1, longer hops on Metal2
chains = {net: [i for i, kind in enumerate(order) if kind == net] for net in "PN"}
for net, chain in chains.items():
    for step, (a, b) in enumerate(zip(chain, chain[1:])):
        y = top if step % 2 == 0 else bottom
        xa, xb = seg_x[a] + 0.5, seg_x[b] + 0.5
        if b - a == 1:
            canvas.rect(draw.METAL1, seg_x[a] + 0.02, y - 0.15, seg_x[b] + 0.98, y + 0.15)
        else:
            canvas.via(xa, y, 1, 2)
            canvas.via(xb, y, 1, 2)
            canvas.rect(draw.METAL2, xa - H, y - H, xb + H, y + H)

# supply ends joined at the bottom, output ends taken down on Metal3
vdd_ends = [chains["P"][0], chains["N"][0]]
canvas.rect(draw.METAL1, seg_x[min(vdd_ends)] + 0.02, bottom - 0.15, seg_x[max(vdd_ends)] + 0.98, bottom + 0.15)
canvas.label(draw.METAL1, "VDD", seg_x[vdd_ends[0]] + 0.5, bottom)
column_x = {}
for net, chain in (("ACTP", chains["P"]), ("ACTN", chains["N"])):
    x = seg_x[chain[-1]] + 0.5
    column_x[net] = x
    canvas.via(x, bottom, 1, 3)
    canvas.rect(draw.METAL2, x - H, bottom - 0.5, x + H, bottom + H)
    canvas.rect(draw.METAL3, x - H, low_y[net] - H, x + H, bottom + H)
    for ty in (low_y[net], high_y[net]):
        canvas.via(x, ty, 2, 3)
        run(tracks, net, ty, x)

# tail strips of both rows joined on the left
TAIL_X = -1.5
canvas.rect(draw.METAL3, TAIL_X - H, low_y["TAIL"] - H, TAIL_X + H, high_y["TAIL"] + H)
for ty in (low_y["TAIL"], high_y["TAIL"]):
    canvas.via(TAIL_X, ty, 2, 3)
    run(tracks, "TAIL", ty, TAIL_X)

for (net, y), (x1, x2) in tracks.items():
    canvas.rect(draw.METAL2, x1 - H, y - H, x2 + H, y + H)
for net in ("SUM", "VREF", "TAIL", "ACTP", "ACTN"):
    y = gate_y.get(net, low_y.get(net))
    x1, x2 = tracks[(net, y)]
    canvas.label(draw.METAL2, net, (x1 + x2) / 2, y)

# substrate ties: a strip under the pair, one up each side of the array
tap_left = dummy_x[0] - 2.1
tap_right = dummy_x[1] + 2.1
tap_top = top + 1.0
canvas.place(canvas.pcell("ptap1", w="1u", l=f"{tap_top:g}u"), tap_left, 0.0)
canvas.place(canvas.pcell("ptap1", w="1u", l=f"{tap_top:g}u"), tap_right, 0.0)
canvas.place(canvas.pcell("ptap1", w=f"{tap_right - tap_left - 2.0:g}u", l="1u"), tap_left + 1.5, 0.0)
canvas.rect(draw.METAL1, tap_left + 0.5, 0.11, tap_right + 0.5, 0.89)
canvas.label(draw.METAL1, "VSS", tap_left + 0.5, 0.5)
for x in dummy_x:
    side = tap_left + 0.5 if x == dummy_x[0] else tap_right + 0.5
    for y in (bottom, top):
        canvas.rect(draw.METAL1, min(side, x + 0.02), y - 0.15, max(side, x + 0.98), y + 0.15)



def nofill(box):
    """Fill exclusion over a matched group, the Activ part holed round the poly."""
    canvas.nofill_holed(box, (draw.GATPOLY, POLYRES))


nofill((-0.6, ROW1_Y - 2.5, pair_right + 0.6, ROW2_Y + W + 2.5))
nofill((dummy_x[0] - 0.2, RES_Y - 0.6, dummy_x[1] + 1.2, RES_Y + SEG_L + 0.6))
canvas.write(OUT)
