import math

import klayout.db as db

from icetap import tech
from icetap.netlist import Circuit
from icetap.prims import Canvas, cut_row

VIA_MARGIN = tech.TM1_IN_MIM + tech.TV1_D        # MIM edge to the first Vmim
SMALLEST_SIDE = 2 * VIA_MARGIN + tech.TV1_A      # one Vmim


def mim_capacitance(side_nm):
    """cap_cmim of a square MIM at the typical corner, in farads."""
    side = side_nm * tech.DBU_UM
    return tech.CMIM_AREA_F_PER_UM2 * side * side + tech.CMIM_PERIM_F_PER_UM * 4 * side


def mim_side(capacitance):
    """Side in nm of the square MIM nearest to a capacitance, on a 10 nm grid."""
    area, perimeter = tech.CMIM_AREA_F_PER_UM2, 4 * tech.CMIM_PERIM_F_PER_UM
    side_um = (-perimeter + math.sqrt(perimeter ** 2 + 4 * area * capacitance)) / (2 * area)
    side = int(round(side_um / tech.DBU_UM / 10)) * 10
    if side < SMALLEST_SIDE or side * side < tech.MIM_F:
        raise ValueError(f"cmim_unit: {capacitance * 1e15:.3g} fF is under the smallest MIM unit "
                         f"({mim_capacitance(SMALLEST_SIDE) * 1e15:.3g} fF)")
    if side * side > tech.MIM_G:
        raise ValueError(f"cmim_unit: {capacitance * 1e12:.4g} pF is over the largest MIM device "
                         f"({mim_capacitance(int(math.sqrt(tech.MIM_G))) * 1e12:.4g} pF)")
    return side


def cmim_unit(library, capacitance=100e-15):
    """Square MIM capacitor; PLUS is the TopMetal1 plate, MINUS the Metal5 plate.

    The origin is the lower left corner of the Metal5 plate."""
    side = mim_side(capacitance)
    name = f"cmim_{side}"

    def draw(name):
        canvas = Canvas(library, name)
        edge = tech.MIM_C
        plate = side + 2 * edge
        bottom = canvas.box("Metal5", 0, 0, plate, plate)
        canvas.box("MIM", edge, edge, edge + side, edge + side)
        inset = edge + tech.TM1_IN_MIM
        top = canvas.box("TopMetal1", inset, inset, plate - inset, plate - inset)
        cut_row(canvas, "Vmim", edge + VIA_MARGIN, edge + VIA_MARGIN,
                edge + side - VIA_MARGIN, edge + side - VIA_MARGIN, tech.VMIM_SPACE)
        canvas.pin("PLUS", "TopMetal1", top)
        canvas.pin("MINUS", "Metal5", bottom)
        circuit = Circuit(name, ["PLUS", "MINUS"])
        circuit.add(tech.CMIM, "C", ["PLUS", "MINUS"], w=side * 1e-9, l=side * 1e-9)
        return canvas.prim(circuit)

    return library.once(name, draw)


# PLATE STACK
def plate_stack(canvas, unit_ports):
    """Via stack from the TopMetal1 plate of a MIM unit at the origin down to Metal1, placed just
    above the unit's Metal5 plate, with its TopMetal1 strap. Returns the stack's centre."""
    from icetap.prims.via import PAD, via_stack

    plate = unit_ports["MINUS"].box.width()
    centre = tech.snap(plate / 2)
    stack_y = plate + tech.MX_E + PAD["Metal5"] // 2
    canvas.place(via_stack(canvas.library, "Metal1", "TopMetal1"), centre, stack_y)
    half = tech.TM1_A // 2
    canvas.box("TopMetal1", centre - half, unit_ports["PLUS"].box.top - tech.TM1_A, centre + half, stack_y + half)
    return db.Point(centre, stack_y)


# DUMMY UNITS AND ROWS
def mim_dummy(library, capacitance, tie_y, gap=tech.MX_E, rails=()):
    """MIM unit with both plates tied through one via stack to a ptap tie at tie_y.

    The footprint is the Metal5 plate plus gap on its right, so the plate keeps the wide-line
    Metal5 space from a neighbour's plate. rails are (name, bottom, top) Metal2 lines that run
    through the full width and are left unconnected here."""
    from icetap.prims.tie import TIE, ptap
    from icetap.prims.via import PAD

    unit = cmim_unit(library, capacitance)
    plate = unit.bbox().width()
    width = plate + tech.snap(gap)
    name = f"mim_dummy_{unit.name}_t{tie_y}_g{width - plate}" + "".join(f"_{n}{b}" for n, b, _ in rails)

    def draw(name):
        canvas = Canvas(library, name)
        ports = {p.name: p for p in canvas.place(unit)}

        # PLATES TO ONE STACK
        stack = plate_stack(canvas, ports)
        centre, stack_y = stack.x, stack.y
        half = PAD["Metal5"] // 2
        canvas.box("Metal5", centre - half, plate - half, centre + half, stack_y + half)

        # STACK TO THE TIE
        if tie_y < stack_y + PAD["Metal1"]:
            raise ValueError(f"mim_dummy: tie at {tie_y} nm overlaps the plate stack")
        half = PAD["Metal1"] // 2
        canvas.box("Metal1", centre - half, stack_y - half, centre + half, tie_y + TIE // 2)
        tie = canvas.place(ptap(library, width), 0, tie_y)[0]
        canvas.pin("VSS", "Metal1", tie.box)

        for rail, bottom, top in rails:
            canvas.pin(rail, "Metal2", canvas.box("Metal2", 0, bottom, width, top))
        circuit = Circuit(name, ["VSS"] + [rail for rail, _, _ in rails])
        circuit.merge(unit.circuit, "C", {"PLUS": "VSS", "MINUS": "VSS"})
        return canvas.prim(circuit, abutment=db.Box(0, 0, width, tie.box.top))

    return library.once(name, draw)


def mim_feedback(library, capacitance, tie_y, rail, gap=tech.MX_E):
    """The feedback capacitor Cf: a MIM unit like Ci with its TopMetal1 plate on RDB, through a
    via stack to the RDB rail (name, bottom, top on Metal2), and its Metal5 plate on AOUT.

    The footprint is gap on the left of the Metal5 plate, so the plate keeps the wide-line
    Metal5 space from the input bus of the cell before it, and the width of a cell."""
    from icetap.prims.tie import ptap
    from icetap.prims.via import PAD

    unit = cmim_unit(library, capacitance)
    plate = unit.bbox().width()
    net, rail_bottom, rail_top = rail
    name = f"mim_feedback_{unit.name}_t{tie_y}_g{gap}_{net}{rail_bottom}"

    def draw(name):
        canvas = Canvas(library, name)
        ports = {p.name: p for p in canvas.place(unit)}
        stack = plate_stack(canvas, ports)
        if rail_bottom < stack.y + PAD["Metal2"]:
            raise ValueError(f"mim_feedback: the {net} rail at {rail_bottom} nm overlaps the plate stack")
        half = tech.MX_A // 2
        canvas.box("Metal2", stack.x - half, stack.y, stack.x + half, rail_top)
        canvas.pin(net, "Metal2", canvas.box("Metal2", -gap, rail_bottom, plate, rail_top))
        tie = canvas.place(ptap(library, plate + gap), -gap, tie_y)[0]
        canvas.pin("VSS", "Metal1", tie.box)
        canvas.pin("AOUT", "Metal5", ports["MINUS"].box)
        circuit = Circuit(name, [net, "AOUT"])
        circuit.merge(unit.circuit, "C", {"PLUS": net, "MINUS": "AOUT"})
        return canvas.prim(circuit, abutment=db.Box(-gap, 0, plate, tie.box.top))

    return library.once(name, draw)


def cmim_row(library, n, capacitance=100e-15, dummies=1):
    """n MIM units on one Metal5 plate (MINUS) at the unit pitch, with dummies tied units at
    each end. Ports: PLUS0 to PLUSn-1, MINUS and VSS."""
    from icetap.prims.via import PAD
    from icetap.tile import tile

    if isinstance(n, bool) or not isinstance(n, int) or n < 1:
        raise ValueError(f"cmim_row: n must be a whole number of units, 1 or more, not {n!r}")
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
        raise ValueError(f"cmim_row: dummies must be a whole number, 0 or more, not {dummies!r}")
    unit = cmim_unit(library, capacitance)
    plate = unit.bbox().width()
    tie_y = plate + tech.MX_E + PAD["Metal5"] + tech.M1_B + PAD["Metal1"]
    name = f"cmim_row_{n}x{unit.name}_d{dummies}"

    def draw(name):
        canvas = Canvas(library, name)
        left = mim_dummy(library, capacitance, tie_y)
        row = [(left, True)] * dummies + [(unit, False)] * n + [(left, True)] * dummies
        joins = {"MINUS": "Metal5", "VSS": "Metal1"} if dummies else {"MINUS": "Metal5"}
        placed = tile(canvas, [prim for prim, _ in row], mirrored=[k >= dummies + n for k in range(len(row))],
                      join=joins)
        circuit = Circuit(name, [f"PLUS{k}" for k in range(n)] + ["MINUS"] + (["VSS"] if dummies else []))
        for k, (ports, (prim, dummy)) in enumerate(zip(placed, row)):
            if dummy:
                circuit.merge(prim.circuit, f"D{k}", {"VSS": "VSS"})
            else:
                index = k - dummies
                circuit.merge(prim.circuit, f"C{index}", {"PLUS": f"PLUS{index}", "MINUS": "MINUS"})
                canvas.pin(f"PLUS{index}", "TopMetal1", ports["PLUS"].box)
        units = [ports for ports, (_, dummy) in zip(placed, row) if not dummy]
        canvas.pin("MINUS", "Metal5", units[0]["MINUS"].box)
        ties = [ports["VSS"].box for ports, (_, dummy) in zip(placed, row) if dummy]
        if ties:
            canvas.pin("VSS", "Metal1", ties[0])
        return canvas.prim(circuit)

    return library.once(name, draw)
