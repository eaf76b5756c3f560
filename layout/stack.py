# Row stacks of thick-oxide fingers, tap strips, their Metal2 tracks and Metal3 columns
import draw
from draw import GATPOLY, CONT, METAL1, METAL2, METAL3, PSD, NWELL, THICKOX, PAD, CONTACT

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


# device rows

class Island:
    """One PCell of equal fingers; neighbouring fingers share the strip between them."""

    def __init__(self, kind, width, length, gates, strips, gap=ISLAND_GAP):
        assert len(strips) == len(gates) + 1
        self.kind, self.width, self.length = kind, width, length
        self.gates, self.strips, self.gap = gates, strips, gap
        self.size = len(gates) * (length + 0.38) + 0.30

    def cell(self, canvas):
        name = "nmosHV" if self.kind == "n" else "pmosHV"
        fingers = len(self.gates)
        return canvas.pcell(name, w=f"{self.width * fingers:g}u", l=f"{self.length:g}u", ng=str(fingers))

    def place(self, canvas, x, y):
        return canvas.place(self.cell(canvas), x, y)

    def gate_points(self, x):
        pitch = self.length + 0.38
        return [(x + 0.34 + k * pitch + self.length / 2, net) for k, net in enumerate(self.gates)]

    def strip_points(self, x):
        pitch = self.length + 0.38
        return [(x + 0.15 + k * pitch, net) for k, net in enumerate(self.strips)]

    def strip_top(self, y):
        return y + 0.3


def spaced(nets, low_voltage=()):
    """Track order with an empty track (None) on either side of every net in low_voltage."""
    slots = []
    for net in nets:
        if net in low_voltage:
            if slots and slots[-1] is not None:
                slots.append(None)
            slots += [net, None]
        else:
            slots.append(net)
    return slots


class Row:
    def __init__(self, kind, islands, low_voltage=()):
        self.kind = kind
        self.islands = islands
        self.height = max(island.width for island in islands)
        self.size = sum(island.size for island in islands) + sum(island.gap for island in islands[1:])
        self.up = spaced(dict.fromkeys(net for island in islands for net in island.gates), low_voltage)
        self.down = spaced(dict.fromkeys(net for island in islands for net in island.strips), low_voltage)

    def reach(self, nets):
        return TRACK_FIRST + TRACK_PITCH * (len(nets) - 1) + PAD / 2


class Tap:
    def __init__(self, kind, net):
        self.kind, self.net, self.height = kind, net, 1.0


class Block:
    """A stack of rows and tap strips; every net that leaves a channel gets a Metal3 column.
    Rows start at the left margin, or sit on the block's centre line when centre is set."""

    def __init__(self, canvas, x0, items, centre=False):
        self.canvas = canvas
        self.x0 = x0
        self.items = items
        self.centre = centre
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

    def link(self, net, y):
        """A Metal4 strap leaves the net's column at y."""
        self.links.setdefault(net, []).append(y)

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
        self.spans = dict(zip(map(id, self.items), spans))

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
            self.canvas.rect(NWELL, self.x0, low, self.x0 + self.width, high)

    def draw_tap(self, tap, y):
        canvas = self.canvas
        length = self.width - 2 * MARGIN
        name = "ptap1" if tap.kind == "ptap" else "ntap1"
        canvas.place(canvas.pcell(name, w=f"{length:g}u", l="1u"), self.x0 + MARGIN, y)
        self.attach.setdefault(tap.net, []).append(("tap", y + 0.5))

    def draw_row(self, row, key, y):
        canvas = self.canvas
        if self.centre:
            x = self.x0 + (self.width - row.size) / 2
        else:
            x = self.x0 + MARGIN
        boxes, heads, pmos = [], [], []
        up = {net: y + row.height + TRACK_FIRST + TRACK_PITCH * k for k, net in enumerate(row.up) if net}
        down = {net: y - TRACK_FIRST - TRACK_PITCH * k for k, net in enumerate(row.down) if net}
        h = PAD / 2
        for number, island in enumerate(row.islands):
            if number:
                x += island.gap
            box = island.place(canvas, x, y)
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

    def draw_columns(self, bus_y, places=None):
        """Without places, every net on a bus, on more than one channel or with a link gets a column,
        in order from the left margin. places instead gives each column's distance from the block's
        centre line, in column pitches."""
        canvas = self.canvas
        if places is None:
            nets = [net for net in self.attach if net in bus_y or len(self.attach[net]) > 1 or net in self.links]
            xs = {net: self.x0 + MARGIN + 0.2 + COLUMN_PITCH * k for k, net in enumerate(nets)}
        else:
            xs = {net: self.x0 + self.width / 2 + COLUMN_PITCH * place for net, place in places.items()}

        self.columns = {}
        for net, x in xs.items():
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


def nofill(canvas, box):
    """Fill exclusion over a matched group, the Activ part holed round the poly."""
    canvas.nofill_holed(box, (GATPOLY,))


def bus_layout(canvas, nets, x1, x2, y0=0.6, low_voltage=()):
    """Metal2 port buses across the block with their labels, spaced like the tracks."""
    bus_y = {net: y0 + BUS_PITCH * k for k, net in enumerate(spaced(nets, low_voltage)) if net}
    for net, y in bus_y.items():
        canvas.rect(METAL2, x1, y - BUS_WIDTH / 2, x2, y + BUS_WIDTH / 2)
        canvas.label(METAL2, net, x1 + 0.5, y)
    return bus_y
