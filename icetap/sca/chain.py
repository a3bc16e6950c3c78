from icetap.prims.boost import write_driver
from icetap.prims.mirror import MIRROR_RATIO, mirror
from icetap.prims.row import Row
from icetap.prims.starved import starved_inv

EDGE_DELAY = 9                # inverters behind the WSTART edge pulse, an odd count
WINDOW_TAP = 3                # stage whose output ends the write pulse, about five intervals
STAGE_PORTS = ["DIN", "DOUT", "TAP", "W", "ISTARVE", "VBP", "VC", "VH", "VDD", "VSS"]


def stage(library):
    """One write address: two starved inverters and the write driver on the middle node.

    A dummy inverter gives DOUT the same load as the middle node; its output, buffered, is
    TAP, which the head takes from the tap stage."""

    def draw(name):
        row = Row(library, name, STAGE_PORTS, wide=["VDD", "VSS"], quiet=["n1", "DOUT", "DIN"])
        starved = starved_inv(library)
        bias = {"VBN": "ISTARVE", "VBP": "VBP", "VDD": "VDD", "VSS": "VSS"}
        row.cell(starved, {"IN": "DIN", "OUT": "n1", **bias}, name="XS1")
        row.cell(starved, {"IN": "n1", "OUT": "DOUT", **bias}, name="XS2")
        row.tie("VSS")
        row.nmos("p", "n1", "VSS", "VSS", 500, name="MNB")
        row.nmos("tapb", "DOUT", "VSS", "VSS", 500, name="MND")
        row.nmos("TAP", "tapb", "VSS", "VSS", 1000, name="MNT")
        row.tie("VDD", "ntap")
        row.pmos("p", "n1", "VDD", "VDD", 1000, name="MPB")
        row.pmos("tapb", "DOUT", "VDD", "VDD", 1000, name="MPD")
        row.pmos("TAP", "tapb", "VDD", "VDD", 2000, name="MPT")
        row.tie("VDD", "ntap")
        row.cell(write_driver(library), {"P": "p", "W": "W", "VC": "VC", "VH": "VH",
                                         "VDD": "VDD", "VSS": "VSS"}, name="XD")
        return row.finish()

    return library.once("chain_stage", draw)


def head(library):
    """The rising edge of WSTART sets the run latch, whose output is the pulse launched into
    the chain; the tap stage's output clears it. A pulse EDGE_DELAY inverter delays long, from
    WSTART and its delayed inverse, sets the latch, so the window does not depend on how long
    WSTART stays high."""

    def draw(name):
        row = Row(library, name, ["WSTART", "TAP", "POUT", "ISTARVE", "VBP", "VDD", "VSS"],
                  wide=["VDD", "VSS"])
        delay = [("WSTART", "r"), ("r", "a1")] + [(f"a{k}", f"a{k + 1}") for k in range(1, EDGE_DELAY)]
        nors = [("r", f"a{EDGE_DELAY}", "e"), ("TAP", "runb", "run"), ("e", "run", "runb")]
        buffers = [("run", "go_b", 500, 1000), ("go_b", "go", 1500, 3000)]
        loads = ["e", "l1"]
        row.tie("VSS")
        for a, y in delay:
            row.nmos(y, a, "VSS", "VSS", 500)
        for a, b, y in nors:
            row.nmos(y, a, "VSS", "VSS", 500)
            row.nmos(y, b, "VSS", "VSS", 500)
        for a, y, wn, _ in buffers:
            row.nmos(y, a, "VSS", "VSS", wn)
        for a in loads:
            row.nmos(f"{a}_load", a, "VSS", "VSS", 500)
        # A weak leak to ground gives the run latch one state at power-up, so the chain starts
        # idle; the latch's own pull-up holds a set latch against it.
        row.nmos("run", "VDD", "VSS", "VSS", 300, 6000)
        row.tie("VSS")
        row.tie("VDD", "ntap")
        for a, y in delay:
            row.pmos(y, a, "VDD", "VDD", 1000)
        for a, b, y in nors:
            row.pmos(f"{y}_m", a, "VDD", "VDD", 2000)
            row.pmos(y, b, f"{y}_m", "VDD", 2000)
        for a, y, _, wp in buffers:
            row.pmos(y, a, "VDD", "VDD", wp)
        for a in loads:
            row.pmos(f"{a}_load", a, "VDD", "VDD", 1000)
        row.tie("VDD", "ntap")
        starved = starved_inv(library)
        bias = {"VBN": "ISTARVE", "VBP": "VBP", "VDD": "VDD", "VSS": "VSS"}
        row.cell(starved, {"IN": "go", "OUT": "l1", **bias}, name="XL1")
        row.cell(starved, {"IN": "l1", "OUT": "POUT", **bias}, name="XL2")
        return row.finish()

    return library.once("chain_head", draw)


def chain(library, stages=8, ratio=MIRROR_RATIO, tap=WINDOW_TAP):
    """Write chain of `stages` stages with its head, bias mirror and WEND buffer."""
    if stages <= tap:
        raise ValueError(f"chain: {stages} stages cannot hold the window tap at stage {tap}")
    writes = [f"W{k}" for k in range(stages)]
    name = f"sca_chain{stages}"

    def draw(name):
        row = Row(library, name, ["WSTART", "WEND", *writes, "ISTARVE", "VC", "VH", "VDD", "VSS"],
                  wide=["VDD", "VSS", "VC", "VH"],
                  quiet=[f"d{k}" for k in range(stages + 1)])
        supplies = {"VDD": "VDD", "VSS": "VSS"}
        row.cell(mirror(library, ratio), {"ISTARVE": "ISTARVE", "VBP": "VBP", **supplies}, name="XM")
        row.cell(head(library), {"WSTART": "WSTART", "TAP": f"t{tap}", "POUT": "d0",
                                 "ISTARVE": "ISTARVE", "VBP": "VBP", **supplies}, name="XH")
        for k in range(stages):
            row.cell(stage(library), {"DIN": f"d{k}", "DOUT": f"d{k + 1}", "TAP": f"t{k}",
                                      "W": f"W{k}", "ISTARVE": "ISTARVE", "VBP": "VBP",
                                      "VC": "VC", "VH": "VH", **supplies}, name=f"XS{k}")
        row.tie("VSS")
        row.nmos("e1", f"d{stages}", "VSS", "VSS", 500)
        row.nmos("WEND", "e1", "VSS", "VSS", 500)
        row.nmos("e2", "e1", "VSS", "VSS", 500)
        row.tie("VDD", "ntap")
        row.pmos("e1", f"d{stages}", "VDD", "VDD", 1000)
        row.pmos("WEND", "e1", "VDD", "VDD", 1000)
        row.pmos("e2", "e1", "VDD", "VDD", 1000)
        row.tie("VDD", "ntap")
        return row.finish(label=True)

    return library.once(name, draw)
