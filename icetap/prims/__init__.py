from dataclasses import dataclass, field

import klayout.db as db

from icetap import tech
from icetap.netlist import Circuit


@dataclass
class Port:
    name: str
    metal: str
    box: db.Box

    def transformed(self, trans):
        return Port(self.name, self.metal, self.box.transformed(trans))

    @property
    def center(self):
        return self.box.center()


@dataclass
class Prim:
    """A drawn cell with its circuit and the metal pieces of its ports."""
    cell: db.Cell
    circuit: Circuit
    ports: list = field(default_factory=list)
    abutment: db.Box = None           # footprint for the tiler, the bbox if not given

    @property
    def name(self):
        return self.cell.name

    def port(self, name):
        found = [p for p in self.ports if p.name == name]
        if not found:
            raise KeyError(f"{self.name} has no port {name}")
        return found[0]

    def bbox(self):
        return self.cell.bbox()

    def footprint(self):
        return self.abutment if self.abutment is not None else self.cell.bbox()


class Library:
    """One layout holding every cell of a build, each drawn once."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU_UM
        self.cache = {}

    def layer(self, name, datatype=None):
        number, default = tech.LAYERS[name]
        return self.layout.layer(number, default if datatype is None else datatype)

    def once(self, name, draw):
        if name not in self.cache:
            self.cache[name] = draw(name)
        return self.cache[name]


class Canvas:
    """Drawing helpers on one cell of a library."""

    def __init__(self, library, name):
        self.library = library
        self.cell = library.layout.create_cell(name)
        self.ports = []

    def box(self, layer, x1, y1, x2, y2):
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.library.layer(layer)).insert(box)
        return box

    def pin(self, name, metal, box, label=False):
        # Only top cells label their ports, because Magic keeps labels of subcells as net names.
        self.ports.append(Port(name, metal, box))
        if label:
            text = db.Text(name, db.Trans(box.center()))
            self.cell.shapes(self.library.layer(metal, tech.PIN_DATATYPE)).insert(text)

    def cut(self, layer, x, y):
        """One cut of a via layer centred on (x, y)."""
        half = CUTS[layer] // 2
        return self.box(layer, x - half, y - half, x + half, y + half)

    def place(self, prim, x=0, y=0, mirror=False, rotation=0):
        trans = db.Trans(rotation, mirror, x, y)
        self.cell.insert(db.CellInstArray(prim.cell.cell_index(), trans))
        return [p.transformed(trans) for p in prim.ports]

    def array(self, cell, x, y, columns, rows, pitch_x, pitch_y):
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y),
                                          db.Vector(pitch_x, 0), db.Vector(0, pitch_y),
                                          columns, rows))

    def prim(self, circuit, abutment=None):
        return Prim(self.cell, circuit, self.ports, abutment)


# ONE-CUT CELLS
CUTS = {
    "Cont": tech.CNT_A,
    "Via1": tech.VIA_A,
    "Via2": tech.VIA_A,
    "Via3": tech.VIA_A,
    "Via4": tech.VIA_A,
    "TopVia1": tech.TV1_A,
    "Vmim": tech.TV1_A,
}


def cut_cell(library, layer):
    """A single contact or via at the origin, the element of every cut array."""
    name = f"cut_{layer.lower()}"

    def draw(name):
        canvas = Canvas(library, name)
        size = CUTS[layer]
        canvas.box(layer, 0, 0, size, size)
        return canvas.cell

    return library.once(name, draw)


def cut_count(span, size, space):
    """Cuts of one size and space that fit along a span, at least one."""
    return max(1, (span + space) // (size + space))


def cut_row(canvas, layer, x1, y1, x2, y2, space):
    """Fill a box with a centred array of cuts."""
    size = CUTS[layer]
    columns = cut_count(x2 - x1, size, space)
    rows = cut_count(y2 - y1, size, space)
    pitch = size + space
    x0 = tech.snap((x1 + x2 - (columns * pitch - space)) / 2)
    y0 = tech.snap((y1 + y2 - (rows * pitch - space)) / 2)
    canvas.array(cut_cell(canvas.library, layer), x0, y0, columns, rows, pitch, pitch)
    return db.Box(x0, y0, x0 + columns * pitch - space, y0 + rows * pitch - space)
