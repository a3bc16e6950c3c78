from icetap import tech
from icetap.netlist import Circuit
from icetap.prims import Canvas

PAD = {
    "Metal1": 300,            # Via1 with end caps, and M1.d
    "Metal2": 380,            # M2.d
    "Metal3": 380,
    "Metal4": 380,
    "Metal5": tech.TV1_A + 2 * tech.TV1_C,
    "TopMetal1": tech.TM1_A,
}
CUT = {"Via1": tech.VIA_A, "Via2": tech.VIA_A, "Via3": tech.VIA_A, "Via4": tech.VIA_A,
       "TopVia1": tech.TV1_A}


def via_stack(library, bottom="Metal1", top="TopMetal1"):
    """Single vias stacked from one metal to another, centred on the origin."""
    first, last = tech.METALS.index(bottom), tech.METALS.index(top)
    if not first < last <= tech.METALS.index("TopMetal1"):
        raise ValueError(f"via_stack: no stack from {bottom} to {top}")
    name = f"via_{bottom.lower()}_{top.lower()}"

    def draw(name):
        canvas = Canvas(library, name)
        metals = tech.METALS[first:last + 1]
        for metal in metals:
            half = PAD[metal] // 2
            box = canvas.box(metal, -half, -half, half, half)
            if metal in (bottom, top):
                canvas.pin("bottom" if metal == bottom else "top", metal, box)
        for metal in metals[:-1]:
            half = CUT[tech.VIAS[metal]] // 2
            canvas.box(tech.VIAS[metal], -half, -half, half, half)
        return canvas.prim(Circuit(name, ["bottom", "top"]))

    return library.once(name, draw)
