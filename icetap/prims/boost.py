from icetap.netlist import Circuit
from icetap.prims import Canvas

# SIZES, nm
BOOST_L = 2000


# READ-LINE DRIVER
READ_BOOST_W = 12000          # boost capacitor, two fingers of 12 x 2 um
READ_BOOST_FINGERS = 2
READ_NETS = ["VSS", "L", "VC", "G", "md", "s", "VB", "VDD", "P", "i2", "i1"]
READ_PITCH = 600              # riser pitch across the column
READ_RIGHT = {"B": 8200, "T": 7600, "VH": 8800}
READ_PORTS = ["P", "L", "VC", "VB", "VH", "VDD", "VSS"]


def read_driver(library, boost_w=READ_BOOST_W, drive=1):
    """Bootstrapped read-line driver one cell pitch wide: L follows P, high at about VC + VH.

    While P is low, L is held at 0 by the cascoded pair MC, MD and the top plate T of the boost
    capacitor MCB sits at VC through MCH, whose gate is L. When P rises, md falls at once and
    opens the cascode, and s rises a gate later: MJ joins T to L, which lifts L towards VC (the
    first step), and G is pulled to VB. Once s is high, the bottom plate B is driven from 0 to
    VH and lifts T, and L with it through the PMOS MT in its own well on T (the second step).
    When P falls, B falls two gates later and takes T and L back to about VC through the
    capacitor. s is NOT (i1 OR md), i1 being P inverted, so it falls two gates after P and opens
    MJ, and G rises to VDD and opens MT; md rises only after P delayed by two inverters, a gate
    after s, so that the cascoded pair takes L to 0 once T is cut off from it. Were the pair to
    conduct while MJ still joins T to L, T would lose its charge to ground each cycle and MCH
    could not bring it back to VC within a read cycle at slow_cold."""
    from icetap.prims.column import Column

    gate = max(2, drive // 2)     # logic widths: the NOR that makes s drives MJ and the devices on G
    x = {net: 400 + READ_PITCH * k for k, net in enumerate(READ_NETS)}
    x.update(READ_RIGHT)

    def draw(name):
        # L leaves at the bottom, towards the memory cell, and P comes in at the top.
        reach = {"L": "bottom", "P": "top",
                 "VC": "both", "VB": "both", "VH": "both", "VDD": "both", "VSS": "both"}
        column = Column(library, name, reach, x, wide=["VDD", "VSS"])

        # BOOSTED WELL AND PULL-DOWN
        row = column.row(["VSS", "L", "T", "VC", "G", "md", "s", "VDD"])
        row.tie("VSS")
        row.nmos("m", "md", "VSS", "VSS", 1000 * drive, name="MD")
        row.nmos("L", "VDD", "m", "VSS", 1000 * drive, name="MC")
        row.nmos("T", "s", "L", "VSS", 1000 * drive, name="MJ")
        row.tie("VSS")
        row.tie("T", "ntap")
        row.pmos("L", "G", "T", "T", 1000 * drive, name="MT")
        row.pmos("T", "L", "VC", "T", 2000 * drive, name="MCH")

        # BOOST CAPACITOR
        # A PMOS with its gate on B and its source, drain and well on T, so its oxide sees only
        # B - T, about -VC at rest and after the boost alike. Its channel is then inverted in
        # both states and it gives nearly its whole oxide capacitance. The write driver's
        # capacitor, gate on T and well on B, sits at T - B = VC, short of accumulation, and
        # gives a fraction of it: for a 1 V step of B, a 100 fF load on T rises by 0.11 to
        # 0.12 V that way and by 0.71 to 0.74 V this way at the five corners
        # (`signoff sim signoff/voltage_plan.toml boost_cap --schematic`).
        row = column.row(["VSS", "T", "B"])
        row.tie("VSS")
        row.tie("T", "ntap")
        row.pmos("T", "B", "T", "T", boost_w, BOOST_L, fingers=READ_BOOST_FINGERS, name="MCB")

        # G
        # A PMOS on md starts G towards VB when P rises, but stops a threshold above it. The NMOS
        # that takes G the rest of the way has its gate on T: from VB at VDD it would have too
        # little gate drive at slow_cold, while T is boosted to about VC + VH just when MT must
        # conduct, and sits near VC, within a threshold of VB, while P is low. The PMOS on s
        # takes G back to VDD once s falls.
        row = column.row(["VSS", "G", "md", "s", "VB", "VDD", "i1", "T"])
        row.tie("VSS")
        row.nmos("G", "T", "VB", "VSS", 1000 * drive, name="MGN")
        row.nmos("s", "md", "VSS", "VSS", 2000 * gate, name="MSN")
        row.tie("VDD", "ntap")
        row.pmos("s", "md", "sm", "VDD", 4000 * gate, name="MSP2")
        row.pmos("sm", "i1", "VDD", "VDD", 4000 * gate, name="MSP1")
        row.pmos("G", "s", "VDD", "VDD", 1000 * gate, name="MGP")
        row.pmos("G", "md", "VB", "VDD", 2000 * gate, name="MGB")

        # BOTTOM PLATE
        # B rises once s has risen and falls as soon as P does. P drives the lower NMOS, so
        # the node between the two is tied to bn when P opens it first.
        row = column.row(["VSS", "P", "s", "B", "VH", "VDD"])
        row.tie("VSS")
        row.nmos("B", "bn", "VSS", "VSS", 3000, name="MBN")
        row.nmos("bm", "P", "VSS", "VSS", 2000, name="MNB2")
        row.nmos("bn", "s", "bm", "VSS", 2000, name="MNB1")
        row.tie("VDD", "ntap")
        row.pmos("bn", "P", "VDD", "VDD", 2000, name="MPB1")
        row.pmos("bn", "s", "VDD", "VDD", 2000, name="MPB2")
        row.pmos("B", "bn", "VH", "VDD", 4000, name="MBP")

        # MD: NOT (P OR P TWO INVERTERS LATE)
        # P drives the upper PMOS, so the node between the two is tied to md, not left
        # floating, when P opens it first.
        row = column.row(["VSS", "P", "i2", "md", "VDD"])
        row.tie("VSS")
        row.nmos("md", "P", "VSS", "VSS", 2000 * gate, name="MNM1")
        row.nmos("md", "i2", "VSS", "VSS", 2000 * gate, name="MNM2")
        row.tie("VDD", "ntap")
        row.pmos("md", "i2", "mdm", "VDD", 4000 * gate, name="MPM2")
        row.pmos("mdm", "P", "VDD", "VDD", 4000 * gate, name="MPM1")

        # DELAY
        row = column.row(["VSS", "P", "i2", "i1", "s", "VDD"])
        row.tie("VSS")
        row.nmos("s", "i1", "VSS", "VSS", 2000 * gate, name="MSN1")
        row.nmos("i1", "P", "VSS", "VSS", 2000 * gate, name="MN1")
        row.nmos("i2", "i1", "VSS", "VSS", 1000 * gate, name="MN2")
        row.tie("VDD", "ntap")
        row.pmos("i2", "i1", "VDD", "VDD", 2000 * gate, name="MP2")
        row.pmos("i1", "P", "VDD", "VDD", 4000 * gate, name="MP1")

        canvas, risers, body = column.finish(Canvas(library, name))
        circuit = Circuit(name, READ_PORTS)
        circuit.merge(column.circuit, "L", {net: net for net in column.circuit.ports})
        for net in READ_PORTS:
            canvas.pin(net, "Metal4", risers[net])
        return canvas.prim(circuit)

    name = "read_driver" if (boost_w, drive) == (READ_BOOST_W, 1) else f"read_driver_b{boost_w}_d{drive}"
    return library.once(name, draw)
