import math
from numbers import Real

from icetap import tech
from icetap.prims.row import Row

NARROWEST = tech.CNT_A + 2 * tech.CNT_C      # one contact across the diffusion
FINGER_W = 2000                              # widest single finger


def tgate(library, w_n, w_p, l=tech.GAT_A):
    """Transmission gate between A and B, NMOS on EN and PMOS on ENB.

    w_n and w_p are total widths in nm. A device wider than FINGER_W is split into equal
    fingers, each snapped to the grid, and the circuit carries the width as drawn."""
    w_n = _size("w_n", w_n, NARROWEST)
    w_p = _size("w_p", w_p, NARROWEST)
    l = _size("l", l, tech.GAT_A)
    fingers_n, finger_n = _split(w_n)
    fingers_p, finger_p = _split(w_p)
    name = f"tgate_n{finger_n}x{fingers_n}_p{finger_p}x{fingers_p}_l{l}"

    def draw(name):
        row = Row(library, name, ["A", "B", "EN", "ENB", "VDD", "VSS"], wide=["VDD", "VSS"])
        row.tie("VSS")
        row.nmos("B", "EN", "A", "VSS", finger_n, l, fingers_n, name="MN")
        row.pmos("B", "ENB", "A", "VDD", finger_p, l, fingers_p, name="MP")
        row.tie("VDD", "ntap")
        return row.finish()

    return library.once(name, draw)


def _size(parameter, value, smallest):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ValueError(f"tgate: {parameter} must be a finite number of nm, not {value!r}")
    value = tech.snap(value)
    if value < smallest:
        raise ValueError(f"tgate: {parameter} = {value} nm is under the minimum {smallest} nm")
    return value


def _split(width):
    fingers = math.ceil(width / FINGER_W)
    return fingers, tech.snap(width / fingers)
