import klayout.db as db

from icetap import tech
from icetap.netlist import Circuit
from icetap.prims import Canvas, cut_row

TIE = tech.CNT_A + 2 * tech.CNT_C          # narrowest Activ that holds a contact


def ptap(library, width=TIE, height=TIE):
    """Substrate tie: P+ Activ with its contacts and Metal1."""
    return _tie(library, "ptap", width, height)


def ntap(library, width=TIE, height=TIE):
    """NWell tie: N+ Activ in its own NWell."""
    return _tie(library, "ntap", width, height)


def _tie(library, kind, width, height):
    width, height = tech.snap(width), tech.snap(height)
    if min(width, height) < TIE:
        raise ValueError(f"{kind}: {width} x {height} nm cannot hold a contact")
    name = f"{kind}_{width}x{height}"

    def draw(name):
        canvas = Canvas(library, name)
        canvas.box("Activ", 0, 0, width, height)
        _dope(canvas, kind, [db.Box(0, 0, width, height)])
        cut_row(canvas, "Cont", tech.CNT_C, tech.CNT_C, width - tech.CNT_C, height - tech.CNT_C, tech.CNT_B)
        canvas.pin("B", "Metal1", canvas.box("Metal1", 0, 0, width, height))
        return canvas.prim(Circuit(name, ["B"]))

    return library.once(name, draw)


def _dope(canvas, kind, boxes):
    if kind == "ptap":
        for b in boxes:
            grow = tech.PSD_C1
            while (b.width() + 2 * grow) * (b.height() + 2 * grow) < tech.PSD_K:
                grow += tech.GRID
            canvas.box("pSD", b.left - grow, b.bottom - grow, b.right + grow, b.top + grow)
    else:
        for b in boxes:
            canvas.box("NWell", b.left - tech.NW_E, b.bottom - tech.NW_E,
                       b.right + tech.NW_E, b.top + tech.NW_E)


def guard_ring(library, bbox, kind="ptap", width=TIE):
    """A closed tie ring whose inner edge is bbox; the caller leaves the clearance inside."""
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"guard ring kind must be ptap or ntap, not {kind!r}")
    width = tech.snap(width)
    if width < TIE:
        raise ValueError(f"guard ring width {width} nm cannot hold a contact")
    x1, y1, x2, y2 = (tech.snap(v) for v in (bbox.left, bbox.bottom, bbox.right, bbox.top))
    name = f"ring_{kind}_{x2 - x1}x{y2 - y1}_w{width}"

    def draw(name):
        canvas = Canvas(library, name)
        sides = [
            db.Box(x1 - width, y1 - width, x2 + width, y1),      # bottom
            db.Box(x1 - width, y2, x2 + width, y2 + width),      # top
            db.Box(x1 - width, y1, x1, y2),                      # left
            db.Box(x2, y1, x2 + width, y2),                      # right
        ]
        for side in sides:
            canvas.box("Activ", side.left, side.bottom, side.right, side.top)
            canvas.box("Metal1", side.left, side.bottom, side.right, side.top)
        _dope(canvas, kind, sides)

        # Side rows stop one contact space short of the corner rows.
        inset = tech.CNT_C
        for side in sides[:2]:
            cut_row(canvas, "Cont", side.left + inset, side.bottom + inset,
                    side.right - inset, side.top - inset, tech.CNT_B)
        for side in sides[2:]:
            cut_row(canvas, "Cont", side.left + inset, side.bottom + tech.CNT_B - tech.CNT_C,
                    side.right - inset, side.top - tech.CNT_B + tech.CNT_C, tech.CNT_B)
        for side in sides:
            canvas.pin("B", "Metal1", side)
        return canvas.prim(Circuit(name, ["B"]))

    return library.once(name, draw)
