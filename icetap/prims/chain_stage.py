import klayout.db as db

from icetap import tech
from icetap.netlist import Circuit
from icetap.prims import Canvas
from icetap.prims.column import Column
from icetap.prims.mos import END_DIFFUSION, nmos_cap, pmos
from icetap.prims.row import CAP, HALF, TRACK
from icetap.prims.starved import STARVE_L, STARVE_N, STARVE_P, SWITCH_N, SWITCH_P, starved_inv
from icetap.prims.tie import TIE, ntap, ptap
from icetap.prims.via import PAD, via_stack

PORTS = ["DIN", "DOUT", "W", "TAP", "ISTARVE", "VBP", "VC", "VH", "VDD", "VSS"]

# SIZES, nm: total width and fingers, at the minimum length but for MCB
SIZES = {
    "MSN": (4000, 1),
    "MSP": (8000, 1),
    "MIN": (8000, 1),
    "MIP": (16000, 2),
    "MBN": (30000, 3),
    "MBP": (60000, 5),
    "MDN": (1000, 1),
    "MDP": (2000, 1),
    "MC": (3000, 1),
    "MD1": (3000, 1),
    "MD2": (3000, 1),
    "MT": (2000, 1),
    "MCH": (500, 1),
    "MGN": (1000, 1),
    "MGU": (500, 1),
    "MCB": (360000, 5),
    "MDUM": (12000, 1),
}
BOOST_L = 1000                # MCB

# DEVICES: kind, drain, gate, source, body
NETS = {
    "MSN": ("nmos", "TAP", "A", "VSS", "VSS"),
    "MSP": ("pmos", "TAP", "A", "VDD", "VDD"),
    "MIN": ("nmos", "BN", "TAP", "VSS", "VSS"),
    "MIP": ("pmos", "BN", "TAP", "VDD", "VDD"),
    "MBN": ("nmos", "B", "BN", "VSS", "VSS"),
    "MBP": ("pmos", "B", "BN", "VH", "VH"),
    "MDN": ("nmos", "MDB", "B", "VSS", "VSS"),
    "MDP": ("pmos", "MDB", "B", "VH", "VH"),
    "MC": ("nmos", "W", "VDD", "M1", "VSS"),
    "MD1": ("nmos", "M1", "BN", "M2", "VSS"),
    "MD2": ("nmos", "M2", "MDB", "VSS", "VSS"),
    "MT": ("pmos", "W", "G", "T", "T"),
    "MCH": ("pmos", "T", "W", "VC", "T"),
    "MGN": ("nmos", "G", "TAP", "B", "VSS"),
    "MGU": ("nmos", "VDD", "MDB", "G", "VSS"),
    "MCB": ("nmos", "B", "T", "B", "VSS"),
    "MDUM": ("nmos", "VSS", "DOUT", "VSS", "VSS"),
}

# RISERS, nm
# A, B and B_TOP share an x. A's riser stays in the inverter rows, B's runs from its drivers up
# to MCB's bottom strap, and B_TOP, the same net, from the top of an MCB stripe up to MDB's
# inverter and MGN, so no B riser runs over MCB and each has VDD's riser beside it and
# ISTARVE's 1.2 um away. G, W and VC land on MT and MCH. BN and TAP lie right of the multi-finger drivers,
# because a row puts no gate column over a multi-finger device.
RISERS = {"VSS": 200, "ISTARVE": 1400, "DIN": 2000, "A": 2600, "B": 2600, "B_TOP": 2600,
          "VDD": 3200, "VBP": 3800, "MDB": 4400, "DOUT": 5000, "G": 5600, "W": 6200, "VC": 6800,
          "BN": 7400, "TAP": 8000, "VH": 8600}
REACH = {"W": "top", "TAP": "bottom", "ISTARVE": "both", "VBP": "both", "VC": "both", "VH": "both",
         "VDD": "both", "VSS": "both"}

# FOOTPRINT, nm
CELL_PITCH = 9370             # memory cell
WIDTH = 9040                  # the read driver's, so that stages at the 9.37 um pitch keep their space
EDGE = -tech.NW_E             # left edge of the column, the well of a row's first ntap

# BOOST CAPACITOR
# MCB's gates run along y, side by side across the column, each as tall as the block, so that
# the extracted netlist holds one instance a gate and few of them. One substrate tie strip runs
# the height of the block at the left edge, which keeps all of its N+ diffusion within 8 um of
# a tie (LU.b at 20 um).
# Each gate is contacted at its top end only, so about 72 squares of poly lie in series with
# each fifth of the capacitor; the C-only extraction does not show that resistance.
BOOST_GATE_W = SIZES["MCB"][0] // SIZES["MCB"][1]
BOOST_STRIPE = END_DIFFUSION + BOOST_L + tech.CNT_F + tech.CNT_A // 2     # x of MCB's second stripe


def chain_stage(library):
    """Write-chain stage one memory-cell pitch wide: two starved inverters from DIN to DOUT, and
    the bootstrapped write-line driver on their middle node A.

    TAP is A inverted, BN is TAP inverted, and the bottom plate B of the boost capacitor MCB is
    BN inverted, high at VH. While B is low, BN and MDB are high, the cascoded pull-down MC,
    MD1, MD2 holds W at 0 and MCH holds T at VC. When B rises, the pull-down opens, MT joins W
    to T and the capacitor lifts both to about VC + VH."""

    def draw(name):
        column = Column(library, name, REACH, RISERS, wide=["VDD", "VSS"])

        # STARVED INVERTERS AND THE TAP INVERTER
        # The two inverters are starved_inv's devices drawn in the column's own rows, which the
        # schematic keeps as two starved_inv instances; a placed starved_inv cell would cost
        # about 20 um of height.
        row = column.row(["DIN", "A", "DOUT", "ISTARVE", "TAP", "VSS"])
        row.tie("VSS")
        row.nmos("sn1", "ISTARVE", "VSS", "VSS", STARVE_N, STARVE_L, name="XS1_MNS")
        row.nmos("A", "DIN", "sn1", "VSS", SWITCH_N, name="XS1_MN")
        row.nmos("DOUT", "A", "sn2", "VSS", SWITCH_N, name="XS2_MN")
        row.nmos("sn2", "ISTARVE", "VSS", "VSS", STARVE_N, STARVE_L, name="XS2_MNS")
        _device(row, "MSN")

        row = column.row(["DIN", "A", "DOUT", "VBP", "TAP", "VDD"])
        row.tie("VDD", "ntap")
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

        # BOTTOM PLATE AND DOUT'S DUMMY LOAD
        # MBP's well is on VH, so that its source junction cannot conduct into VDD while VH is
        # up first. The routing channels keep it 2.7 um from MIP's well on VDD, over the 1.8 um
        # of NW.b1.
        # MDUM gives DOUT the gate load that MSN and MSP give A, so a pulse's two edges cross
        # the stage in equal times and its width holds along the chain. It sits under MCB, so
        # that DOUT's riser ends below the capacitor.
        row = column.row(["B", "BN", "VH"])
        row.tie("VH", "ntap")
        _device(row, "MBP")
        row = column.row(["B", "BN", "DOUT", "VSS"])
        row.tie("VSS")
        _device(row, "MBN")
        _device(row, "MDUM")

        # BOOST CAPACITOR, MT AND MCH
        column.cell(_boost(library))

        # MDB
        # MDP runs from VH, because B's rise would lift MDB past VDD on an inverter from VDD.
        # MDN and MDP sit above MCB and take B from the top of its stripe, so that MDB's riser
        # stays short and never runs the length of MCB between DOUT's and VBP's.
        row = column.row(["B_TOP", "MDB", "VH", "VSS"])
        row.tie("VSS")
        _device(row, "MDN", {"B": "B_TOP"})
        row.tie("VH", "ntap")
        _device(row, "MDP", {"B": "B_TOP"})

        # W PULL-DOWN AND G
        # MGN takes B from MCB's top end, on a riser of its own, so that G stays beside MT and
        # never runs down the column.
        row = column.row(["W", "VDD", "MDB", "BN", "G", "TAP", "B_TOP", "VSS"])
        row.tie("VSS")
        for device in ("MD1", "MD2", "MC"):
            _device(row, device)
        _device(row, "MGN", {"B": "B_TOP"})
        _device(row, "MGU")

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


def _device(row, name, rename=None):
    kind, *nets = NETS[name]
    drain, gate, source, body = (rename.get(net, net) if rename else net for net in nets)
    w, fingers = SIZES[name]
    if w % (fingers * tech.GRID):
        raise ValueError(f"chain_stage: {name} of {w} nm cannot be drawn as {fingers} equal "
                         f"fingers on the grid")
    draw = row.nmos if kind == "nmos" else row.pmos
    draw(drain, gate, source, body, w // fingers, fingers=fingers, name=name)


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


# BOOST CAPACITOR
def _boost(library):
    """MCB with its substrate tie strip on the left, and MT and MCH over it in a small NWell on
    T. B's strap runs along the bottom and T's gate bar along the top. The ports are Metal3
    pads on their risers: B on the strap, B_TOP at the top of a B stripe, G, W and VC on MT
    and MCH, and VSS on the tie strip. T stays inside."""

    def draw(name):
        canvas = Canvas(library, name)
        plate = nmos_cap(library, BOOST_GATE_W, BOOST_L, SIZES["MCB"][1])
        x = RISERS["B"] - BOOST_STRIPE
        ports = {p.name: p.box for p in canvas.place(plate, x, 0)}
        activ = _activ(library, plate).moved(x, 0)
        strap, bar = ports["S"], ports["G"]
        tie_left = tech.snap(RISERS["VSS"] - TIE / 2)
        if tie_left + TIE + tech.PSD_C1 + tech.PSD_D > activ.left or activ.right > EDGE + WIDTH:
            raise ValueError(f"{name}: MCB and its tie strip do not fit the column")

        # SUBSTRATE TIE STRIP
        canvas.place(ptap(library, TIE, activ.height()), tie_left, activ.bottom)
        stack = via_stack(library, "Metal1", "Metal3")
        end = PAD["Metal1"] // 2
        pads = {"VSS": [_pad(canvas, stack, RISERS["VSS"], y)
                        for y in (activ.bottom + end, activ.top - end)]}

        # MT AND MCH
        # The NWell on T adds junction capacitance that the extraction does not show, so MT, MCH
        # and the ntap sit at their minimum spaces and their three wells merge into one. The ntap
        # is as tall as MCH, to meet the Activ area rule inside MCH's well.
        mt, mch = pmos(library, SIZES["MT"][0]), pmos(library, SIZES["MCH"][0])
        strip_y = max(activ.top + tech.NW_D + tech.NW_C, bar.top + tech.GAT_B + tech.GAT_C)
        mt_x = RISERS["G"] - mt.port("G").box.center().x
        mch_x = mt_x + _activ(library, mt).right + tech.ACT_B
        devices = {"MT": {p.name: p.box for p in canvas.place(mt, mt_x, strip_y)},
                   "MCH": {p.name: p.box for p in canvas.place(mch, mch_x, strip_y)}}
        tie_x = mch_x + _activ(library, mch).right + tech.PSD_C + tech.PSD_D1
        tie = canvas.place(ntap(library, TIE, SIZES["MCH"][0]), tie_x, strip_y)[0].box

        # T
        # A Metal1 link under MT and MCH joins their T stripes and the tie to the gate bar.
        boxes = (devices["MT"]["S"], devices["MCH"]["D"], tie)
        link_top = min(devices["MT"]["D"].bottom, devices["MCH"]["S"].bottom) - tech.M1_B
        link_bottom = link_top - tech.M1_A
        left, right = min(box.left for box in boxes), max(box.right for box in boxes)
        canvas.box("Metal1", left, link_bottom, right, link_top)
        for box in boxes:
            canvas.box("Metal1", box.left, link_bottom, box.right, box.bottom)
        if link_bottom > bar.top:
            canvas.box("Metal1", max(left, bar.left), bar.top, min(right, bar.right), link_bottom)

        # W, G, VC AND B TO THEIR RISERS
        drain, gate = devices["MT"]["D"], devices["MCH"]["G"]
        y = gate.center().y
        if not drain.center().x < RISERS["W"] < gate.center().x:
            raise ValueError(f"{name}: the W riser is off the link from MT to MCH")
        _via1(canvas, drain.center().x, y)
        canvas.cut("Via1", gate.center().x, y)
        canvas.box("Metal2", drain.center().x - HALF - CAP, y - TRACK // 2,
                   gate.center().x + HALF + CAP, y + TRACK // 2)
        pads["W"] = _pad(canvas, via_stack(library, "Metal2", "Metal3"), RISERS["W"], y)

        source = devices["MCH"]["S"]
        y = source.center().y
        _via1(canvas, source.center().x, y)
        canvas.box("Metal2", source.center().x - HALF - CAP, y - TRACK // 2, RISERS["VC"], y + TRACK // 2)
        pads["VC"] = _pad(canvas, via_stack(library, "Metal2", "Metal3"), RISERS["VC"], y)

        pad = devices["MT"]["G"].center()
        pads["G"] = _pad(canvas, stack, pad.x, pad.y)
        pads["B"] = _pad(canvas, stack, RISERS["B"], strap.center().y)
        pads["B_TOP"] = _pad(canvas, stack, RISERS["B_TOP"], bar.bottom - tech.M1_B - end)

        for net, boxes in pads.items():
            for box in boxes if isinstance(boxes, list) else [boxes]:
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
