# Placement helpers shared by the block layout scripts
import pya

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICKOX = (44, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]

# fill exclusion, drawn over matched groups so chip-level fill stays off them
# Magic reads the Activ and GatPoly exclusions (1/23, 5/23) as obstructions that erase poly outside
# diffusion, and LVS then loses every resistor and gate, so nofill_holed draws them with holes
# round the poly.
NOFILL = [(8, 23), (10, 23), (30, 23), (50, 23), (67, 23)]
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
FRONT_NOFILL = [(1, 23), (5, 23)]

PAD = 0.29   # via pad on either metal; smaller pads break V1.c and V1.c1
CUT = 0.19
CONTACT = 0.16


def nm(value):
    return int(round(value * 1000))


class Canvas:
    """One top cell on a fresh sg13g2 layout, drawn in um."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name
        self._layers = {}
        self._cells = {}

    def layer(self, spec):
        if spec not in self._layers:
            self._layers[spec] = self.layout.layer(*spec)
        return self._layers[spec]

    def rect(self, spec, x1, y1, x2, y2):
        box = pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.top.shapes(self.layer(spec)).insert(box)

    def label(self, metal, text, x, y):
        """Port text on the metal's own layer, datatype 25, in the top cell (what LVS reads)."""
        self.top.shapes(self.layer((metal[0], 25))).insert(pya.Text(text, pya.Trans(pya.Point(nm(x), nm(y)))))

    def pcell(self, name, **params):
        """A SG13_dev PCell; parameters as strings such as '2u'."""
        key = (name, tuple(sorted(params.items())))
        if key not in self._cells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"PCell {name} {params} not available")
            self._cells[key] = cell
        return self._cells[key]

    def place(self, cell, x, y, mirror_x=False):
        """Instance with its origin at (x, y); returns its bounding box in um."""
        trans = pya.Trans(pya.Trans.M0 if mirror_x else pya.Trans.R0, nm(x), nm(y))
        self.top.insert(pya.CellInstArray(cell.cell_index(), trans))
        box = cell.bbox().transformed(trans)
        return (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)

    def via(self, x, y, low, high, pad=PAD):
        """Via stack from metal index low to high (1 = Metal1), square pads on every metal between."""
        h = pad / 2
        for level in range(low, high + 1):
            self.rect(METALS[level - 1], x - h, y - h, x + h, y + h)
        for level in range(low, high):
            self.rect(VIAS[level - 1], x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    def top_plate(self, x, y, right):
        """Landing for a cmim top plate: a via stack from Metal2 up to TopMetal1 at (x, y), and a
        TopMetal1 strap from it to x = right over the plate."""
        self.via(x, y, 2, 5, pad=0.62)
        self.rect(TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        self.rect(TOPMETAL1, x - 0.82, y - 0.82, right, y + 0.82)

    def nofill(self, x1, y1, x2, y2):
        for spec in NOFILL:
            self.rect(spec, x1, y1, x2, y2)

    def nofill_holed(self, box, poly=(GATPOLY,)):
        """Metal fill exclusion over box, and the Activ and GatPoly exclusions with holes 0.1 um
        round every shape of the poly layers (gate heads and resistor bodies alike)."""
        self.nofill(*box)
        shapes = pya.Region()
        for spec in poly:
            shapes += pya.Region(self.top.begin_shapes_rec(self.layer(spec)))
        area = pya.Region(pya.Box(*[nm(v) for v in box])) - shapes.sized(nm(0.1))
        for spec in FRONT_NOFILL:
            self.top.shapes(self.layer(spec)).insert(area)

    def bbox(self):
        box = self.top.dbbox()
        return box.left, box.bottom, box.right, box.top

    def write(self, path):
        box = self.top.dbbox()
        print(f"{self.name}: {box.width():.2f} x {box.height():.2f} um = {box.area():.0f} um2")
        self.layout.write(path)


def union(boxes):
    boxes = list(boxes)
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)
