import math

import klayout.db as db

from icetap import tech
from icetap.netlist import Circuit
from icetap.prims import Canvas
from icetap.prims.column import Column
from icetap.prims.mos import INNER_DIFFUSION, pmos
from icetap.prims.row import CAP, HALF, SPACE_SAME, SPACE_TIE, TRACK
from icetap.prims.starved import STARVE_L, STARVE_N, STARVE_P, SWITCH_N, SWITCH_P, starved_inv
from icetap.prims.tie import TIE, ntap
from icetap.prims.via import PAD, via_stack

PORTS = ["DIN", "DOUT", "W", "TAP", "ISTARVE", "VBP", "VC", "VH", "VDD", "VSS"]

# SIZES, nm: total width and fingers, at the minimum length but for MCB
SIZES = {
    "MSN": (2000, 1),
    "MSP": (4000, 1),
    "MIN": (8000, 4),
    "MIP": (16000, 4),
    "MBN": (30000, 10),
    "MBP": (60000, 20),
    "MDN": (500, 1),
    "MDP": (1000, 1),
    "MC": (2000, 1),
    "MD1": (2000, 1),
    "MD2": (2000, 1),
    "MT": (2000, 1),
    "MCH": (500, 1),
    "MGN": (1000, 1),
    "MGU": (500, 1),
    "MCB": (240000, 24),
    "MDUM": (6000, 2),
}
BOOST_L = 1000                # MCB

# DEVICES: kind, drain, gate, source, body
NETS = {
    "MSN": ("nmos", "TAP", "A", "VSS", "VSS"),
    "MSP": ("pmos", "TAP", "A", "VDD", "VDD"),
    "MIN": ("nmos", "BN", "TAP", "VSS", "VSS"),
    "MIP": ("pmos", "BN", "TAP", "VDD", "VDD"),
    "MBN": ("nmos", "B", "BN", "VSS", "VSS"),
    "MBP": ("pmos", "B", "BN", "VH", "VDD"),
    "MDN": ("nmos", "MDB", "B", "VSS", "VSS"),
    "MDP": ("pmos", "MDB", "B", "VDD", "VDD"),
    "MC": ("nmos", "W", "VDD", "M1", "VSS"),
    "MD1": ("nmos", "M1", "BN", "M2", "VSS"),
    "MD2": ("nmos", "M2", "MDB", "VSS", "VSS"),
    "MT": ("pmos", "W", "G", "T", "T"),
    "MCH": ("pmos", "T", "W", "VC", "T"),
    "MGN": ("nmos", "G", "TAP", "B", "VSS"),
    "MGU": ("nmos", "VDD", "MDB", "G", "VSS"),
    "MCB": ("pmos", "T", "B", "T", "T"),
    "MDUM": ("nmos", "VSS", "DOUT", "VSS", "VSS"),
}

# RISERS, nm
# B lands on MCB's gate bar, and G, W and VC on MT and MCH. BN and TAP lie right of the
# multi-finger drivers, because a row puts no gate column over a multi-finger device.
RISERS = {"VSS": 200, "B": 800, "ISTARVE": 1400, "DIN": 2000, "A": 2600, "VDD": 3200, "VBP": 3800,
          "MDB": 4400, "DOUT": 5000, "G": 5600, "W": 6200, "VC": 6800, "BN": 7400, "TAP": 8000,
          "VH": 8600}
REACH = {"W": "top", "TAP": "bottom", "ISTARVE": "both", "VBP": "both", "VC": "both", "VH": "both",
         "VDD": "both", "VSS": "both"}

# FOOTPRINT, nm
CELL_PITCH = 9370             # memory cell
WIDTH = 9040                  # the read driver's, so that stages at the cell pitch keep their space

# BOOSTED WELL
# MCB, MT and MCH share one NWell on T, and the next stage's well on its own T lies one cell
# pitch away, 1.8 um clear of it (NW.b1). So MCB's gates run along x, each as wide as that
# well allows, and it is drawn as more gates than its SPICE fingers, of the same total width
# to the grid.
WELL_SPACE = 1800             # NW.b1
BOOST_GATES = math.ceil(SIZES["MCB"][0] / (CELL_PITCH - WELL_SPACE - 2 * tech.NW_C))
BOOST_GATE_W = tech.snap(SIZES["MCB"][0] / BOOST_GATES)
# An NWell tie splits MCB 16 um up and another sits beside MT, so that no P+ diffusion of the
# well lies over 20 um from a tie (LU.a).
LOWER_GATES = 11


def chain_stage(library):
    """Write-chain stage one memory-cell pitch wide: two starved inverters from DIN to DOUT, and
    the bootstrapped write-line driver on their middle node A.

    TAP is A inverted, BN is TAP inverted, and the bottom plate B of the boost capacitor MCB is
    BN inverted, high at VH. While B is low, BN and MDB are high, the cascoded pull-down MC,
    MD1, MD2 holds W at 0 and MCH holds T at VC. When B rises, the pull-down opens, MT joins W
    to T and the capacitor lifts both to about VC + VH."""

    def draw(name):
        column = Column(library, name, REACH, RISERS, wide=["VDD", "VSS"])

        # STARVED INVERTERS AND THE TAP AND MDB INVERTERS
        row = column.row(["DIN", "A", "DOUT", "ISTARVE", "TAP", "MDB", "B", "VSS"])
        row.tie("VSS")
        _device(row, "MDN")
        row.nmos("sn1", "ISTARVE", "VSS", "VSS", STARVE_N, STARVE_L, name="XS1_MNS")
        row.nmos("A", "DIN", "sn1", "VSS", SWITCH_N, name="XS1_MN")
        row.nmos("DOUT", "A", "sn2", "VSS", SWITCH_N, name="XS2_MN")
        row.nmos("sn2", "ISTARVE", "VSS", "VSS", STARVE_N, STARVE_L, name="XS2_MNS")
        _device(row, "MSN")

        row = column.row(["DIN", "A", "DOUT", "VBP", "TAP", "MDB", "B", "VDD"])
        row.tie("VDD", "ntap")
        _device(row, "MDP")
        row.pmos("A", "DIN", "sp1", "VDD", SWITCH_P, name="XS1_MP")
        row.pmos("sp1", "VBP", "VDD", "VDD", STARVE_P, STARVE_L, name="XS1_MPS")
        row.pmos("DOUT", "A", "sp2", "VDD", SWITCH_P, name="XS2_MP")
        row.pmos("sp2", "VBP", "VDD", "VDD", STARVE_P, STARVE_L, name="XS2_MPS")
        _device(row, "MSP")

        # BN
        row = column.row(["TAP", "BN", "VDD", "VSS"])
        row.tie("VSS")
        _device(row, "MIN")
        row.tie("VDD", "ntap")
        _device(row, "MIP")

        # BOTTOM PLATE
        # MBP's twenty fingers are too wide for the pitch, so it is drawn in two rows of ten,
        # which LVS takes as one device, the two being in parallel.
        for _ in range(2):
            row = column.row(["B", "BN", "VH", "VDD"])
            row.tie("VDD", "ntap")
            _device(row, "MBP", pieces=2)
        row = column.row(["B", "BN", "VSS"])
        row.tie("VSS")
        _device(row, "MBN")

        # BOOST CAPACITOR, MT AND MCH
        column.cell(_boosted_well(library))

        # W PULL-DOWN, G AND DOUT'S DUMMY LOAD
        # MDUM gives DOUT the gate load that MSN and MSP give A, so a pulse's two edges cross
        # the stage in equal times and its width holds along the chain.
        row = column.row(["W", "VDD", "MDB", "BN", "G", "TAP", "B", "DOUT", "VSS"])
        row.tie("VSS")
        _device(row, "MDUM")
        for device in ("MD1", "MD2", "MC", "MGN", "MGU"):
            _device(row, device)

        canvas, risers, body = column.finish(Canvas(library, name))
        if body.width() > WIDTH:
            raise ValueError(f"{name}: {body.width()} nm wide, over the {WIDTH} nm of one cell pitch")

        # DIN AND DOUT
        # Stages abut at the pitch, DOUT of one meeting DIN of the next, so both leave on Metal5
        # at one height, DIN at the left edge and DOUT at the right.
        y = tech.snap(risers["DIN"].center().y)
        if not risers["DOUT"].bottom < y < risers["DOUT"].top:
            raise ValueError(f"{name}: the DIN and DOUT risers do not share a height")
        reach, half = HALF + CAP, TRACK // 2
        stubs = {"DIN": canvas.box("Metal5", body.left, y - half, RISERS["DIN"] + reach, y + half),
                 "DOUT": canvas.box("Metal5", RISERS["DOUT"] - reach, y - half, body.right, y + half)}
        for net, stub in stubs.items():
            canvas.cut("Via4", RISERS[net], y)
            canvas.pin(net, "Metal5", stub)
        for net in PORTS:
            if net not in stubs:
                canvas.pin(net, "Metal4", risers[net])
        return canvas.prim(_schematic(library, name))

    return library.once("chain_stage", draw)


def _device(row, name, pieces=1):
    kind, drain, gate, source, body = NETS[name]
    w, fingers = SIZES[name]
    if w % (fingers * tech.GRID) or fingers % pieces:
        raise ValueError(f"chain_stage: {name} of {w} nm in {fingers} fingers cannot be drawn as "
                         f"{pieces} equal parts of equal fingers on the grid")
    draw = row.nmos if kind == "nmos" else row.pmos
    draw(drain, gate, source, body, w // fingers, fingers=fingers // pieces, name=name)


def _schematic(library, name):
    circuit = Circuit(name, PORTS)
    starved = starved_inv(library).circuit
    bias = {"VBN": "ISTARVE", "VBP": "VBP", "VDD": "VDD", "VSS": "VSS"}
    circuit.instance(starved, "XS1", {"IN": "DIN", "OUT": "A", **bias})
    circuit.instance(starved, "XS2", {"IN": "A", "OUT": "DOUT", **bias})
    for device, (kind, *nets) in NETS.items():
        w, fingers = SIZES[device]
        l = BOOST_L if device == "MCB" else tech.GAT_A
        model = tech.NMOS if kind == "nmos" else tech.PMOS
        circuit.add(model, device, nets, w=w * 1e-9, l=l * 1e-9, ng=fingers)
    return circuit


# BOOSTED WELL
def _plate(library, gates):
    """Part of MCB: gates of BOOST_GATE_W by BOOST_L with every drain joined to the source strap
    on Metal1, both being T. Ports T, the strap, and B, the gate pad."""

    def draw(name):
        device = pmos(library, BOOST_GATE_W, BOOST_L, gates)
        canvas = Canvas(library, name)
        ports = {p.name: p for p in canvas.place(device)}
        strap = ports["S"].box
        for k in range(1, gates + 1, 2):
            x = tech.CNT_C + tech.CNT_A // 2 + k * (BOOST_L + INNER_DIFFUSION)
            canvas.box("Metal1", x - tech.M1_A // 2, strap.bottom, x + tech.M1_A // 2, strap.top + tech.M1_B)
        canvas.pin("T", "Metal1", strap)
        canvas.pin("B", "Metal1", ports["G"].box)
        return canvas.prim(Circuit(name, ["T", "B"]))

    return library.once(f"chain_stage_mcb{gates}", draw)


def _boosted_well(library):
    """MCB in two parts turned so that its gates run along x, with MT and MCH over it in the same
    NWell on T. B's gate bar runs up the left side under its riser and T's strap up the right.
    Ports B, W, G and VC are Metal3 pads on their risers; T stays inside."""

    def draw(name):
        canvas = Canvas(library, name)
        lower, upper = _plate(library, LOWER_GATES), _plate(library, BOOST_GATES - LOWER_GATES)
        turn = 1                                  # 90 degrees: x becomes y, the gate pad goes left
        right = RISERS["B"] + lower.port("B").box.center().y
        lower_top = _activ(library, lower).right
        upper_y = lower_top + 2 * SPACE_TIE + TIE
        top = upper_y + _activ(library, upper).right
        placed = [{p.name: p for p in canvas.place(plate, right, y, rotation=turn)}
                  for plate, y in ((lower, 0), (upper, upper_y))]
        left = right - BOOST_GATE_W

        # T AND B BETWEEN THE PARTS
        straps = [ports["T"].box for ports in placed]
        bars = [ports["B"].box for ports in placed]
        canvas.box("Metal1", straps[0].left, straps[0].top, straps[0].right, straps[1].bottom)
        canvas.box("Metal1", bars[0].left, bars[0].top, bars[0].right, bars[1].bottom)

        # NWELL TIES
        tie_left = max(left - tech.NW_C + tech.NW_E, bars[0].right + tech.M1_B)
        tie_y = lower_top + SPACE_TIE
        canvas.place(ntap(library, right - tie_left, TIE), tie_left, tie_y)
        canvas.box("Metal1", right, tie_y, straps[0].right, tie_y + TIE)

        # MT AND MCH
        # Their poly end caps keep GAT_D from MCB's diffusion, and their T stripes reach down to
        # MCB's top stripe.
        mt, mch = pmos(library, SIZES["MT"][0]), pmos(library, SIZES["MCH"][0])
        strip_y = top + tech.GAT_C + tech.GAT_D
        mt_x = RISERS["G"] - mt.port("G").box.center().x
        mch_x = mt_x + _activ(library, mt).right + SPACE_SAME
        devices = {"MT": {p.name: p for p in canvas.place(mt, mt_x, strip_y)},
                   "MCH": {p.name: p for p in canvas.place(mch, mch_x, strip_y)}}
        stripe_y = top - tech.CNT_C - tech.CNT_A // 2
        for stripe in (devices["MT"]["S"].box, devices["MCH"]["D"].box):
            canvas.box("Metal1", stripe.left, stripe_y, stripe.right, stripe.bottom)
        tie_y = top + SPACE_TIE
        canvas.place(ntap(library, mt_x - SPACE_TIE - tie_left, TIE), tie_left, tie_y)
        canvas.box("Metal1", tie_left, stripe_y, mt_x - SPACE_TIE, tie_y)
        canvas.box("NWell", left - tech.NW_C, -tech.NW_C, right + tech.NW_C,
                   strip_y + _activ(library, mt).top + tech.NW_C)

        # W, G, VC AND B TO THEIR RISERS
        pads = {}
        drain, gate = devices["MT"]["D"].box, devices["MCH"]["G"].box
        y = gate.center().y
        if not drain.center().x < RISERS["W"] < gate.center().x:
            raise ValueError(f"{name}: the W riser is off the link from MT to MCH")
        _via1(canvas, drain.center().x, y)
        canvas.cut("Via1", gate.center().x, y)
        canvas.box("Metal2", drain.center().x - HALF - CAP, y - TRACK // 2,
                   gate.center().x + HALF + CAP, y + TRACK // 2)
        pads["W"] = _pad(canvas, via_stack(library, "Metal2", "Metal3"), RISERS["W"], y)

        source = devices["MCH"]["S"].box
        y = source.center().y
        _via1(canvas, source.center().x, y)
        canvas.box("Metal2", source.center().x - HALF - CAP, y - TRACK // 2, RISERS["VC"], y + TRACK // 2)
        pads["VC"] = _pad(canvas, via_stack(library, "Metal2", "Metal3"), RISERS["VC"], y)

        pad = devices["MT"]["G"].box.center()
        pads["G"] = _pad(canvas, via_stack(library, "Metal1", "Metal3"), pad.x, pad.y)
        pads["B"] = _pad(canvas, via_stack(library, "Metal1", "Metal3"), RISERS["B"],
                         bars[0].bottom + PAD["Metal1"] // 2)

        for net, box in pads.items():
            canvas.pin(net, "Metal3", box)
        return canvas.prim(Circuit(name, list(pads)))

    return library.once("chain_stage_boost", draw)


def _activ(library, prim):
    return db.Region(prim.cell.begin_shapes_rec(library.layer("Activ"))).bbox()


def _via1(canvas, x, y):
    """Via1 on a Metal1 stripe, which is widened to enclose it."""
    canvas.cut("Via1", x, y)
    side, end = HALF + tech.VIA_C, HALF + tech.VIA_C1
    canvas.box("Metal1", x - side, y - end, x + side, y + end)


def _pad(canvas, stack, x, y):
    return {p.name: p for p in canvas.place(stack, x, y)}["top"].box
