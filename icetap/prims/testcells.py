import klayout.db as db

from icetap import tech
from icetap.netlist import Circuit
from icetap.prims import Canvas
from icetap.prims.cmim import cmim_row, cmim_unit
from icetap.prims.mos import nmos, pmos
from icetap.prims.tie import TIE, guard_ring, ntap, ptap
from icetap.prims.boost import read_driver
from icetap.prims.chain_stage import chain_stage
from icetap.prims.mirror import mirror
from icetap.prims.sin import sin_switch
from icetap.prims.starved import starved_inv
from icetap.prims.tgate import tgate

# Cells that exist only so that DRC and LVS see every primitive and option.


def _device_cell(library, name, device, body):
    """A transistor with the body tie that body(canvas) places, ports D G S B labelled."""
    canvas = Canvas(library, name)
    ports = {p.name: p for p in canvas.place(device)}
    tie = body(canvas)
    circuit = Circuit(name, ["D", "G", "S", "B"])
    circuit.merge(device.circuit, "M1", {"D": "D", "G": "G", "S": "S", "B": "B"})
    for port in ("D", "G", "S"):
        canvas.pin(port, ports[port].metal, ports[port].box, label=True)
    canvas.pin("B", "Metal1", tie.box, label=True)
    return canvas.prim(circuit)


def nmos_fingers(library):
    tie = ptap(library, 2 * TIE)
    return _device_cell(library, "test_nmos_nf3", nmos(library, 1000, fingers=3),
                        lambda canvas: canvas.place(tie, -2 * TIE - tech.ACT_B - tech.PSD_J, 0)[0])


def pmos_fingers(library):
    # The tie's NWell overlaps the device's, so both wells are one.
    tie = ntap(library, TIE, 1000)
    return _device_cell(library, "test_pmos_nf2", pmos(library, 1000, fingers=2),
                        lambda canvas: canvas.place(tie, -tech.PSD_C - tech.PSD_C1 - tech.ACT_B - TIE, 0)[0])


def ringed_nmos(library):
    device = nmos(library, 2000, fingers=2)
    ring = guard_ring(library, device.bbox().enlarged(600, 600), "ptap")
    return _device_cell(library, "test_ring", device, lambda canvas: canvas.place(ring)[0])


def small_mim(library):
    unit = cmim_unit(library, 20e-15)
    canvas = Canvas(library, "test_cmim_20f")
    ports = {p.name: p for p in canvas.place(unit)}
    circuit = Circuit(canvas.cell.name, ["PLUS", "MINUS"])
    circuit.merge(unit.circuit, "C1", {"PLUS": "PLUS", "MINUS": "MINUS"})
    for name in ("PLUS", "MINUS"):
        canvas.pin(name, ports[name].metal, ports[name].box, label=True)
    return canvas.prim(circuit)


def small_mim_row(library):
    """The bare MIM row in a ptap ring tied to its dummies, as the project's layout rules want."""
    row = cmim_row(library, 4, 20e-15)
    canvas = Canvas(library, "test_cmim_row4")
    ports = canvas.place(row)
    circuit = Circuit(canvas.cell.name, row.circuit.ports)
    circuit.instance(row.circuit, "X1", {p: p for p in row.circuit.ports})
    footprint = row.footprint()
    inner = db.Box(0, 0, footprint.width(), footprint.top).enlarged(1000, 1000)
    canvas.place(guard_ring(library, inner, "ptap"))
    tie = [port for port in ports if port.name == "VSS"][0].box
    canvas.box("Metal1", inner.left, tie.bottom, footprint.width(), tie.top)
    for port in ports:
        canvas.pin(port.name, port.metal, port.box, label=True)
    return canvas.prim(circuit)


TEST_CELLS = [nmos_fingers, pmos_fingers, ringed_nmos, small_mim, small_mim_row]


def _wrapped(library, name, prim, metals=("Metal3",)):
    """A row cell placed alone, its ports labelled on the metals where they leave it."""
    canvas = Canvas(library, name)
    ports = canvas.place(prim)
    circuit = Circuit(name, prim.circuit.ports)
    circuit.instance(prim.circuit, "X1", {p: p for p in prim.circuit.ports})
    for port in ports:
        if port.metal in metals:
            canvas.pin(port.name, port.metal, port.box, label=True)
    return canvas.prim(circuit)


def starved(library):
    return _wrapped(library, "test_starved_inv", starved_inv(library))


def bias_mirror(library):
    return _wrapped(library, "test_mirror", mirror(library))


def transmission_gate(library):
    return _wrapped(library, "test_tgate", tgate(library, 2000, 4000))


def read_line_driver(library):
    # A column's ports leave on its Metal4 risers.
    return _wrapped(library, "test_read_driver", read_driver(library), metals=("Metal4",))


def input_switch(library):
    # IN and INB leave on Metal5, the probes of half A's boost capacitor on its plates, and the
    # rest on Metal4 risers.
    return _wrapped(library, "test_sin_switch", sin_switch(library), metals=("Metal4", "Metal5", "TopMetal1"))


def write_chain_stage(library):
    # DIN and DOUT leave on Metal5 stubs at the side edges, the rest on Metal4 risers.
    return _wrapped(library, "test_chain_stage", chain_stage(library), metals=("Metal4", "Metal5"))


TEST_CELLS += [starved, bias_mirror, transmission_gate, read_line_driver, input_switch,
               write_chain_stage]
