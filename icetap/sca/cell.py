import klayout.db as db

from icetap import tech
from icetap.netlist import Circuit
from icetap.prims import Canvas, Library
from icetap.prims.cmim import cmim_unit, plate_stack
from icetap.prims.mos import nmos
from icetap.prims.tie import ptap
from icetap.prims.via import PAD

PORTS = ["INB", "X", "VC", "RDB", "W", "R", "VSS"]

# Sizes from the voltage-plan study
WRITE_W = 1500
READ_W = 2000
SWITCH_L = 130


def sca_cell(library=None, capacitance=100e-15, write_w=WRITE_W, read_w=READ_W, l=SWITCH_L):
    """Memory cell: Ci from INB to the storage node X, write switch X to VC, read switch X to RDB.

    X is the TopMetal1 plate, so the Metal5 plate on INB shields it from the wiring below."""
    library = library or Library()
    write = nmos(library, write_w, l)
    read = nmos(library, read_w, l)
    cap = cmim_unit(library, capacitance)
    name = "sca_cell"
    canvas = Canvas(library, name)
    circuit = Circuit(name, PORTS)

    # CAPACITOR
    plate = cap.bbox().width()
    centre = tech.snap(plate / 2)
    cap_ports = {p.name: p for p in canvas.place(cap)}
    circuit.merge(cap.circuit, "CI", {"PLUS": "X", "MINUS": "INB"})

    # STORAGE NODE DOWN TO METAL1
    stack_y = plate_stack(canvas, cap_ports).y
    top_plate = cap_ports["PLUS"].box

    # SWITCHES
    # The write switch keeps its drain on the right and the read switch is mirrored, so both
    # drains face the stack with one Activ space between them.
    device_y = stack_y + PAD["Metal1"]
    width = write.bbox().right
    gap = tech.ACT_B // 2
    write_ports = {p.name: p for p in canvas.place(write, centre - gap - width, device_y)}
    read_ports = {p.name: p for p in canvas.place(read, centre + gap + read.bbox().right, device_y,
                                                  mirror=True, rotation=2)}
    circuit.merge(write.circuit, "MW", {"D": "X", "G": "W", "S": "VC", "B": "VSS"})
    circuit.merge(read.circuit, "MR", {"D": "X", "G": "R", "S": "RDB", "B": "VSS"})
    drains = write_ports["D"].box + read_ports["D"].box
    canvas.box("Metal1", drains.left, stack_y - PAD["Metal1"] // 2, drains.right,
               min(write_ports["D"].box.top, read_ports["D"].box.top))

    # VC AND RDB RAILS
    sources = {"VC": write_ports["S"].box, "RDB": read_ports["S"].box}
    # Both vias sit where the two source stripes overlap, clear of the gate pads.
    via_half = tech.VIA_A // 2 + tech.VIA_C1
    low = max(s.bottom for s in sources.values()) + via_half
    high = min(s.top for s in sources.values()) - via_half
    if high - low < tech.MX_A + tech.MX_E:
        raise ValueError("sca_cell: switches too narrow for the VC and RDB rails")
    # VC stops half a Metal2 space short of each edge, so that a row carries VC on its own
    # wide bus and the rail does not run in parallel with it from cell to cell.
    for net, y in (("VC", low), ("RDB", high)):
        inset = tech.MX_B // 2 if net == "VC" else 0
        rail = canvas.box("Metal2", inset, y - tech.MX_A // 2, plate - inset, y + tech.MX_A // 2)
        _via1(canvas, sources[net].center().x, y)
        canvas.pin(net, "Metal2", rail, label=True)

    # SUBSTRATE TIE
    gates = write_ports["G"].box + read_ports["G"].box
    tie_y = gates.top + tech.M1_B
    tie = ptap(library, plate)
    tie_ports = canvas.place(tie, 0, tie_y)

    # LABELS
    canvas.pin("INB", "Metal5", cap_ports["MINUS"].box, label=True)
    canvas.pin("X", "TopMetal1", top_plate, label=True)
    canvas.pin("W", "Metal1", write_ports["G"].box, label=True)
    canvas.pin("R", "Metal1", read_ports["G"].box, label=True)
    canvas.pin("VSS", "Metal1", tie_ports[0].box, label=True)
    return canvas.prim(circuit, abutment=db.Box(0, 0, plate, tie_ports[0].box.top))


def _via1(canvas, x, y):
    half = tech.VIA_A // 2
    canvas.box("Via1", x - half, y - half, x + half, y + half)
    canvas.box("Metal1", x - half - tech.VIA_C - 15, y - half - tech.VIA_C1,
               x + half + tech.VIA_C + 15, y + half + tech.VIA_C1)
