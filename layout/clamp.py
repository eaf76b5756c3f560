# Output clamp layout: four transmission gates side by side, hold capacitor beside SUM
import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__))); import draw

OUT = globals().get("out", "build/gds/clamp.gds")

HEAD_CONTACT = 0.30
HEAD_END = 0.53
H = draw.PAD / 2

canvas = draw.Canvas("clamp")
tracks = {}


def run(net, y, x):
    entry = tracks.setdefault((net, y), [x, x])
    entry[0], entry[1] = min(entry[0], x), max(entry[1], x)


def fingers(kind, x, y, width, length, count, gate_net, gate_y, heads_down):
    """nmosHV or pmosHV of equal fingers, Activ from y to y + width, every gate head
    contacted and taken to its Metal2 track; returns the strip x positions."""
    name = "nmosHV" if kind == "n" else "pmosHV"
    cell = canvas.pcell(name, w=f"{width * count:g}u", l=f"{length:g}u", ng=str(count))
    canvas.place(cell, x, y)
    edge, sign = (y, -1) if heads_down else (y + width, 1)
    contact = edge + sign * (HEAD_CONTACT + draw.CONTACT / 2)
    pitch = length + 0.38
    c = draw.CONTACT / 2
    for k in range(count):
        gx = x + 0.34 + k * pitch + length / 2
        canvas.rect(draw.GATPOLY, gx - length / 2, edge, gx + length / 2, edge + sign * HEAD_END)
        canvas.rect(draw.CONT, gx - c, contact - c, gx + c, contact + c)
        canvas.rect(draw.METAL1, gx - H, min(contact, gate_y) - H, gx + H, max(contact, gate_y) + H)
        canvas.via(gx, gate_y, 1, 2)
        run(gate_net, gate_y, gx)
    return [x + 0.15 + k * pitch for k in range(count + 1)]


# gate list: NMOS and PMOS of each gate share strip positions, so each strip
# pair is one Metal1 strap across the middle channel
GATES = [
    # nmos w, pmos w, l, fingers, nmos gate, pmos gate, strips
    (2.5, 5.0, 0.5, 4, "CLAMP", "CLAMPB", ["SUMF", "SUMN", "SUMF", "SUMN", "SUMF"]),
    (1.0, 1.0, 1.0, 1, "ENB", "EN", ["SUMF", "VREF"]),
    (1.0, 1.0, 0.5, 1, "CLAMP", "CLAMPB", ["VREF", "SUM"]),
    (0.5, 1.0, 2.0, 1, "HOLDB", "HOLD", ["SUM", "SUMF"]),
]
GAP = 1.0
N_TOP = 5.6
MIDDLE = ["SUMN", "SUMF", "VREF", "SUM"]
middle_y = {net: N_TOP + 1.0 + 0.6 * k for k, net in enumerate(MIDDLE)}
P_BOTTOM = N_TOP + 1.0 + 0.6 * len(MIDDLE) + 0.6
N_WIDE = max(g[0] for g in GATES)
P_WIDE = max(g[1] for g in GATES)
n_gate_y = {net: N_TOP - N_WIDE - 1.0 - 0.6 * k for k, net in enumerate(["CLAMP", "HOLDB", "ENB"])}
p_gate_y = {net: P_BOTTOM + P_WIDE + 1.0 + 0.6 * k for k, net in enumerate(["CLAMPB", "HOLD", "EN"])}

x = 0.0
pmos_boxes = []
for wn, wp, length, count, gate_n, gate_p, strips in GATES:
    xs = fingers("n", x, N_TOP - wn, wn, length, count, gate_n, n_gate_y[gate_n], heads_down=True)
    fingers("p", x, P_BOTTOM, wp, length, count, gate_p, p_gate_y[gate_p], heads_down=False)
    pmos_boxes.append((x, P_BOTTOM, x + count * (length + 0.38) + 0.30, P_BOTTOM + wp))
    for sx, net in zip(xs, strips):
        canvas.rect(draw.METAL1, sx - H, N_TOP - 0.3, sx + H, P_BOTTOM + 0.3)
        canvas.via(sx, middle_y[net], 1, 2)
        run(net, middle_y[net], sx)
    x = pmos_boxes[-1][2] + GAP
rows_right = x - GAP

canvas.rect(draw.THICKOX, -0.6, min(n_gate_y.values()) + 0.2, rows_right + 0.6, max(p_gate_y.values()) - 0.2)

# substrate strip under the NMOS, well tap over the PMOS, one well for all
TAP_Y = min(n_gate_y.values()) - 1.4
NTAP_Y = max(p_gate_y.values()) + 0.9
canvas.place(canvas.pcell("ntap1", w=f"{rows_right:g}u", l="1u"), 0.0, NTAP_Y)
canvas.rect(draw.NWELL, -0.62, P_BOTTOM - 0.62, rows_right + 0.62, NTAP_Y + 1.24)
canvas.label(draw.METAL1, "VDD", rows_right / 2, NTAP_Y + 0.5)

# hold capacitor, top plate SUM, bottom plate on the substrate strip
CAP = 11.5
cap_x = rows_right + 4.5
cap_y = middle_y["SUM"] - CAP / 2
canvas.place(canvas.pcell("cmim", w=f"{CAP:g}u", l=f"{CAP:g}u"), cap_x, cap_y)
land_x = cap_x - 2.4
sum_y = middle_y["SUM"]
canvas.top_plate(land_x, sum_y, cap_x + 1.0)
run("SUM", sum_y, land_x)

tap_right = cap_x + CAP + 0.6
canvas.place(canvas.pcell("ptap1", w=f"{tap_right + 0.6:g}u", l="1u"), -0.6, TAP_Y)
canvas.label(draw.METAL1, "VSS", 0.5, TAP_Y + 0.5)
plate_x = cap_x + CAP / 2
canvas.rect(draw.METAL5, plate_x - 1.0, TAP_Y + 0.2, plate_x + 1.0, cap_y)
for dx in (-0.5, 0.5):
    canvas.via(plate_x + dx, TAP_Y + 0.5, 1, 5, pad=0.4)

for (net, y), (x1, x2) in tracks.items():
    if x2 - x1 < 0.4:
        x1, x2 = (x1 + x2) / 2 - 0.2, (x1 + x2) / 2 + 0.2
    canvas.rect(draw.METAL2, x1 - H, y - H, x2 + H, y + H)
    canvas.label(draw.METAL2, net, (x1 + x2) / 2, y)

canvas.write(OUT)
