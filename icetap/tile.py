import klayout.db as db

from icetap import tech
from icetap.prims import cut_row


def tile(canvas, prims, x=0, y=0, mirrored=None, join=None):
    """Place prims left to right, each footprint abutting the last, bottoms on y.

    mirrored flips a prim left to right in its own footprint. join maps a port name to its
    layer: the ports of that name are joined by one strap over the band they all share. A
    layer given with a band, (layer, bottom, top), draws the strap over that band instead,
    across ports on the metal below it, with vias down to each.
    Returns the ports of each placed prim by name."""
    mirrored = mirrored or [False] * len(prims)
    if len(mirrored) != len(prims):
        raise ValueError(f"tile: {len(mirrored)} mirror flags for {len(prims)} cells")
    placed = []
    for prim, flip in zip(prims, mirrored):
        box = prim.footprint()
        if flip:
            trans = db.Trans(2, True, x + box.right, y - box.bottom)
        else:
            trans = db.Trans(0, False, x - box.left, y - box.bottom)
        canvas.cell.insert(db.CellInstArray(prim.cell.cell_index(), trans))
        placed.append({p.name: p.transformed(trans) for p in prim.ports})
        x += box.width()

    for name, layer in (join or {}).items():
        ports = [found[name] for found in placed if name in found]
        if not ports:
            raise ValueError(f"tile: no cell has a port {name} to join")
        boxes = [port.box for port in ports]
        if isinstance(layer, str):
            bottom, top = max(b.bottom for b in boxes), min(b.top for b in boxes)
            if bottom >= top:
                raise ValueError(f"tile: the {name} ports share no band to join on {layer}")
            canvas.box(layer, min(b.left for b in boxes), bottom, max(b.right for b in boxes), top)
            continue
        layer, bottom, top = layer
        _strap(canvas, name, ports, layer, bottom, top)
    return placed


def _strap(canvas, name, ports, layer, bottom, top):
    below = tech.METALS[tech.METALS.index(layer) - 1]
    if any(port.metal != below for port in ports):
        raise ValueError(f"tile: a {name} port is not on {below}, under its strap on {layer}")
    boxes = [port.box for port in ports]
    if any(box.bottom > bottom or box.top < top for box in boxes):
        raise ValueError(f"tile: a {name} port does not span its strap from {bottom} to {top} nm")
    reach = tech.VIA_A // 2 + tech.VIA_C1
    left = min(min(box.left, box.center().x - reach) for box in boxes)
    right = max(max(box.right, box.center().x + reach) for box in boxes)
    canvas.box(layer, left, bottom, right, top)
    for box in boxes:
        cut_row(canvas, tech.VIAS[below], box.left + tech.MX_C, bottom + tech.VIA_C1,
                box.right - tech.MX_C, top - tech.VIA_C1, tech.VIA_B)
