import klayout.db as db

from icetap import tech
from icetap.netlist import Circuit
from icetap.prims import Canvas
from icetap.prims.row import CAP, HALF, Row

# Row cells stacked bottom to top in a column no wider than its widest row. A net that leaves
# a row takes the same x in every row, where the row router puts its Metal3 port column, so one
# straight Metal4 riser joins the rows through a Via3 on each port column. Rows use no Metal4.

ROW_GAP = 400                 # between the bounding boxes of two rows
RISER = tech.MX_A
WIDE_RISER = 2 * tech.MX_A


class Column:
    def __init__(self, library, name, reach, x, wide=()):
        self.library = library
        self.name = name
        self.reach = dict(reach)          # port -> "bottom", "top" or "both": the edges its riser reaches
        self.ports = list(reach)
        self.x = dict(x)                  # net -> riser x, nm
        self.wide = set(wide)
        self.rows = []

    def row(self, ports):
        """A new row on top of the others. ports are the nets it shares."""
        unknown = [net for net in ports if net not in self.x]
        if unknown:
            raise ValueError(f"{self.name}: no riser x for {unknown}")
        row = Row(self.library, f"{self.name}_r{len(self.rows)}", ports, wide=self.wide & set(ports),
                  columns={net: self.x[net] for net in ports})
        self.rows.append(row)
        return row

    def cell(self, prim):
        """A drawn cell on top of the rows. Its ports are Metal3 pads on the riser x of their nets."""
        unknown = [port.name for port in prim.ports if port.name not in self.x]
        if unknown:
            raise ValueError(f"{self.name}: no riser x for {unknown}")
        self.rows.append(_Drawn(prim))
        return prim

    def finish(self, canvas=None):
        """Draw the rows and risers. Returns the canvas and each net's riser box."""
        canvas = canvas or Canvas(self.library, self.name)
        circuit = Circuit(self.name, self.ports)
        pins = {}
        y = 0
        for number, row in enumerate(self.rows):
            prim = row.finish()
            box = prim.bbox()
            offset = y - box.bottom
            for port in canvas.place(prim, 0, offset):
                pins.setdefault(port.name, []).append(port.box)
            circuit.merge(prim.circuit, f"R{number}", {net: net for net in prim.circuit.ports})
            y = offset + box.top + ROW_GAP
        top = y - ROW_GAP

        risers = {}
        for net, boxes in pins.items():
            x = self.x[net]
            if any(box.center().x != x for box in boxes):
                raise ValueError(f"{self.name}: a port column of {net} is off its riser x")
            vias = [box.bottom + CAP + HALF for box in boxes]
            for via in vias:
                canvas.box("Via3", x - HALF, via - HALF, x + HALF, via + HALF)
            low, high = min(vias) - HALF - CAP, max(vias) + HALF + CAP
            edges = self.reach.get(net, "")
            if edges in ("bottom", "both"):
                low = 0
            if edges in ("top", "both"):
                high = top
            if len(vias) < 2 and not edges:
                raise ValueError(f"{self.name}: {net} reaches one row only and is not a port")
            half = (WIDE_RISER if net in self.wide else RISER) // 2
            shortfall = tech.snap(tech.MX_D / (2 * half) + tech.GRID) - (high - low)
            if shortfall > 0:
                if edges == "bottom":
                    high += shortfall
                else:
                    low -= shortfall
            risers[net] = canvas.box("Metal4", x - half, low, x + half, high)
        missing = [net for net in self.ports if net not in risers]
        if missing:
            raise ValueError(f"{self.name}: ports {missing} reach no row")
        self.circuit = circuit
        return canvas, risers, db.Box(canvas.cell.bbox().left, 0, canvas.cell.bbox().right, top)


class _Drawn:
    """A cell that takes a row's place in a column as it is."""

    def __init__(self, prim):
        self.prim = prim
        self.circuit = prim.circuit

    def finish(self):
        return self.prim
