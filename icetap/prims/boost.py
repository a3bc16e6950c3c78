from icetap.prims.row import Row

# SIZES, nm
BOOST_W = 4000                # boost capacitor, six fingers
BOOST_L = 2000
DELAY = 2                     # inverters that hold the control after P falls, an even count


def write_driver(library):
    """Bootstrapped write-line driver: W follows P, high at about VC + VH.

    While P is low, T sits at VC through MCH and the bottom plate B of the boost capacitor MCB
    (gate on T, well on B) at 0.
    When P rises, MWP lifts W towards VDD less a threshold, MT joins T to W and B rises to VH,
    which lifts T and W together while MWP falls out of conduction. The control S rises with P
    but falls only DELAY inverter delays after it, and MD conducts only once B is low. So when
    P falls, B drops at once and takes W down through the capacitor before the cascoded pair
    MC, MD finishes the swing and MT opens; no device carries the whole boosted step."""

    def draw(name):
        row = Row(library, name, ["P", "W", "VC", "VH", "VDD", "VSS"], wide=["VDD", "VSS"], quiet=["bn", "by"])

        # DELAY LINE, CONTROL AND PULL-DOWNS
        row.tie("VSS")
        for k in range(DELAY):
            row.nmos(f"q{k + 1}", f"q{k}" if k else "P", "VSS", "VSS", 1000, name=f"MN{k + 1}")
        row.nmos("md0", "P", "VSS", "VSS", 500, name="MNO1")
        row.nmos("md0", f"q{DELAY}", "VSS", "VSS", 500, name="MNO2")
        row.nmos("s", "md0", "VSS", "VSS", 1000, name="MNS")
        row.nmos("md", "by", "VSS", "VSS", 500, name="MNM1")
        row.nmos("md", "P", "VSS", "VSS", 500, name="MNM2")
        row.nmos("bx", "s", "na", "VSS", 1500, name="MNA")
        row.nmos("na", "P", "VSS", "VSS", 1500, name="MNB")
        row.nmos("by", "bx", "VSS", "VSS", 1500, name="MNX")
        row.nmos("bn", "by", "VSS", "VSS", 2000, fingers=2, name="MNY")
        row.nmos("B", "bn", "VSS", "VSS", 3000, fingers=6, name="MBN")
        row.nmos("G", "s", "B", "VSS", 1000, name="MGN")
        row.nmos("VDD", "s", "W", "VSS", 1000, name="MWP")
        row.nmos("W", "VDD", "m", "VSS", 1000, name="MC")
        row.nmos("m", "md", "VSS", "VSS", 1000, name="MD")
        row.tie("VSS")

        # LOGIC PMOS AND THE BOTTOM-PLATE PULL-UP
        row.tie("VDD", "ntap")
        for k in range(DELAY):
            row.pmos(f"q{k + 1}", f"q{k}" if k else "P", "VDD", "VDD", 2000, name=f"MP{k + 1}")
        row.pmos("md0_m", "P", "VDD", "VDD", 1000, name="MPO1")
        row.pmos("md0", f"q{DELAY}", "md0_m", "VDD", 1000, name="MPO2")
        row.pmos("s", "md0", "VDD", "VDD", 2000, name="MPS")
        row.pmos("md_m", "P", "VDD", "VDD", 2000, name="MPM1")
        row.pmos("md", "by", "md_m", "VDD", 2000, name="MPM2")
        row.pmos("bx", "s", "VDD", "VDD", 1500, name="MPA")
        row.pmos("bx", "P", "VDD", "VDD", 1500, name="MPB")
        row.pmos("by", "bx", "VDD", "VDD", 3000, name="MPX")
        row.pmos("bn", "by", "VDD", "VDD", 4000, fingers=2, name="MPY")
        row.pmos("B", "bn", "VH", "VDD", 1000, name="MBP")
        row.pmos("G", "s", "VDD", "VDD", 500, name="MGP")
        row.tie("VDD", "ntap")

        # BOOST CAPACITOR
        # A PMOS in its own well on B works in accumulation, so its oxide sees only T - B,
        # where an NMOS gate over the substrate would see T against ground with no channel.
        row.tie("B", "ntap")
        row.pmos("B", "T", "B", "B", BOOST_W, BOOST_L, fingers=6, name="MCB")
        row.tie("B", "ntap")

        # BOOSTED WELL
        row.tie("T", "ntap")
        row.pmos("T", "W", "VC", "T", 300, name="MCH")
        row.pmos("W", "G", "T", "T", 1000, name="MT")
        return row.finish()

    return library.once("write_driver", draw)
