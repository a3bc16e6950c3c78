import klayout.db as db

from icetap import tech
from icetap.netlist import Circuit
from icetap.prims import Canvas
from icetap.prims.cmim import cmim_unit
from icetap.prims.mos import nmos, pmos
from icetap.prims.tie import TIE, guard_ring, ntap, ptap

# Cells that exist only so that DRC and LVS see every primitive and option.


def nmos_fingers(library):
    device = nmos(library, 1000, fingers=3)
    canvas = Canvas(library, "test_nmos_nf3")
    ports = {p.name: p for p in canvas.place(device)}
    tie = ptap(library, 2 * TIE)
    body = canvas.place(tie, -2 * TIE - tech.ACT_B - tech.PSD_J, 0)[0]
    circuit = Circuit(canvas.cell.name, ["D", "G", "S", "B"])
    circuit.merge(device.circuit, "M1", {"D": "D", "G": "G", "S": "S", "B": "B"})
    for name in ("D", "G", "S"):
        canvas.pin(name, ports[name].metal, ports[name].box, label=True)
    canvas.pin("B", "Metal1", body.box, label=True)
    return canvas.prim(circuit)


def pmos_fingers(library):
    device = pmos(library, 1000, fingers=2)
    canvas = Canvas(library, "test_pmos_nf2")
    ports = {p.name: p for p in canvas.place(device)}

    # The tie's NWell overlaps the device's, so both wells are one.
    tie = ntap(library, TIE, 1000)
    body = canvas.place(tie, -tech.PSD_C - tech.PSD_C1 - tech.ACT_B - TIE, 0)[0]
    circuit = Circuit(canvas.cell.name, ["D", "G", "S", "B"])
    circuit.merge(device.circuit, "M1", {"D": "D", "G": "G", "S": "S", "B": "B"})
    for name in ("D", "G", "S"):
        canvas.pin(name, ports[name].metal, ports[name].box, label=True)
    canvas.pin("B", "Metal1", body.box, label=True)
    return canvas.prim(circuit)


def ringed_nmos(library):
    device = nmos(library, 2000, fingers=2)
    canvas = Canvas(library, "test_ring")
    ports = {p.name: p for p in canvas.place(device)}
    clearance = 600
    box = device.bbox().enlarged(clearance, clearance)
    ring = canvas.place(guard_ring(library, box, "ptap"))
    circuit = Circuit(canvas.cell.name, ["D", "G", "S", "B"])
    circuit.merge(device.circuit, "M1", {"D": "D", "G": "G", "S": "S", "B": "B"})
    for name in ("D", "G", "S"):
        canvas.pin(name, ports[name].metal, ports[name].box, label=True)
    canvas.pin("B", "Metal1", ring[0].box, label=True)
    return canvas.prim(circuit)


def small_mim(library):
    unit = cmim_unit(library, 20e-15)
    canvas = Canvas(library, "test_cmim_20f")
    ports = {p.name: p for p in canvas.place(unit)}
    circuit = Circuit(canvas.cell.name, ["PLUS", "MINUS"])
    circuit.merge(unit.circuit, "C1", {"PLUS": "PLUS", "MINUS": "MINUS"})
    for name in ("PLUS", "MINUS"):
        canvas.pin(name, ports[name].metal, ports[name].box, label=True)
    return canvas.prim(circuit)


TEST_CELLS = [nmos_fingers, pmos_fingers, ringed_nmos, small_mim]
