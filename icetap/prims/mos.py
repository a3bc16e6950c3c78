from icetap import tech
from icetap.netlist import Circuit
from icetap.prims import Canvas, cut_row

END_DIFFUSION = tech.CNT_C + tech.CNT_A + tech.CNT_F      # outer source or drain
INNER_DIFFUSION = 2 * tech.CNT_F + tech.CNT_A              # between two gates
GATE_PAD = tech.CNT_A + 2 * tech.CNT_D


def nmos(library, w, l=tech.GAT_A, fingers=1):
    """NMOS with `fingers` gates of width w (nm) each; no body tie."""
    return _mos(library, "nmos", w, l, fingers)


def pmos(library, w, l=tech.GAT_A, fingers=1):
    """PMOS in its own NWell, which the caller ties with an ntap."""
    return _mos(library, "pmos", w, l, fingers)


def nmos_cap(library, w, l, fingers):
    """NMOS with every source and drain on one Metal1 strap, a capacitor from G to S."""
    return _mos(library, "nmos", w, l, fingers, joined=True)


def _mos(library, kind, w, l, fingers, joined=False):
    w, l = tech.snap(w), tech.snap(l)
    if w < tech.CNT_A + 2 * tech.CNT_C:
        raise ValueError(f"{kind}: w = {w} nm leaves no room for a contact")
    if l < tech.GAT_A:
        raise ValueError(f"{kind}: l = {l} nm is under the minimum {tech.GAT_A} nm")
    if fingers < 1:
        raise ValueError(f"{kind}: fingers must be at least 1")
    name = f"{kind}{'cap' if joined else ''}_w{w}_l{l}_nf{fingers}"
    return library.once(name, lambda name: _draw_mos(library, name, kind, w, l, fingers, joined))


def _draw_mos(library, name, kind, w, l, fingers, joined=False):
    canvas = Canvas(library, name)
    pitch = l + INNER_DIFFUSION
    gates = [END_DIFFUSION + k * pitch for k in range(fingers)]
    columns = [tech.CNT_C + tech.CNT_A // 2] + [g + l + tech.CNT_F + tech.CNT_A // 2 for g in gates]
    width = columns[-1] + tech.CNT_A // 2 + tech.CNT_C
    canvas.box("Activ", 0, 0, width, w)

    # SOURCE AND DRAIN COLUMNS
    stripes = []
    for x in columns:
        cuts = cut_row(canvas, "Cont", x - tech.CNT_A // 2, tech.CNT_C,
                       x + tech.CNT_A // 2, w - tech.CNT_C, tech.CNT_B)
        bottom, top = cuts.bottom - tech.M1_C1, cuts.top + tech.M1_C1
        shortfall = tech.M1_D // tech.M1_A - (top - bottom)
        if shortfall > 0:
            grow = tech.snap(shortfall / 2 + tech.GRID)
            bottom, top = bottom - grow, top + grow
        stripes.append(canvas.box("Metal1", x - tech.M1_A // 2, bottom, x + tech.M1_A // 2, top))

    # GATES AND THEIR CONTACT BAR
    # Centred contact columns can stop well short of a wide device's top edge, so the gate
    # contact keeps its own clearance to Activ as well as the Metal1 space to the stripes.
    pad_bottom = max(s.top for s in stripes) + tech.M1_B
    contact_bottom = max(pad_bottom + (GATE_PAD - tech.CNT_A) // 2, w + tech.CNT_E)
    pad_bottom = contact_bottom - (GATE_PAD - tech.CNT_A) // 2
    bar_bottom = contact_bottom - tech.CNT_D
    centres = [g + l // 2 for g in gates]
    for g in gates:
        canvas.box("GatPoly", g, -tech.GAT_C, g + l, bar_bottom)
    left, right = centres[0] - GATE_PAD // 2, centres[-1] + GATE_PAD // 2
    canvas.box("GatPoly", min(left, gates[0]), bar_bottom, max(right, gates[-1] + l), bar_bottom + GATE_PAD)
    for x in centres:
        canvas.box("Cont", x - tech.CNT_A // 2, contact_bottom, x + tech.CNT_A // 2,
                   contact_bottom + tech.CNT_A)
    gate = canvas.box("Metal1", left, pad_bottom, right, pad_bottom + GATE_PAD)

    # STRAPS
    sources, drains = stripes[0::2], stripes[1::2]
    source, drain, drain_metal = sources[0], drains[0], "Metal1"
    if joined:
        # Every stripe is one net, so the strap meets the stripe ends with no gap.
        strap_top = min(s.bottom for s in stripes)
        source = canvas.box("Metal1", stripes[0].left, strap_top - GATE_PAD, stripes[-1].right,
                            strap_top)
    elif len(sources) > 1:
        strap_top = min(s.bottom for s in stripes) - tech.M1_B
        source = canvas.box("Metal1", sources[0].left, strap_top - tech.M1_A,
                            sources[-1].right, strap_top)
        for s in sources:
            canvas.box("Metal1", s.left, strap_top - tech.M1_A, s.right, s.bottom)
    # The source strap closes the space under the stripes, so every drain of a multi-finger
    # device leaves on a Metal2 strap, even a lone one.
    if len(sources) > 1 and not joined:
        via_y = (drains[0].bottom + drains[0].top) // 2
        half = tech.VIA_A // 2
        for d in drains:
            x = d.center().x
            canvas.box("Metal1", x - half - tech.VIA_C, via_y - half - tech.VIA_C1,
                       x + half + tech.VIA_C, via_y + half + tech.VIA_C1)
            canvas.box("Via1", x - half, via_y - half, x + half, via_y + half)
        left = drains[0].center().x - half - tech.VIA_C1
        right = max(drains[-1].center().x + half + tech.VIA_C1, left + tech.MX_D // tech.MX_A + tech.GRID)
        drain = canvas.box("Metal2", left, via_y - tech.MX_A // 2, right, via_y + tech.MX_A // 2)
        drain_metal = "Metal2"

    # IMPLANT AND WELL
    if kind == "pmos":
        canvas.box("pSD", -tech.PSD_C, -tech.PSD_I, width + tech.PSD_C, w + tech.PSD_I)
        canvas.box("NWell", -tech.NW_C, -tech.NW_C, width + tech.NW_C, w + tech.NW_C)

    if not joined:
        canvas.pin("D", drain_metal, drain)
    canvas.pin("G", "Metal1", gate)
    canvas.pin("S", "Metal1", source)
    circuit = Circuit(name, ["G", "S", "B"] if joined else ["D", "G", "S", "B"])
    model = tech.NMOS if kind == "nmos" else tech.PMOS
    terminals = ["S" if joined else "D", "G", "S", "B"]
    circuit.add(model, "M", terminals, w=fingers * w * 1e-9, l=l * 1e-9, ng=fingers)
    return canvas.prim(circuit)
