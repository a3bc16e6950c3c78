from icetap.prims.row import Row

# SIZES, nm
SWITCH_N = 3000
SWITCH_P = 6000
STARVE_N = 8000
STARVE_P = 16000
STARVE_L = 500


def starved_inv(library):
    """Inverter whose pull-down and pull-up currents are set by the bias lines VBN and VBP."""

    def draw(name):
        row = Row(library, name, ["IN", "OUT", "VBN", "VBP", "VDD", "VSS"], wide=["VDD", "VSS"])
        row.tie("VSS")
        row.nmos("sn", "VBN", "VSS", "VSS", STARVE_N, STARVE_L, name="MNS")
        row.nmos("OUT", "IN", "sn", "VSS", SWITCH_N, name="MN")
        row.pmos("OUT", "IN", "sp", "VDD", SWITCH_P, name="MP")
        row.pmos("sp", "VBP", "VDD", "VDD", STARVE_P, STARVE_L, name="MPS")
        row.tie("VDD", "ntap")
        return row.finish()

    return library.once("starved_inv", draw)
