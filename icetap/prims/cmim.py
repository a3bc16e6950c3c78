import math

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
