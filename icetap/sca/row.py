import klayout.db as db

from icetap import tech
from icetap.netlist import Circuit
from icetap.prims import Canvas, cut_row
from icetap.prims.cmim import mim_dummy
from icetap.prims.tie import guard_ring
from icetap.sca.cell import sca_cell
from icetap.tile import tile

RING_CLEARANCE = 1000         # row footprint to the inner edge of the guard ring
VC_BUS_CLEARANCE = 210       # Metal3 space above the storage-node stack
SMALLEST_ROW = 3              # first, middle and last cell are distinct
LARGEST_ROW = 1024


def probed(cells):
    """Cells whose storage nodes carry labels: first, middle and last."""
    return [0, cells // 2, cells - 1]


def stack_top(cell):
    """Top of the Metal3 in the memory cell, the pad of its storage-node via stack."""
    region = db.Region(cell.cell.begin_shapes_rec(cell.cell.layout().layer(*tech.LAYERS["Metal3"])))
    if region.is_empty():
        raise ValueError("row: the memory cell has no Metal3 to clear")
    return region.bbox().top


def row(library, cells=16, capacitance=100e-15):
    """Memory cells on one input bus, a tied dummy MIM unit at each end, in a closed ptap ring."""
    if isinstance(cells, bool) or not isinstance(cells, int) or not SMALLEST_ROW <= cells <= LARGEST_ROW:
        raise ValueError(f"row: cells must be a whole number from {SMALLEST_ROW} to {LARGEST_ROW}, not {cells!r}")
    cell = sca_cell(library, capacitance)
    name = f"sca_row{cells}"
    writes = [f"W{k}" for k in range(cells)]
    reads = [f"R{k}" for k in range(cells)]
    nodes = [f"X{k}" for k in probed(cells)]

    def draw(name):
        canvas = Canvas(library, name)
        rdb = cell.port("RDB").box
        dummy = mim_dummy(library, capacitance, cell.port("VSS").box.bottom, rails=[("RDB", rdb.bottom, rdb.top)])

        # CELLS AND DUMMIES
        prims = [dummy] + [cell] * cells + [dummy]
        placed = tile(canvas, prims, mirrored=[False] + [False] * cells + [True],
                      join={"INB": "Metal5", "RDB": "Metal2", "VSS": "Metal1"})
        memory = placed[1:-1]

        # VC BUS
        # A Metal2 rail along the row would add about 2.7 ohm a cell to the write switch's
        # source, so each cell's own rail stub is tied through a row of Via2 to a Metal3 bus
        # over the switches, and the bus alone carries VC from cell to cell.
        row_right = sum(p.footprint().width() for p in prims)
        first_rail = memory[0]["VC"].box
        bus_bottom = max(first_rail.bottom - 2 * tech.VIA_C1, stack_top(cell) + VC_BUS_CLEARANCE)
        bus_top = cell.port("VSS").box.top - tech.MX_A
        bus = canvas.box("Metal3", 0, bus_bottom, row_right, bus_top)
        for ports in memory:
            rail = ports["VC"].box
            canvas.box("Metal2", rail.left, rail.bottom - tech.VIA_C1, rail.right, rail.top + tech.VIA_C1)
            cut_row(canvas, "Via2", rail.left + tech.VIA_C1, rail.bottom, rail.right - tech.VIA_C1, rail.top,
                    tech.VIA_B)

        # GUARD RING ON VSS
        footprint = db.Box(0, 0, row_right, cell.footprint().height())
        inner = footprint.enlarged(RING_CLEARANCE, RING_CLEARANCE)
        ring = canvas.place(guard_ring(library, inner, "ptap"))[0]
        band = memory[0]["VSS"].box
        canvas.box("Metal1", inner.left, band.bottom, footprint.left, band.top)
        canvas.box("Metal1", footprint.right, band.bottom, inner.right, band.top)

        # LABELS
        first = memory[0]
        canvas.pin("INB", "Metal5", first["INB"].box, label=True)
        canvas.pin("VC", "Metal3", db.Box(bus.left, bus.bottom, first["VC"].box.right, bus.top), label=True)
        canvas.pin("RDB", "Metal2", first["RDB"].box, label=True)
        canvas.pin("VSS", "Metal1", ring.box, label=True)
        for k, ports in enumerate(memory):
            canvas.pin(f"W{k}", "Metal1", ports["W"].box, label=True)
            canvas.pin(f"R{k}", "Metal1", ports["R"].box, label=True)
        for k in probed(cells):
            canvas.pin(f"X{k}", "TopMetal1", memory[k]["X"].box, label=True)

        # CIRCUIT
        circuit = Circuit(name, ["INB", "VC", "RDB", *writes, *reads, *nodes, "VSS"])
        for k in range(cells):
            circuit.instance(cell.circuit, f"C{k}", {"INB": "INB", "X": f"X{k}", "VC": "VC", "RDB": "RDB",
                                                     "W": f"W{k}", "R": f"R{k}", "VSS": "VSS"})
        for label in ("DL", "DR"):
            circuit.instance(dummy.circuit, label, {"VSS": "VSS", "RDB": "RDB"})
        return canvas.prim(circuit)

    return library.once(name, draw)
