import klayout.db as db

from icetap import tech
from icetap.netlist import Circuit
from icetap.prims import Canvas, cut_row
from icetap.prims.cmim import cmim_unit, mim_capacitance
from icetap.prims.column import ROW_GAP, Column
from icetap.prims.mos import nmos
from icetap.prims.row import CAP, HALF, TRACK, Row
from icetap.prims.tie import TIE, ptap
from icetap.prims.via import PAD, via_stack

PORTS = ["IN", "INB", "SIN_EN", "REFRESH", "PASS", "VH", "VDD", "VSS", "TA", "BA"]
HALF_PORTS = ["in", "inb", "en", "enb", "vh", "vdd", "vss", "t", "b"]

# SIZES, nm
SWITCH_W = 6000               # per finger
SWITCH_FINGERS = 7
BOOST_SIDE = 25600            # about 1 pF
INVERTER = (500, 1000)        # NMOS and PMOS widths
DRIVER = (2000, 8000)
LATE = (3000, 2000)           # last stage of the delay, on VH
LOW = (1000, 2000)            # enable inverters on VH
GATE = (500, 1000)            # transmission gate
STRAP = 250                   # Metal1 to Metal3 over each source and drain of the switch
ARRAY_SPACE = 290             # Via4 space in an array of over three rows and columns (V4.b1)

# FLOOR PLAN, nm
# The switches of both halves share a band at the top of the cell, IN on Metal5 left of them
# and INB right of them. Half A lies under the band and half B under A, each a row of devices
# under its boost capacitor with its ports on its top edge, and the logic lies under B. Every x
# below is shared by the halves and the logic.
SWITCH_X = 2600               # the switches' source ends
BAND_RIGHT = 28200            # right end of the INB bar
TIE_GAP = 500                 # switch Activ to the substrate tie between the two
HALF_GAP = 2200               # A's plate to B's top edge, for B's plate stack
JOG = 600                     # A's enable risers pass B this far right of their own x
T_X = 2400                    # the plate stacks of t and b, clear of the risers
B_X = 5000
RISERS = {"in": 1200, "vss": 10200, "vdd": 11400, "enb": 12600, "en": 13800, "vh": 15600}
LOGIC_X = {"PASS": 600, "REFRESH": 1200, "SIN_EN": 1800, "passb": 2400,
           "VSS": RISERS["vss"], "VDD": RISERS["vdd"],
           "enbb": RISERS["enb"], "enab": RISERS["enb"] + JOG,
           "qb": 3000, "qq": 3600, "enb": RISERS["en"], "ena": RISERS["en"] + JOG}
BODY_PORTS = ["in", "g", "en", "enb", "vh", "vdd", "vss", "t", "b"]


def _copy(circuit, source):
    """Devices of a row's circuit, with their own names and nets."""
    for device in source.devices:
        circuit.add(device.model, device.name, device.nets, **device.params)


# INPUT SWITCH
def _contact_columns(library, device):
    """x of each source and drain column of a device, and the y span of its stripes."""
    activ = db.Region(device.cell.begin_shapes_rec(library.layer("Activ")))
    cuts = db.Region(device.cell.begin_shapes_rec(library.layer("Cont"))) & activ
    xs = sorted({cut.bbox().center().x for cut in cuts.each()})
    bottom, top = cuts.bbox().bottom - tech.M1_C1, cuts.bbox().top + tech.M1_C1
    return xs, bottom, top


def switch_device(library):
    """The sampling switch, each source and drain strapped on Metal1 to Metal3 along its whole
    length. Sources meet on a Metal4 and Metal5 bar over the lower half of the fingers, drains on
    one over the upper half; the ports S and D are those Metal5 bars, G the gate pad."""

    def draw(name):
        device = nmos(library, SWITCH_W, tech.GAT_A, SWITCH_FINGERS)
        canvas = Canvas(library, name)
        ports = {p.name: p for p in canvas.place(device)}
        columns, bottom, top = _contact_columns(library, device)

        # The drain strap of the device crosses every source on Metal2 at mid-height, so the
        # sources reach Metal2 in two pieces, one each side of it.
        strap = ports["D"].box
        spans = [(bottom, strap.bottom - tech.MX_B), (strap.top + tech.MX_B, top)]
        half = STRAP // 2
        for k, x in enumerate(columns):
            canvas.box("Metal1", x - half, bottom, x + half, top)
            canvas.box("Metal3", x - half, bottom, x + half, top)
            for low, high in spans:
                canvas.box("Metal2", x - half, low, x + half, high)
                for layer in ("Via1", "Via2"):
                    cut_row(canvas, layer, x - HALF, low + CAP, x + HALF, high - CAP, tech.VIA_B)
            low, high = spans[k % 2]
            cut_row(canvas, "Via3", x - HALF, low + CAP, x + HALF, high - CAP, tech.VIA_B)

        # BARS
        left, right = columns[0] - half, columns[-1] + half
        bars = {}
        for port, (low, high) in zip(("S", "D"), spans):
            canvas.box("Metal4", left, low, right, high)
            cut_row(canvas, "Via4", left + CAP, low + CAP, right - CAP, high - CAP, ARRAY_SPACE)
            bars[port] = canvas.box("Metal5", left, low, right, high)

        canvas.pin("S", "Metal5", bars["S"])
        canvas.pin("D", "Metal5", bars["D"])
        canvas.pin("G", "Metal1", ports["G"].box)
        circuit = Circuit(name, ["D", "G", "S", "B"])
        circuit.merge(device.circuit, "M", {"D": "D", "G": "G", "S": "S", "B": "B"})
        return canvas.prim(circuit)

    return library.once("sin_switch_device", draw)


# HALF
def half_row(library):
    """Every MOS device of a half but the switch, in one row under the boost capacitor, the
    devices on g first."""

    def draw(name):
        columns = {**RISERS, "g": SWITCH_X + _gate_x(library), "t": T_X, "b": B_X}
        row = Row(library, name, ["in", "g", "b", "t", "en", "enb", "vh", "vdd", "vss"],
                  wide=["vdd", "vss"], columns=columns)

        # BOOSTED WELL
        row.tie("t", "ntap")
        row.pmos("t", "g", "vh", "t", 1000, 500, name="ch")
        row.pmos("g", "x", "t", "t", 4000, name="tg")

        # PULL-DOWNS AND DELAY
        row.tie("vss")
        row.nmos("b", "g", "in", "vss", 4000, name="bi")
        row.nmos("x", "g", "b", "vss", 1000, name="xn2")
        row.nmos("g", "vh", "gm", "vss", 4000, name="pc")
        row.nmos("gm", "enbh", "gm2", "vss", 4000, name="pd1")
        row.nmos("gm2", "lateh", "vss", "vss", 4000, name="pd2")
        row.nmos("x", "enh", "b", "vss", 500, name="xn1")
        row.nmos("enh", "enbh", "vss", "vss", LOW[0], name="en_n")
        row.nmos("enbh", "en", "vss", "vss", LOW[0], name="eh_n")
        row.nmos("b", "lateh", "vss", "vss", 8000, name="bl")

        # d7 goes ahead of the chain, next to bl, because after d5 the gates need one more lane.
        row.nmos("lateh", "d5", "vss", "vss", LATE[0], name="d7_n")
        stages = [(f"d{k}", f"d{k - 1}" if k > 1 else "enb", f"d{k}") for k in range(1, 6)]
        for stage, a, y in stages:
            row.nmos(y, a, "vss", "vss", INVERTER[0], name=f"{stage}_n")

        # LOGIC PMOS
        # PMOS with their sources on VH share the VDD well, which stays above VH at every corner.
        row.tie("vdd", "ntap")
        for stage, a, y in stages:
            row.pmos(y, a, "vdd", "vdd", INVERTER[1], name=f"{stage}_p")
        row.pmos("lateh", "d5", "vh", "vdd", LATE[1], name="d7_p")
        row.pmos("x", "enh", "vh", "vdd", 500, name="xp")
        row.pmos("enh", "enbh", "vh", "vdd", LOW[1], name="en_p")
        row.pmos("enbh", "en", "vh", "vdd", LOW[1], name="eh_p")
        return row.finish()

    return library.once("sin_half_row", draw)


def _gate_x(library):
    """x of the middle of the switch's gate pad from its source end, once placed."""
    gate = switch_device(library).port("G").box
    return (gate.bottom + gate.top) // 2


def half_body(library):
    """A half but for its switch: the row, mirrored so that its ports leave on Metal3 at its top
    edge on y = 0, and the boost capacitor's Metal5 plate under that edge over the whole row."""

    def draw(name):
        canvas = Canvas(library, name)
        circuit = Circuit(name, BODY_PORTS)
        row = half_row(library)
        unit = cmim_unit(library, mim_capacitance(BOOST_SIDE))

        # ROW AND CAPACITOR
        box = row.bbox()
        ports = {p.name: p for p in canvas.place(row, 0, box.bottom, mirror=True)}
        _copy(circuit, row.circuit)
        plate = unit.bbox().width()
        cap = {p.name: p for p in canvas.place(unit, box.left, -plate)}
        circuit.merge(unit.circuit, "cb", {"PLUS": "t", "MINUS": "b"})

        # PLATE STACKS
        # t rises to TopMetal1 just over the Metal5 plate, and b goes straight up into its edge.
        top_plate = cap["PLUS"].box
        x = ports["t"].box.center().x
        if not top_plate.left + tech.TM1_A // 2 <= x <= top_plate.right - tech.TM1_A // 2:
            raise ValueError(f"{name}: the t column is off the top plate")
        y = tech.MX_E + PAD["Metal5"] // 2
        canvas.place(via_stack(library, "Metal3", "TopMetal1"), x, y)
        canvas.box("Metal3", x - TRACK // 2, -TRACK, x + TRACK // 2, y + HALF + CAP)
        half = tech.TM1_A // 2
        strap = canvas.box("TopMetal1", x - half, top_plate.top - tech.TM1_A, x + half, y + half)
        x = ports["b"].box.center().x
        canvas.place(via_stack(library, "Metal3", "Metal5"), x, -PAD["Metal3"])

        for net in BODY_PORTS[:-2]:
            canvas.pin(net, "Metal3", ports[net].box)
        canvas.pin("t", "TopMetal1", strap)
        canvas.pin("b", "Metal5", cap["MINUS"].box)
        return canvas.prim(circuit)

    return library.once("sin_half_body", draw)


# LOGIC
def _logic(library):
    """The refresh latch and the enables of both halves, as a column of two rows, the four
    drivers in the upper one."""
    reach = {"PASS": "bottom", "REFRESH": "bottom", "SIN_EN": "bottom", "VDD": "both", "VSS": "both",
             "ena": "top", "enab": "top", "enb": "top", "enbb": "top"}
    column = Column(library, "sin_logic", reach, LOGIC_X, wide=["VDD", "VSS"])

    # LATCH AND SELECT
    # q follows REFRESH while PASS is low and holds while it is high.
    row = column.row(["PASS", "REFRESH", "SIN_EN", "passb", "qb", "qq", "enab", "enbb", "VDD", "VSS"])
    _gates(row, stages=[("qb", "q", "qb", INVERTER), ("sinb", "SIN_EN", "sinb", INVERTER),
                        ("enab", "ra", "enab", INVERTER), ("enbb", "rb", "enbb", INVERTER)],
           transfers=[("in", "REFRESH", "q", "passb", "PASS"), ("keep", "qq", "q", "PASS", "passb"),
                      ("ga", "qb", "ra", "SIN_EN", "sinb"), ("gb", "qq", "rb", "SIN_EN", "sinb")],
           pulldowns=[("oa", "ra", "sinb"), ("ob", "rb", "sinb")])

    # DRIVERS
    row = column.row(["PASS", "passb", "qb", "qq", "ena", "enab", "enb", "enbb", "VDD", "VSS"])
    _gates(row, stages=[("passb", "PASS", "passb", DRIVER), ("qq", "qb", "qq", DRIVER),
                        ("ena", "enab", "ena", DRIVER), ("enb", "enbb", "enb", DRIVER)])
    return column


def _gates(row, stages, transfers=(), pulldowns=()):
    """Inverters (name, a, y, widths), transmission gates (name, a, y, on, off) and single
    NMOS pull-downs (name, drain, gate), NMOS first and then PMOS on one VDD well."""
    row.tie("VSS")
    for name, a, y, (wn, _) in stages:
        row.nmos(y, a, "VSS", "VSS", wn, name=f"{name}_n")
    for name, a, y, on, _ in transfers:
        row.nmos(y, on, a, "VSS", GATE[0], name=f"{name}_n")
    for name, drain, gate in pulldowns:
        row.nmos(drain, gate, "VSS", "VSS", 500, name=name)
    row.tie("VDD", "ntap")
    for name, a, y, (_, wp) in stages:
        row.pmos(y, a, "VDD", "VDD", wp, name=f"{name}_p")
    for name, a, y, _, off in transfers:
        row.pmos(y, off, a, "VDD", GATE[1], name=f"{name}_p")


# INPUT SWITCH WITH ITS LOGIC
def sin_switch(library):
    """Bootstrapped input switch from IN to INB: two halves that take turns, and the latch
    that picks the half from REFRESH while PASS is low. TA and BA are the plates of half A's
    boost capacitor, brought out for probes."""

    def draw(name):
        canvas = Canvas(library, name)
        circuit = Circuit(name, PORTS)
        body = half_body(library)
        switch = switch_device(library)

        # HALF CIRCUIT
        # Each half is drawn as its body and a switch in the band, and is one subcircuit.
        half = Circuit("sin_half", HALF_PORTS)
        half.merge(switch.circuit, "sw", {"D": "inb", "G": "g", "S": "in", "B": "vss"})
        _copy(half, body.circuit)
        for label, en, enb, t, b in (("a", "ena", "enab", "TA", "BA"), ("b", "enb", "enbb", "tb", "bb")):
            circuit.instance(half, label, {"in": "IN", "inb": "INB", "en": en, "enb": enb,
                                           "vh": "VH", "vdd": "VDD", "vss": "VSS", "t": t, "b": b})

        # HALVES
        lower_y = body.bbox().bottom - HALF_GAP
        upper = _ports(canvas.place(body))
        lower = _ports(canvas.place(body, 0, lower_y))

        # SWITCHES
        # Turned so that the fingers run along x, sources on the left and the gate pad on the
        # right: A's just over A's plate stack, then the substrate tie, then B's.
        width = switch.cell.bbox().width()
        bottom = tech.MX_E + PAD["Metal5"] + tech.MX_E
        tie_y = bottom + width + TIE_GAP + TIE // 2
        top = tie_y + TIE // 2 + TIE_GAP + width
        switches = {label: _ports(canvas.place(switch, SWITCH_X, y, mirror=True, rotation=1))
                    for label, y in (("a", bottom), ("b", top - width))}

        # SUBSTRATE TIE BETWEEN THE SWITCHES
        x = RISERS["vss"]
        start = SWITCH_X - PAD["Metal1"]
        canvas.place(ptap(library, x + PAD["Metal1"] - start), start, tie_y - TIE // 2)
        canvas.place(via_stack(library, "Metal1", "Metal4"), x, tie_y)

        # IN AND INB
        # INB stops at BAND_RIGHT, short of the rows under it, because a longer bar moves its
        # port away from the drains and adds to the extracted on-resistance.
        edges = body.bbox()
        source, drain = switches["a"]["S"].box, switches["a"]["D"].box
        if edges.right < BAND_RIGHT:
            raise ValueError(f"{name}: the INB bar reaches past the cell")
        bars = {"IN": canvas.box("Metal5", edges.left, bottom, source.right, top),
                "INB": canvas.box("Metal5", drain.left, bottom, BAND_RIGHT, top)}

        # GATES
        # A's gate pad is reached on Metal3 from A's port, B's on Metal4 past A.
        landing = -CAP - HALF
        for label, ports in (("a", upper), ("b", lower)):
            pad = switches[label]["G"].box
            x, y = pad.center().x, pad.bottom + CAP + HALF
            if x != ports["g"].box.center().x:
                raise ValueError(f"{name}: the g column is off the switch's gate pad")
            canvas.cut("Via1", x, y)
            canvas.cut("Via2", x, y)
            _pad(canvas, "Metal2", x, y)
            if label == "a":
                canvas.box("Metal3", x - TRACK // 2, ports["g"].box.bottom, x + TRACK // 2, y + HALF + CAP)
            else:
                _pad(canvas, "Metal3", x, y)
                canvas.cut("Via3", x, y)
                canvas.cut("Via3", x, lower_y + landing)
                _riser(canvas, x, lower_y + landing, y)

        # LOGIC
        # The logic starts a row gap under B's row, so B's plate reaches over its top row.
        column = _logic(library)
        logic_canvas, risers, logic_body = column.finish()
        for row in column.rows:
            _copy(circuit, row.circuit)
        logic_y = lower_y - half_row(library).bbox().height() - ROW_GAP - logic_body.top
        canvas.place(logic_canvas.prim(column.circuit), 0, logic_y)
        risers = {net: box.moved(0, logic_y) for net, box in risers.items()}

        # RISERS
        # Shared nets land on both halves; in goes on into the IN bar, VSS to the tie. B's enables
        # end on B, and A's pass them JOG to the right and step back between the halves.
        shared = {"in": (lower_y + landing, bottom + width // 2), "vss": (risers["VSS"].top, tie_y),
                  "vdd": (risers["VDD"].top, landing), "vh": (logic_y, landing)}
        for net, (low, high) in shared.items():
            x = RISERS[net]
            shared[net] = _riser(canvas, x, low, high)
            canvas.cut("Via3", x, lower_y + landing)
            canvas.cut("Via3", x, landing)
        canvas.cut("Via4", RISERS["in"], bottom + width // 2)
        jog = (body.bbox().bottom + lower_y) // 2
        for net, net_a, net_b in (("en", "ena", "enb"), ("enb", "enab", "enbb")):
            x = RISERS[net]
            _riser(canvas, x, risers[net_b].top, lower_y + landing)
            canvas.cut("Via3", x, lower_y + landing)
            _riser(canvas, x + JOG, risers[net_a].top, jog)
            _riser(canvas, x, jog, jog, right=x + JOG)
            _riser(canvas, x, jog, landing)
            canvas.cut("Via3", x, landing)

        # PINS
        for net, bar in bars.items():
            canvas.pin(net, "Metal5", bar)
        for net in ("SIN_EN", "REFRESH", "PASS", "VDD", "VSS"):
            canvas.pin(net, "Metal4", risers[net])
        canvas.pin("VH", "Metal4", shared["vh"])
        canvas.pin("TA", "TopMetal1", upper["t"].box)
        canvas.pin("BA", "Metal5", upper["b"].box)
        return canvas.prim(circuit)

    return library.once("sin_switch", draw)


def _ports(placed):
    return {port.name: port for port in placed}


def _pad(canvas, layer, x, y):
    """A via pad of one via width plus the side enclosure, long enough for the area rule."""
    half = tech.VIA_A // 2 + tech.VIA_C
    length = tech.snap(tech.MX_D / (2 * half) / 2 + tech.GRID)
    canvas.box(layer, x - half, y - length, x + half, y + length)


def _riser(canvas, x, low, high, right=None):
    """Metal4 from low to high at x, or along y = low from x to right, reaching past the vias."""
    reach = HALF + CAP
    half = TRACK // 2
    if right is not None:
        return canvas.box("Metal4", x - reach, low - half, right + reach, low + half)
    return canvas.box("Metal4", x - half, min(low, high) - reach, x + half, max(low, high) + reach)
