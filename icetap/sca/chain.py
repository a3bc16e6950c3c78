import klayout.db as db

from icetap import tech
from icetap.netlist import Circuit
from icetap.prims import Canvas, Prim, cut_row
from icetap.prims.chain_stage import CELL_PITCH, chain_stage
from icetap.prims.mirror import MIRROR_RATIO, mirror
from icetap.prims.row import CAP, HALF, Row
from icetap.prims.starved import starved_inv
from icetap.prims.via import PAD, via_stack
from icetap.tile import tile

WINDOW_TAP = 1                # stage whose TAP ends the write pulse
# TAP's pull-down of the run latch, nm. With the head's wiring it sets the window, 2.93
# intervals at slow_cold under the window row's 3; 1.35 um gave 3.01, and a shorter window
# raises the pedestal spread.
CLEAR_N = 1600

# STRAPS, nm: Metal5 across the foot of the stage row, bottom to top, with their widths
STRAPS = [("VH", 800), ("VC", 800), ("VSS", 1000), ("ISTARVE", 300), ("VBP", 300), ("VDD", 1000)]
STRAP_FLOOR = 300             # stage bottom edge to the first strap
STRAP_SPACE = 300
QUIET_SPACE = 1000            # last strap to the DIN and DOUT stubs

# SPINE, nm: Metal4 left of the stage row, inner to outer, with their widths
SPINE = [("ISTARVE", 200), ("VBP", 200), ("VDD", 1000), ("VSS", 1000)]
SPINE_SPACE = 500
OUTSIDE = 500                 # stage row edge to the POUT and DEND risers

# LANES, nm: Metal5 between the stage row and the cells under it
LANE = tech.MX_A
SUPPLY_LANE = 600
LANE_SPACE = 300
LANE_GAP = 1000               # end to end, two nets in one lane
TOP_LANE = 500                # stage bottom edge to the first lane's via pads
CELL_GAP = 400                # a lane's via pad to the cell under it

REACH = HALF + CAP            # a wire's end past the centre of its last via


def head(library):
    """The rising edge of WSTART sets the run latch, whose output is the pulse launched into
    the chain; the tap stage's TAP clears it. The latch is set by WSTART and arm, and arm
    falls as soon as run rises and comes back only while WSTART is low, so one edge sets the
    latch once however long WSTART stays high. The set term is a gate of its own, so that
    the latch's pull-up, and with it the window, is the same whether WSTART is high or low.
    The latch output reaches stage 0 through go_b and one starved inverter, which gives its
    edges a stage's shape."""

    def draw(name):
        # r and set take quiet lanes: beside the others, the rises of run and armb held set
        # over VDD for longer than 100 ps at the fast corners.
        row = Row(library, name, ["WSTART", "TAP", "POUT", "ISTARVE", "VBP", "VDD", "VSS"],
                  wide=["VDD", "VSS"], quiet=["set", "r"])
        nors = [("run", "armb", "arm"), ("r", "arm", "armb"), ("r", "armb", "set"),
                ("TAP", "runb", "run"), ("set", "run", "runb")]
        row.tie("VSS")
        row.nmos("r", "WSTART", "VSS", "VSS", 2000)
        for a, b, y in nors:
            row.nmos(y, a, "VSS", "VSS", CLEAR_N if a == "TAP" else 1500)
            row.nmos(y, b, "VSS", "VSS", 1500)
        row.nmos("go_b", "run", "VSS", "VSS", 2000)
        # A weak leak to ground gives the run latch one state at power-up, so the chain starts
        # idle; the latch's own pull-up holds a set latch against it.
        row.nmos("run", "VDD", "VSS", "VSS", 300, 6000)
        row.tie("VSS")
        row.tie("VDD", "ntap")
        row.pmos("r", "WSTART", "VDD", "VDD", 4000)
        for a, b, y in nors:
            row.pmos(f"{y}_m", a, "VDD", "VDD", 4000)
            row.pmos(y, b, f"{y}_m", "VDD", 4000)
        row.pmos("go_b", "run", "VDD", "VDD", 4000)
        row.tie("VDD", "ntap")
        bias = {"VBN": "ISTARVE", "VBP": "VBP", "VDD": "VDD", "VSS": "VSS"}
        row.cell(starved_inv(library), {"IN": "go_b", "OUT": "POUT", **bias}, name="XL")
        return row.finish()

    return library.once("chain_head", draw)


def tail(library):
    """WEND buffer behind the last stage: e1 drives the WEND inverter and e2."""

    def draw(name):
        row = Row(library, name, ["DIN", "WEND", "VDD", "VSS"], wide=["VDD", "VSS"])
        row.tie("VSS")
        row.nmos("e1", "DIN", "VSS", "VSS", 500)
        row.nmos("WEND", "e1", "VSS", "VSS", 500)
        row.nmos("e2", "e1", "VSS", "VSS", 500)
        row.tie("VDD", "ntap")
        row.pmos("e1", "DIN", "VDD", "VDD", 1000)
        row.pmos("WEND", "e1", "VDD", "VDD", 1000)
        row.pmos("e2", "e1", "VDD", "VDD", 1000)
        row.tie("VDD", "ntap")
        return row.finish()

    return library.once("chain_tail", draw)


def chain(library, stages=8, ratio=MIRROR_RATIO, tap=WINDOW_TAP):
    """Write chain of `stages` stages side by side at the cell pitch, with the head, the bias
    mirror and the WEND buffer under them. Each W leaves at the top edge of its stage."""
    if stages <= tap:
        raise ValueError(f"chain: {stages} stages cannot hold the window tap at stage {tap}")
    writes = [f"W{k}" for k in range(stages)]
    name = f"sca_chain{stages}"
    stage = chain_stage(library)
    head_cell, mirror_cell, tail_cell = head(library), mirror(library, ratio), tail(library)

    def draw(name):
        canvas = Canvas(library, name)

        # STAGES
        # Each stage is given a footprint one cell pitch wide, so the tiler leaves the pitch's
        # 0.33 um between neighbours, which DOUT bridges to the next DIN.
        box = stage.bbox()
        pitched = Prim(stage.cell, stage.circuit, stage.ports,
                       db.Box(box.left, box.bottom, box.left + CELL_PITCH, box.top))
        straps, y = {}, STRAP_FLOOR
        for net, width in STRAPS:
            straps[net] = ("Metal5", y, y + width)
            y += width + STRAP_SPACE
        if y - STRAP_SPACE > stage.port("DIN").box.bottom - QUIET_SPACE:
            raise ValueError(f"{name}: the straps come within {QUIET_SPACE} nm of the DIN stub")
        placed = tile(canvas, [pitched] * stages, x=box.left, join=straps)
        for before, after in zip(placed, placed[1:]):
            out, into = before["DOUT"].box, after["DIN"].box
            canvas.box("Metal5", out.right, out.bottom, into.left, out.top)
        left, right = placed[0]["DIN"].box.left, placed[-1]["DOUT"].box.right

        # SPINE
        pout_x = left - OUTSIDE
        spine, edge = {}, pout_x - tech.MX_A // 2
        for net, width in SPINE:
            edge -= SPINE_SPACE + width
            spine[net] = (edge + width // 2, width)
        chain_left = edge
        dend_x = right + OUTSIDE

        # CELLS UNDER THE STAGES
        # The head is turned half round, so that POUT, at its starved inverter, lies nearest
        # stage 0's DIN, and every cell under the stages has its ports facing up. The WEND
        # buffer sits under the last stage, or right of the head in a chain too short for both.
        half_turn, flipped = (2, False), (0, True)
        head_box, tail_box = _turned(head_cell, half_turn), _turned(tail_cell, half_turn)
        head_x = left - head_box.left
        tail_x = max(right - tail_box.right, head_x + head_box.right + LANE_GAP - tail_box.left)
        chain_right = max(dend_x + tech.MX_A // 2, tail_x + tail_box.right)
        mirror_x = left - _turned(mirror_cell, flipped).left
        head_columns = _columns(head_cell, half_turn, head_x)
        tail_columns = _columns(tail_cell, half_turn, tail_x)
        mirror_columns = _columns(mirror_cell, flipped, mirror_x)

        # LANES
        # TAP takes the top lane, so that the tap stage's riser meets it past no other via.
        tap_x = placed[tap]["TAP"].box.center().x
        ends = {
            "TAP": [tap_x],
            "POUT": [pout_x],
            "DEND": [dend_x],
            "WSTART": [chain_left + REACH],
            "WEND": [chain_right - REACH],
        }
        # A lane from the spine covers its riser, so that a via at the lane's end keeps its end cap.
        for net, (x, width) in spine.items():
            ends[net] = [x - width // 2 - CAP + REACH]
        drops = {net: [head_columns[net]] for net in ("TAP", "POUT", "WSTART", "ISTARVE", "VBP", "VDD", "VSS")}
        drops["DEND"] = [tail_columns["DIN"]]
        drops["WEND"] = [tail_columns["WEND"]]
        drops["VDD"].append(tail_columns["VDD"])
        drops["VSS"].append(tail_columns["VSS"])
        lanes, bottom = _lanes(ends, drops, -TOP_LANE)
        head_top = bottom - CELL_GAP
        _place(canvas, head_cell, half_turn, head_x, head_top)
        _place(canvas, tail_cell, half_turn, tail_x, head_top)
        _drops(library, canvas, lanes, drops, head_top)

        head_bottom = head_top - head_box.height()
        feed_drops = {net: [mirror_columns[net]] for net in ("ISTARVE", "VBP", "VDD", "VSS")}
        feeds, bottom = _lanes({net: ends[net] for net in feed_drops}, feed_drops, head_bottom - CELL_GAP)
        mirror_top = bottom - CELL_GAP
        _place(canvas, mirror_cell, flipped, mirror_x, mirror_top)
        _drops(library, canvas, feeds, feed_drops, mirror_top)

        # TAP, POUT AND DEND RISERS
        riser = placed[tap]["TAP"].box
        canvas.box("Metal4", riser.left, lanes["TAP"][0] - REACH, riser.right, riser.bottom)
        canvas.cut("Via4", tap_x, lanes["TAP"][0])
        for net, x, stub in (("POUT", pout_x, placed[0]["DIN"].box), ("DEND", dend_x, placed[-1]["DOUT"].box)):
            y, lane_y = stub.center().y, lanes[net][0]
            canvas.box("Metal5", min(x - REACH, stub.left), stub.bottom, max(x + REACH, stub.right), stub.top)
            canvas.box("Metal4", x - tech.MX_A // 2, lane_y - REACH, x + tech.MX_A // 2, y + REACH)
            canvas.cut("Via4", x, y)
            canvas.cut("Via4", x, lane_y)

        # SPINE RISERS
        for net, (x, width) in spine.items():
            _, low, high = straps[net]
            lowest = feeds[net][0] - feeds[net][1] // 2
            riser = canvas.box("Metal4", x - width // 2, lowest - CAP, x + width // 2, high)
            canvas.box("Metal5", riser.left - CAP, low, placed[0][net].box.center().x, high)
            _cuts(canvas, db.Box(riser.left, low, riser.right, high))
            for y, lane_width, _ in (lanes[net], feeds[net]):
                _cuts(canvas, db.Box(riser.left, y - lane_width // 2, riser.right, y + lane_width // 2))
        for net in ("VC", "VH"):
            _, low, high = straps[net]
            canvas.box("Metal5", chain_left, low, placed[0][net].box.center().x, high)

        # PORTS
        for net in ("ISTARVE", "VDD", "VSS"):
            x, width = spine[net]
            high = straps[net][2]
            canvas.pin(net, "Metal4", db.Box(x - width // 2, high - 2 * width, x + width // 2, high), label=True)
        for net in ("VC", "VH"):
            _, low, high = straps[net]
            canvas.pin(net, "Metal5", db.Box(chain_left, low, chain_left + high - low, high), label=True)
        for net, x in (("WSTART", chain_left), ("WEND", chain_right - LANE)):
            y = lanes[net][0]
            canvas.pin(net, "Metal5", db.Box(x, y - LANE // 2, x + LANE, y + LANE // 2), label=True)
        for k, ports in enumerate(placed):
            riser = ports["W"].box
            canvas.pin(f"W{k}", "Metal4", db.Box(riser.left, riser.top - riser.width(), riser.right, riser.top),
                       label=True)

        # CIRCUIT
        circuit = Circuit(name, ["WSTART", "WEND", *writes, "ISTARVE", "VC", "VH", "VDD", "VSS"])
        supplies = {"VDD": "VDD", "VSS": "VSS"}
        circuit.instance(mirror_cell.circuit, "XM", {"ISTARVE": "ISTARVE", "VBP": "VBP", **supplies})
        circuit.instance(head_cell.circuit, "XH", {"WSTART": "WSTART", "TAP": f"t{tap}", "POUT": "d0",
                                                   "ISTARVE": "ISTARVE", "VBP": "VBP", **supplies})
        for k in range(stages):
            circuit.instance(stage.circuit, f"XS{k}", {
                "DIN": f"d{k}", "DOUT": f"d{k + 1}", "W": f"W{k}", "TAP": f"t{k}", "ISTARVE": "ISTARVE",
                "VBP": "VBP", "VC": "VC", "VH": "VH", **supplies})
        circuit.instance(tail_cell.circuit, "XE", {"DIN": f"d{stages}", "WEND": "WEND", **supplies})
        return canvas.prim(circuit)

    return library.once(name, draw)


# PLACEMENT UNDER THE STAGES
def _turned(prim, turn):
    rotation, mirror = turn
    return prim.bbox().transformed(db.Trans(rotation, mirror, 0, 0))


def _columns(prim, turn, x):
    """x of each port column of a row cell placed turned at x."""
    rotation, mirror = turn
    trans = db.Trans(rotation, mirror, x, 0)
    return {port.name: port.box.transformed(trans).center().x for port in prim.ports}


def _place(canvas, prim, turn, x, top):
    rotation, mirror = turn
    canvas.place(prim, x, top - _turned(prim, turn).top, mirror, rotation)


def _lanes(ends, drops, top):
    """Pack each net's span into Metal5 lanes from the top edge down, nets sharing a lane where
    their spans lie apart. Returns net -> (y, width, xs) and the lowest edge of any via pad."""
    found, lanes = {}, []
    for net in ends:
        xs = sorted(ends[net] + drops.get(net, []))
        span = (xs[0] - REACH, xs[-1] + REACH)
        width = SUPPLY_LANE if net in ("VDD", "VSS") else LANE
        for lane in lanes:
            if all(span[0] >= high + LANE_GAP or span[1] <= low - LANE_GAP for low, high in lane["spans"]):
                break
        else:
            lane = {"spans": [], "nets": []}
            lanes.append(lane)
        lane["spans"].append(span)
        lane["nets"].append((net, width, xs))
    edge, low = top, top
    for lane in lanes:
        width = max(max(w for _, w, _ in lane["nets"]), PAD["Metal4"])
        y = tech.snap(edge - width / 2)
        for net, lane_width, xs in lane["nets"]:
            found[net] = (y, lane_width, xs)
        edge = y - width // 2 - LANE_SPACE
        low = y - width // 2
    return found, low


def _drops(library, canvas, lanes, drops, top):
    """Each port column of a cell whose top edge is at top, up on Metal3 to its lane, with a via
    stack to it and the lane drawn across all its ends."""
    for net, columns in drops.items():
        y, width, xs = lanes[net]
        canvas.box("Metal5", xs[0] - REACH, y - width // 2, xs[-1] + REACH, y + width // 2)
        for x in columns:
            canvas.box("Metal3", x - tech.MX_A // 2, top - tech.MX_A, x + tech.MX_A // 2, y)
            canvas.place(via_stack(library, "Metal3", "Metal4"), x, y)
            canvas.cut("Via4", x, y)


def _cuts(canvas, box):
    """Via4 over the crossing of a Metal4 riser and a Metal5 strap or lane."""
    cut_row(canvas, "Via4", box.left + tech.MX_C, box.bottom + tech.MX_C,
            box.right - tech.MX_C, box.top - tech.MX_C, tech.VIA_B)
