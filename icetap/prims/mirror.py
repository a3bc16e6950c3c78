from icetap.prims.row import Row
from icetap.prims.starved import STARVE_L, STARVE_N, STARVE_P

MIRROR_RATIO = 20.0           # starving device current over ISTARVE
DECAP_W = 8000                # each bias line carries about 1 pF of gate
DECAP_L = 4000


def mirror(library, ratio=MIRROR_RATIO):
    """Starve bias from the current sunk into ISTARVE: each starving device carries ratio
    times that current. ISTARVE is the NMOS bias line itself; VBP is made by a 1:1 leg."""
    if not ratio > 0:
        raise ValueError(f"mirror: ratio must be positive, not {ratio}")
    diode_n = round(STARVE_N / ratio)
    diode_p = round(STARVE_P / ratio)
    name = f"mirror_{diode_n}_{diode_p}"

    def draw(name):
        row = Row(library, name, ["ISTARVE", "VBP", "VDD", "VSS"], wide=["VDD", "VSS"])
        row.tie("VSS")
        row.nmos("VSS", "ISTARVE", "VSS", "VSS", DECAP_W, DECAP_L, fingers=2, name="MCN")
        row.nmos("ISTARVE", "ISTARVE", "VSS", "VSS", diode_n, STARVE_L, name="MDN")
        row.nmos("VBP", "ISTARVE", "VSS", "VSS", diode_n, STARVE_L, name="MLEG")
        row.tie("VSS")
        row.tie("VDD", "ntap")
        row.pmos("VBP", "VBP", "VDD", "VDD", diode_p, STARVE_L, name="MDP")
        row.pmos("VDD", "VBP", "VDD", "VDD", DECAP_W, DECAP_L, fingers=2, name="MCP")
        row.tie("VDD", "ntap")
        return row.finish()

    return library.once(name, draw)
