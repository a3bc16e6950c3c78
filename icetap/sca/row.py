import klayout.db as db

from icetap import tech
from icetap.netlist import Circuit
from icetap.prims import Canvas, cut_row
from icetap.prims.boost import read_driver
from icetap.prims.cmim import mim_dummy, mim_feedback
from icetap.prims.row import Row
from icetap.prims.tie import guard_ring
from icetap.prims.via import PAD, via_stack
from icetap.sca.cell import sca_cell
from icetap.tile import tile

RING_CLEARANCE = 1000         # row footprint to the inner edge of the guard ring
VC_BUS_CLEARANCE = 210        # Metal4 space above the storage-node stack
VC_TAP = 3900                 # the VC rail of a cell is tapped left of this x, clear of its R stub
SMALLEST_ROW = 3              # first, middle and last cell are distinct
LARGEST_ROW = 1024

# READ END
TRST_W = 4000                 # per finger, two fingers
SBUS_W = 4000                 # per finger, two fingers
SWITCH_BOOST = 10000          # boost capacitor of the Trst and Sbus drivers, per finger
SWITCH_DRIVE = 6              # their output devices and T recharge, times those of a cell's driver
SWITCH_GAP = 2000             # right dummy to the switch cell
DRIVER_GAP = 2600             # guard ring to the top of the read drivers
LANE = 700                    # Metal4 lanes between the ring and the drivers
BUS = 2000                    # Metal5 supply buses over the drivers
BUS_PITCH = 3000
BUSES = ["VDD", "VSS", "VC", "VB", "VH"]


def probed(cells):
    """Cells whose storage nodes carry labels: first, middle and last."""
    return [0, cells // 2, cells - 1]


def stack_top(cell):
    """Top of the Metal4 in the memory cell, the pad of its storage-node via stack."""
    region = db.Region(cell.cell.begin_shapes_rec(cell.cell.layout().layer(*tech.LAYERS["Metal4"])))
    if region.is_empty():
        raise ValueError("row: the memory cell has no Metal4 to clear")
    return region.bbox().top


def read_switches(library):
    """Trst from RDB to AOUT on GR, and Sbus from INB to VB on GS."""
    def draw(name):
        row = Row(library, name, ["RDB", "AOUT", "INB", "VB", "GR", "GS", "VSS"])
        row.tie("VSS")
        row.nmos("AOUT", "GR", "RDB", "VSS", TRST_W, fingers=2, name="MRST")
        row.nmos("INB", "GS", "VB", "VSS", SBUS_W, fingers=2, name="MBUS")
        row.tie("VSS")
        return row.finish()

    return library.once("read_switches", draw)




def _wire(canvas, layer, x1, y1, x2, y2, width=tech.MX_A):
    """A straight wire of one width from point to point, reaching past each end by the via end cap."""
    half, reach = width // 2, tech.VIA_A // 2 + tech.VIA_C1
    if x1 == x2:
        return canvas.box(layer, x1 - half, min(y1, y2) - reach, x1 + half, max(y1, y2) + reach)
    return canvas.box(layer, min(x1, x2) - reach, y1 - half, max(x1, x2) + reach, y1 + half)


def row(library, cells=16, capacitance=100e-15):
    """Memory cells on one input bus with Cf, a tied dummy MIM unit at each end, in a closed ptap
    ring, and the read end: a bootstrapped read-line driver under each cell, Trst and Sbus with
    their drivers."""
    if isinstance(cells, bool) or not isinstance(cells, int) or not SMALLEST_ROW <= cells <= LARGEST_ROW:
        raise ValueError(f"row: cells must be a whole number from {SMALLEST_ROW} to {LARGEST_ROW}, not {cells!r}")
    cell = sca_cell(library, capacitance)
    driver = read_driver(library)
    switch_driver = read_driver(library, SWITCH_BOOST, SWITCH_DRIVE)
    switches = read_switches(library)
    name = f"sca_row{cells}"
    writes = [f"W{k}" for k in range(cells)]
    reads = [f"R{k}" for k in range(cells)]
    nodes = [f"X{k}" for k in probed(cells)]

    def draw(name):
        canvas = Canvas(library, name)
        rdb = cell.port("RDB").box
        vss = cell.port("VSS").box
        dummy = mim_dummy(library, capacitance, vss.bottom, rails=[("RDB", rdb.bottom, rdb.top)])
        feedback = mim_feedback(library, capacitance, vss.bottom, ("RDB", rdb.bottom, rdb.top))

        # CELLS, CF AND DUMMIES
        prims = [dummy] + [cell] * cells + [feedback, dummy]
        placed = tile(canvas, prims, mirrored=[False] * (cells + 2) + [True],
                      join={"INB": "Metal5", "RDB": "Metal2", "VSS": "Metal1"})
        memory, cf = placed[1:-2], placed[-2]
        tiled_right = sum(p.footprint().width() for p in prims)
        height = cell.footprint().height()

        # READ DRIVER COLUMNS
        # Each driver hangs under its cell at the x of the cell's read gate; the RST and SBUS_EN
        # drivers follow under Cf and the right dummy, and the switch cell lies beyond them.
        line_x = driver.port("L").box.center().x
        gates = [ports["R"].box.center() for ports in memory]
        pitch = gates[1].x - gates[0].x if cells > 1 else cell.footprint().width()
        driver_x = [gate.x - line_x for gate in gates]
        driver_x += [driver_x[-1] + pitch + k * (pitch + tech.MX_E) for k in (1, 2)]
        columns = [driver] * cells + [switch_driver] * 2
        drivers_right = driver_x[-1] + switch_driver.bbox().right

        # READ SWITCHES
        # Trst and Sbus sit right of the row inside its ring, Trst because RDB is a storage
        # plate's net.
        sw_box = switches.bbox()
        sw_x = max(tiled_right + SWITCH_GAP, drivers_right + BUS_PITCH) - sw_box.left
        sw_y = -sw_box.bottom
        sw = {p.name: p.transformed(db.Trans(sw_x, sw_y)) for p in switches.ports}
        canvas.place(switches, sw_x, sw_y)
        row_right = sw_x + sw_box.right
        if sw_box.height() > height:
            raise ValueError("row: the read switches are taller than the memory cell")

        # VC BUS
        # A Metal2 rail along the row would add about 2.7 ohm a cell to the write switch's
        # source, so each cell's own rail is tapped left of its R stub through Via2 and Via3 to
        # a Metal4 bus over the switches, and the bus alone carries VC from cell to cell.
        first_rail = memory[0]["VC"].box
        bus_bottom = max(first_rail.bottom - 2 * tech.VIA_C1, stack_top(cell) + VC_BUS_CLEARANCE)
        bus_top = vss.top - tech.MX_A
        bus = canvas.box("Metal4", 0, bus_bottom, row_right + 2 * BUS_PITCH, bus_top)
        # Each cell's tap is one small cell placed at its rail, which keeps the row's own cell
        # file small at 64 cells; so are the read-gate stubs and the bus vias below.
        rail = memory[0]["VC"].box
        tap = Canvas(library, f"{name}_vc_tap")
        right = -cell.port("VC").box.left + VC_TAP
        tap.box("Metal2", 0, rail.bottom - tech.VIA_C1, rail.width(), rail.top + tech.VIA_C1)
        tap.box("Metal3", 0, rail.bottom - tech.VIA_C1, right, rail.top + tech.VIA_C1)
        for layer in ("Via2", "Via3"):
            cut_row(tap, layer, tech.VIA_C1, rail.bottom, right - tech.VIA_C1, rail.top, tech.VIA_B)
        tap = tap.prim(Circuit(tap.cell.name, []))
        for ports in memory:
            canvas.place(tap, ports["VC"].box.left, 0)

        # GUARD RING ON VSS
        footprint = db.Box(0, 0, row_right, height)
        inner = footprint.enlarged(RING_CLEARANCE, RING_CLEARANCE)
        ring_prim = guard_ring(library, inner, "ptap")
        ring = ring_prim.port("B").box                  # the first of its sides, the bottom one
        canvas.place(ring_prim)
        band = memory[0]["VSS"].box
        canvas.box("Metal1", inner.left, band.bottom, footprint.left, band.top)
        canvas.box("Metal1", tiled_right, band.bottom, inner.right, band.top)
        ring_bottom, ring_y = ring.bottom, ring.center().y

        # READ DRIVERS
        # Mirrored, so that L leaves at the top and the select comes in at the bottom.
        driver_top = ring_bottom - DRIVER_GAP
        selects = reads + ["RST", "SBUS_EN"]
        drivers = []
        for x, prim in zip(driver_x, columns):
            trans = db.Trans(db.Trans.M0, x, driver_top)
            canvas.cell.insert(db.CellInstArray(prim.cell.cell_index(), trans))
            drivers.append({p.name: p.transformed(trans) for p in prim.ports})

        # Read gates: a Metal3 stub from each driver's L up through the ring and the cell to the
        # R pad, which it meets through Via2 and Via1 just above the RDB rail.
        # The stub continues the driver's own Metal3 port column, which ends at the driver's edge.
        pad = (tech.VIA_A + 2 * tech.VIA_C1, tech.snap(tech.MX_D / (tech.VIA_A + 2 * tech.VIA_C1) + tech.GRID))
        stub = Canvas(library, f"{name}_read_stub")
        top, y = drivers[0]["L"].box.top, gates[0].y
        _wire(stub, "Metal3", 0, top - tech.MX_A, 0, y)
        stub.box("Metal2", -pad[1] // 2, y - pad[0] // 2, pad[1] // 2, y + pad[0] // 2)
        stub.cut("Via2", 0, y)
        stub.cut("Via1", 0, y)
        stub = stub.prim(Circuit(stub.cell.name, []))
        for ports, gate in zip(drivers, gates):
            if ports["L"].box.top != top or gate.y != y:
                raise ValueError("row: the read drivers or read gates are not in line")
            canvas.place(stub, gate.x, 0)

        # Trst and Sbus gates: Metal4 from the two drivers to lanes under the ring, then Metal3
        # up to the switch cell's columns.
        for ports, pin, lane in ((drivers[-2], "GR", 1), (drivers[-1], "GS", 2)):
            line = ports["L"].box
            y = ring_bottom - lane * LANE
            x = line.center().x
            _wire(canvas, "Metal4", x, line.top, x, y)
            target = sw[pin].box.center().x
            _wire(canvas, "Metal4", x, y, target, y)
            canvas.cut("Via3", target, y)
            _wire(canvas, "Metal3", target, y, target, sw[pin].box.top)

        # AOUT from Cf's Metal5 plate and INB from the last cell's, on Metal4 under the plates,
        # then along lanes inside the ring to the switch cell.
        plate = cf["AOUT"].box
        aout_x = plate.left + 2 * PAD["Metal4"]
        inb_x = memory[-1]["INB"].box.left + 2 * PAD["Metal4"]
        for net, x, lane in (("AOUT", aout_x, 1), ("INB", inb_x, 2)):
            y = -lane * 2 * LANE // 3 // tech.GRID * tech.GRID
            via_y = PAD["Metal4"]
            canvas.cut("Via4", x, via_y)
            _wire(canvas, "Metal4", x, via_y, x, y)
            target = sw[net].box.center().x
            _wire(canvas, "Metal4", x, y, target, y)
            canvas.cut("Via3", target, y)
            _wire(canvas, "Metal3", target, y, target, sw[net].box.top)
            if net == "AOUT":
                canvas.pin("AOUT", "Metal4", db.Box(target - tech.MX_A // 2, y - tech.MX_A // 2,
                                                   target + tech.MX_A // 2, y + tech.MX_A // 2), label=True)

        # RDB down from the rail to the switch cell's column
        rail_y = (rdb.bottom + rdb.top) // 2
        x = sw["RDB"].box.center().x
        canvas.box("Metal2", tiled_right - tech.MX_A, rdb.bottom, x + PAD["Metal2"] // 2, rdb.top)
        canvas.cut("Via2", x, rail_y)
        _wire(canvas, "Metal3", x, rail_y, x, sw["RDB"].box.bottom)

        # SUPPLY BUSES
        # Metal5 buses cross every driver's risers below its top row; VSS joins the ring at its
        # left end, VC the row's VC bus and VB the switch cell at the right end.
        left = min(ports["VSS"].box.left for ports in drivers) - BUS_PITCH
        right = row_right + 2 * BUS_PITCH
        vss_x, vc_x = left + BUS // 2, right - BUS // 2
        start, end = vss_x + BUS, vc_x - BUS
        buses = {}
        taps = Canvas(library, f"{name}_bus_taps")
        for k, net in enumerate(BUSES):
            y = driver_top - 6000 - k * BUS_PITCH
            low = left if net == "VSS" else start
            high = right if net == "VC" else end
            buses[net] = canvas.box("Metal5", low, y - BUS // 2, high, y + BUS // 2)
            taps.cut("Via4", drivers[0][net].box.center().x - driver_x[0], y)
        taps = taps.prim(Circuit(taps.cell.name, []))
        for x, ports in zip(driver_x, drivers):
            if any(ports[net].box.center().x - x != drivers[0][net].box.center().x - driver_x[0] for net in BUSES):
                raise ValueError("row: the read drivers' supply risers are not at the same x")
            canvas.place(taps, x, 0)
        canvas.box("Metal5", vss_x - BUS // 2, buses["VSS"].bottom, vss_x + BUS // 2, ring_y + PAD["Metal5"] // 2)
        canvas.place(via_stack(library, "Metal1", "Metal5"), vss_x, ring_y)
        canvas.box("Metal5", vc_x - BUS // 2, buses["VC"].bottom, vc_x + BUS // 2, bus_top)
        canvas.cut("Via4", vc_x, (bus_bottom + bus_top) // 2)
        vb_x = sw["VB"].box.center().x
        _wire(canvas, "Metal3", vb_x, sw["VB"].box.top, vb_x, buses["VB"].center().y)
        canvas.place(via_stack(library, "Metal3", "Metal5"), vb_x, buses["VB"].center().y)
        sw_vss = sw["VSS"].box.center().x
        _wire(canvas, "Metal3", sw_vss, sw["VSS"].box.top, sw_vss, ring_y)
        canvas.place(via_stack(library, "Metal1", "Metal3"), sw_vss, ring_y)

        # LABELS
        first = memory[0]
        canvas.pin("INB", "Metal5", first["INB"].box, label=True)
        canvas.pin("VC", "Metal4", db.Box(bus.left, bus.bottom, first["VC"].box.right, bus.top), label=True)
        canvas.pin("RDB", "Metal2", first["RDB"].box, label=True)
        canvas.pin("VSS", "Metal1", ring, label=True)
        for net in ("VDD", "VB", "VH"):
            canvas.pin(net, "Metal5", db.Box(start, buses[net].bottom, start + BUS, buses[net].top), label=True)
        for k, ports in enumerate(memory):
            canvas.pin(f"W{k}", "Metal1", ports["W"].box, label=True)
        for select, ports in zip(selects, drivers):
            box = ports["P"].box
            canvas.pin(select, "Metal4", db.Box(box.left, box.bottom, box.right, box.bottom + tech.MX_A),
                       label=True)
        for k in probed(cells):
            canvas.pin(f"X{k}", "TopMetal1", memory[k]["X"].box, label=True)

        # CIRCUIT
        circuit = Circuit(name, ["INB", "VC", "RDB", "AOUT", "VB", "VH", "RST", "SBUS_EN", *writes, *reads,
                                 *nodes, "VDD", "VSS"])
        for k in range(cells):
            circuit.instance(cell.circuit, f"C{k}", {"INB": "INB", "X": f"X{k}", "VC": "VC", "RDB": "RDB",
                                                     "W": f"W{k}", "R": f"L{k}", "VSS": "VSS"})
        circuit.instance(feedback.circuit, "CF", {"RDB": "RDB", "AOUT": "AOUT"})
        for label in ("DL", "DR"):
            circuit.instance(dummy.circuit, label, {"VSS": "VSS", "RDB": "RDB"})
        lines = [f"L{k}" for k in range(cells)] + ["GR", "GS"]
        for k, (select, line, prim) in enumerate(zip(selects, lines, columns)):
            circuit.instance(prim.circuit, f"D{k}" if k < cells else f"D{select}",
                             {"P": select, "L": line, "VC": "VC", "VB": "VB", "VH": "VH", "VDD": "VDD", "VSS": "VSS"})
        circuit.instance(switches.circuit, "SW", {"RDB": "RDB", "AOUT": "AOUT", "INB": "INB", "VB": "VB",
                                                  "GR": "GR", "GS": "GS", "VSS": "VSS"})
        return canvas.prim(circuit)

    return library.once(name, draw)
