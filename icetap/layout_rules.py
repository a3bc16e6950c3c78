import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

from icetap import tech

CELL_FILE_LIMIT = 50 * 1024      # bytes
CONDUCTORS = ["GatPoly", "Cont", "MIM", "Vmim"] + tech.METALS + list(tech.VIAS.values())


def _read(path):
    """The layout in a GDS file, or None and why it cannot be judged."""
    path = Path(path)
    if not path.is_file():
        return None, [f"{path}: missing"]
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return None, [f"{path}: unreadable ({str(error).splitlines()[0]})"]
    if layout.cells() == 0:
        return None, [f"{path}: holds no cell"]
    return layout, []


def check_cell_file(path):
    """Failures of one per-cell GDS file: missing, unreadable, empty or over the size limit."""
    layout, failures = _read(path)
    if failures:
        return failures
    size = Path(path).stat().st_size
    if size >= CELL_FILE_LIMIT:
        return [f"{path}: {size} bytes, over the {CELL_FILE_LIMIT} byte limit of a cell file"]
    return []


# GEOMETRY
def um(value):
    return f"{value * tech.DBU_UM:.3f}".rstrip("0").rstrip(".")


def _point_in(polygon):
    """A point inside a polygon: the vertex mean of its first convex piece."""
    points = list(polygon.decompose_convex()[0].each_point())
    return db.Point(round(sum(p.x for p in points) / len(points)),
                    round(sum(p.y for p in points) / len(points)))


def capacitor_rows(mim):
    """MIM units sharing their bottom and top edges, two or more to a row, each row ordered by x."""
    groups = defaultdict(list)
    for unit in mim.merged().each():
        box = unit.bbox()
        groups[box.bottom, box.top].append(unit)
    rows = [sorted(units, key=lambda unit: unit.bbox().left)
            for units in groups.values() if len(units) > 1]
    return sorted(rows, key=lambda row: row[0].bbox().bottom)


def _row_place(row):
    box = row[0].bbox()
    return f"capacitor row at y {um(box.bottom)} to {um(box.top)} um"


# CONNECTIVITY
class Ring:
    """A closed ptap ring and the nets of its Metal1."""

    def __init__(self, polygon):
        self.polygon = polygon
        self.holes = db.Region([db.Polygon(list(polygon.each_point_hole(k)))
                                for k in range(polygon.holes())])
        self.nets = {}
        self.own_labels = set()

    def encloses(self, unit):
        return not db.Region(unit).inside(self.holes).is_empty()


class Extraction:
    """Flat connectivity of one top cell, with its labels and closed ptap rings."""

    def __init__(self, layout, top):
        # Labels are collected before flattening, so that a net is named by its top-most label.
        labels = []
        for metal in tech.METALS:
            for item in top.begin_shapes_rec(layout.layer(*tech.pin_layer(metal))).each():
                if item.shape().is_text():
                    text = item.shape().text.transformed(item.trans())
                    labels.append((metal, text.string, db.Point(text.x, text.y), len(item.path())))

        top.flatten(-1, True)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.regions = {name: self.l2n.make_layer(layout.layer(*tech.LAYERS[name]), name)
                        for name in CONDUCTORS + ["Activ", "pSD"]}
        activ, poly, psd = self.regions["Activ"], self.regions["GatPoly"], self.regions["pSD"]
        self.gates = (activ & poly).merged()
        self.regions["pdiff"] = (activ & psd) - poly
        self.regions["ndiff"] = activ - psd - poly
        for name in ("pdiff", "ndiff"):
            self.l2n.register(self.regions[name], name)

        # CONNECTIONS
        for name in CONDUCTORS + ["pdiff", "ndiff"]:
            self.l2n.connect(self.regions[name])
        self._join("pdiff", "Cont", "Metal1")
        self.l2n.connect(self.regions["ndiff"], self.regions["Cont"])
        self.l2n.connect(self.regions["GatPoly"], self.regions["Cont"])
        for lower, upper in zip(tech.METALS, tech.METALS[1:]):
            self._join(lower, tech.VIAS[lower], upper)
        self._join("MIM", "Vmim", "TopMetal1")
        self.l2n.extract_netlist()

        self.labels = defaultdict(list)
        for metal, text, point, depth in labels:
            net = self.l2n.probe_net(self.regions[metal], point)
            if net is not None:
                self.labels[net.cluster_id].append((depth, text))

        # RINGS
        self.rings = [Ring(p) for p in self.regions["pdiff"].merged().each() if p.holes() > 0]
        self.holes = db.Region()
        for ring in self.rings:
            for piece in (self.regions["Metal1"] & db.Region(ring.polygon)).each():
                net = self.net_at("Metal1", piece)
                ring.nets[net.cluster_id] = net
            ring.own_labels = {text for metal, text, point, _ in labels
                               if metal == "Metal1" and ring.polygon.inside(point)}
            self.holes += ring.holes
        self.holes.merge()

    def _join(self, lower, cut, upper):
        self.l2n.connect(self.regions[lower], self.regions[cut])
        self.l2n.connect(self.regions[cut], self.regions[upper])

    def net_at(self, layer, polygon):
        return self.l2n.probe_net(self.regions[layer], _point_in(polygon))

    def texts(self, net):
        return {text for _, text in self.labels[net.cluster_id]}

    def name(self, net):
        """The top-most labels of a net, or None."""
        labels = self.labels[net.cluster_id]
        if not labels:
            return None
        top = min(depth for depth, _ in labels)
        return "/".join(sorted({text for depth, text in labels if depth == top}))

    def called(self, net):
        name = self.name(net)
        return f"net {name}" if name else "an unlabelled net"

    def ring_name(self, ring):
        names = sorted(ring.own_labels) or [self.name(net) or "(unlabelled)" for net in ring.nets.values()]
        return " or ".join(names)

    def rings_around(self, unit):
        return [ring for ring in self.rings if ring.encloses(unit)]


# DUMMY RULE
MISSING = {"TopMetal1": "no TopMetal1 plate over Vmim", "Metal5": "no Metal5 plate under it"}


def _plates(extracted, unit):
    """Nets of the Metal5 under a MIM unit and of the TopMetal1 over it through Vmim; None if absent."""
    inside = db.Region(unit)
    bottom = extracted.regions["Metal5"] & inside
    cuts = extracted.regions["Vmim"] & inside
    top = extracted.regions["TopMetal1"].interacting(cuts)
    return {
        "TopMetal1": [extracted.net_at("MIM", unit)] if not top.is_empty() else None,
        "Metal5": [extracted.net_at("Metal5", piece) for piece in bottom.each()] or None,
    }


def dummy_failures(extracted, row):
    place = _row_place(row)
    failures = []
    rings = []
    for end, unit in (("first", row[0]), ("last", row[-1])):
        at = f"the {end} unit at x {um(unit.bbox().left)} um"
        around = extracted.rings_around(unit)
        ring_nets = {key for ring in around for key in ring.nets}
        if not ring_nets:
            failures.append(f"{place}: {at} has no closed ptap ring with Metal1 around it to tie its plates to")
            continue
        rings += [ring for ring in around if ring not in rings]
        ring_name = " or ".join(extracted.ring_name(ring) for ring in around)

        faults = []
        for plate, nets in _plates(extracted, unit).items():
            if nets is None:
                faults.append((MISSING[plate], ""))
                continue
            others = sorted({extracted.called(net) for net in nets if net.cluster_id not in ring_nets})
            if others:
                faults.append((f"its {plate} plate on {', '.join(others)}",
                               f", not the ring's net {ring_name}"))
        if len(faults) == 2:
            both = " and ".join(fault for fault, _ in faults)
            failures.append(f"{place}: no dummy at the {end} end ({at} has {both})")
        else:
            failures += [f"{place}: {at} has {fault}{reason}" for fault, reason in faults]

    # The ring's net may carry no label but the ring's own, or one label if the ring has none.
    for ring in rings:
        for net in ring.nets.values():
            texts = extracted.texts(net)
            others = sorted(texts - ring.own_labels)
            if ring.own_labels and others:
                failures.append(f"{place}: the ring's net {extracted.ring_name(ring)} "
                                f"also carries {', '.join(others)}")
            elif len(others) > 1:
                failures.append(f"{place}: the ring's net carries several labels ({', '.join(others)})")
    return failures


# RING RULE
def ring_failures(extracted, rows):
    failures = []
    ring_nets = {key for ring in extracted.rings for key in ring.nets}
    nodes = {}
    for row in rows:
        place = _row_place(row)
        for unit in row:
            if db.Region(unit).inside(extracted.holes).is_empty():
                failures.append(f"{place}: MIM unit at x {um(unit.bbox().left)} um "
                                f"lies inside no closed ptap ring")
            net = extracted.net_at("MIM", unit)
            if net.cluster_id not in ring_nets:
                nodes.setdefault(net.cluster_id, (net, unit))

    for net, unit in nodes.values():
        diffusion = (extracted.l2n.shapes_of_net(net, extracted.regions["ndiff"])
                     + extracted.l2n.shapes_of_net(net, extracted.regions["pdiff"]))
        name = extracted.name(net)
        node = (f"storage node {name}" if name
                else f"the storage node of the unit at x {um(unit.bbox().left)} um")
        outside = extracted.gates.interacting(diffusion).not_inside(extracted.holes)
        centres = sorted((gate.bbox().center() for gate in outside.each()), key=lambda p: (p.x, p.y))
        failures += [f"device at ({um(p.x)}, {um(p.y)}) um on {node} lies outside the ptap ring"
                     for p in centres]
    return failures


def check_rows(path, notes=None):
    """Dummy and ring rules on every top cell of a merged GDS. A cell without a capacitor row
    passes, with a line in notes."""
    layout, failures = _read(path)
    if failures:
        return failures
    for top in layout.top_cells():
        where = f"{Path(path).name}, {top.name}"
        rows = capacitor_rows(db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["MIM"]))))
        if not rows:
            if notes is not None:
                notes.append(f"note: {where}: no capacitor row, nothing for the dummy and ring rules to judge")
            continue
        extracted = Extraction(layout, top)
        for row in rows:
            failures += [f"{where}: {line}" for line in dummy_failures(extracted, row)]
        failures += [f"{where}: {line}" for line in ring_failures(extracted, rows)]
    return failures


def check_folder(build, note=lambda line: print(line, file=sys.stderr)):
    """The size rule on every BUILD/cells/*.gds and the row rules on every merged BUILD/*.gds."""
    build = Path(build)
    cells = build / "cells"
    files = sorted(cells.glob("*.gds"))
    failures = [] if files else [f"{cells}: no cell files"]
    for path in files:
        failures += check_cell_file(path)

    merged = sorted(build.glob("*.gds"))
    if not merged:
        failures.append(f"no merged GDS in {build}")
    notes = []
    for path in merged:
        failures += check_rows(path, notes)
    for line in notes:
        note(line)
    return failures
