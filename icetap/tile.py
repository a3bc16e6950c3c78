import klayout.db as db


def tile(canvas, prims, x=0, y=0, mirrored=None, join=None):
    """Place prims left to right, each footprint abutting the last, bottoms on y.

    mirrored flips a prim left to right in its own footprint. join maps a port name to its
    layer: the ports of that name are joined by one strap over the band they all share.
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
        boxes = [ports[name].box for ports in placed if name in ports]
        if not boxes:
            raise ValueError(f"tile: no cell has a port {name} to join")
        bottom, top = max(b.bottom for b in boxes), min(b.top for b in boxes)
        if bottom >= top:
            raise ValueError(f"tile: the {name} ports share no band to join on {layer}")
        canvas.box(layer, min(b.left for b in boxes), bottom, max(b.right for b in boxes), top)
    return placed
