# ---------------------------------------------------------------------------
# canvas.py  shapes, contact stacks and pins on klayout.db
# ---------------------------------------------------------------------------

import klayout.db as db

from wicklay.tech import sky130 as tech

DBU = 0.001


def nm(value):
    return int(round(value / DBU))


class Canvas:
    """One cell under construction. Coordinates are in um."""

    def __init__(self, name, layout=None):
        self.layout = layout or db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.pins = {}
        self.nets = {}
        # LEF directions that a generator sets apart from those of the net names
        self.directions = {}

    def layer(self, name, table=tech.LAYERS):
        number, datatype = table[name]
        return self.layout.layer(number, datatype)

    def box(self, layer, x0, y0, x1, y1, net=None):
        left, right = sorted((x0, x1))
        bottom, top = sorted((y0, y1))
        self.cell.shapes(self.layer(layer)).insert(db.Box(nm(left), nm(bottom), nm(right), nm(top)))
        if net:
            self.nets.setdefault(net, []).append((layer, (left, bottom, right, top)))

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.layer(layer)))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layer(layer, tech.LABELS)).insert(db.Text(text, nm(x), nm(y)))

    def pin(self, layer, net, x0, y0, x1, y1, label=True):
        """A pin shape over drawn metal, with its label at the centre."""
        self.box(layer, x0, y0, x1, y1, net)
        left, right = sorted((x0, x1))
        bottom, top = sorted((y0, y1))
        self.cell.shapes(self.layer(layer, tech.PINS)).insert(db.Box(nm(left), nm(bottom), nm(right), nm(top)))
        if label:
            self.label(layer, net, (left + right) / 2, (bottom + top) / 2)
        self.pins.setdefault(net, []).append((layer, (left, bottom, right, top)))

    def bbox(self):
        box = self.cell.bbox()
        return box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU

    def square(self, layer, x, y, size):
        half = size / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    # -----------------------------------------------------------------------
    # Contact stacks
    # -----------------------------------------------------------------------

    def licon(self, x, y):
        self.square("licon", x, y, tech.rule("licon.1"))

    def mcon(self, x, y):
        self.square("mcon", x, y, tech.rule("ct.1"))

    def via(self, x, y):
        self.square("via", x, y, tech.rule("via.1a"))

    def place(self, child, x=0.0, y=0.0, mirror_x=False, mirror_y=False):
        """Place another cell of the same layout; mirror_x flips left and right."""
        if mirror_x and mirror_y:
            rotation = db.Trans.R180
        elif mirror_x:
            rotation = db.Trans.M90
        elif mirror_y:
            rotation = db.Trans.M0
        else:
            rotation = db.Trans.R0
        move = db.Trans(nm(x), nm(y)) * db.Trans(rotation)
        self.cell.insert(db.CellInstArray(child.cell_index(), move))

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path
