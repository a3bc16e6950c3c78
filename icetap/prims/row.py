from dataclasses import dataclass

import klayout.db as db

from icetap import tech
from icetap.netlist import Circuit
from icetap.prims import Canvas, Prim
from icetap.prims.mos import nmos, pmos
from icetap.prims.tie import TIE, ntap, ptap

# Every cell drawn here is one row of devices, ties and smaller row cells, with a routing
# channel above it for the gates and one below for everything else. Tracks run on Metal2.
# Drops reach them on Metal1 (gate pads, single-finger stripes, ties) or on Metal3 (the
# Metal2 drain strap of a multi-finger device, the ports of a smaller row cell), so no drop
# ever touches a track of another net and the tracks pack by the left-edge rule alone.
# A net that is needed in both channels, and every port, has a Metal3 column near its own
# pins, clear of every other Metal3; ports leave the cell on it at the cell's bottom edge.

TRACK = tech.MX_A                 # Metal2 track width
PITCH = 800                       # track pitch
TRACK_GAP = 500                   # end-to-end space of two tracks in one lane
CLEARANCE = 450                   # row edge to the centre of the first track
COLUMN_PITCH = 600
VIA = tech.VIA_A
HALF = VIA // 2
CAP = tech.VIA_C1                 # end-cap enclosure of a via
SIDE = tech.VIA_C                 # Metal1 side enclosure of Via1
M1_PAD = (VIA + 2 * SIDE, VIA + 2 * CAP)
MIN_TRACK = 800                   # Metal2 area over a 200 nm track
WIDE = 1000                       # supply track width
QUIET_GAP = 2000                  # space around a quiet lane

# Activ to Activ space between neighbours in the row
SPACE_SAME = 300                  # two NMOS, or two PMOS on one well
SPACE_TIE = 500                   # a tie beside a device on its own kind of well
SPACE_CROSS = 800                 # across the edge of an NWell
SPACE_WELLS = 2 * tech.NW_C + 1900    # two NWells on different nets (NW.b1, 1.8 um)
SPACE_CELL = 2000                 # bounding box of a row cell to its neighbours
TIE_HEIGHT = 1000


@dataclass
class Pin:
    net: str
    side: str                     # "top" or "bottom"
    x: int
    y: int                        # where the drop starts
    layer: str                    # Metal1 or Metal3
    via: bool = False             # a Metal3 drop that starts on a Metal2 strap


@dataclass
class Item:
    prim: Prim
    kind: str                     # nmos, pmos, ptap, ntap or cell
    well: str                     # net of the NWell under it, "" outside any
    nets: dict                    # terminal or port name -> net
    x: int = 0


class Row:
    """Collects devices and smaller row cells, then places and routes them."""

    def __init__(self, library, name, ports, wide=(), quiet=(), columns=None):
        self.library = library
        self.wide = set(wide)                    # nets drawn on wide tracks
        self.quiet = set(quiet)                  # nets on lanes of their own, next to the row
        self.fixed = dict(columns or {})         # net -> x of its Metal3 column, where a stack asks
        self.name = name
        self.ports = list(ports)
        self.circuit = Circuit(name, ports)
        self.items = []
        self.count = {}

    def _label(self, prefix):
        self.count[prefix] = self.count.get(prefix, 0) + 1
        return f"{prefix}{self.count[prefix]}"

    def nmos(self, d, g, s, b, w, l=tech.GAT_A, fingers=1, name=None):
        return self._mos("nmos", d, g, s, b, w, l, fingers, name)

    def pmos(self, d, g, s, b, w, l=tech.GAT_A, fingers=1, name=None):
        return self._mos("pmos", d, g, s, b, w, l, fingers, name)

    def _mos(self, kind, d, g, s, b, w, l, fingers, name):
        draw = nmos if kind == "nmos" else pmos
        prim = draw(self.library, w, l, fingers)
        name = name or self._label("M")
        nets = {"D": d, "G": g, "S": s, "B": b}
        self.circuit.merge(prim.circuit, name, nets)
        self.items.append(Item(prim, kind, b if kind == "pmos" else "", nets))

    def tie(self, net, kind="ptap", height=TIE_HEIGHT):
        prim = (ptap if kind == "ptap" else ntap)(self.library, TIE, height)
        self.items.append(Item(prim, kind, net if kind == "ntap" else "", {"B": net}))

    def cell(self, prim, connections, name=None):
        name = name or self._label("X")
        self.circuit.instance(prim.circuit, name, connections)
        self.items.append(Item(prim, "cell", "", dict(connections)))

    def finish(self, label=False):
        canvas = Canvas(self.library, self.name)
        self._place()
        pins = []
        for item in self.items:
            canvas.place(item.prim, item.x, 0)
            pins += self._pins(item)
        for pin in pins:
            if pin.net not in self.circuit.nets():
                raise ValueError(f"{self.name}: pin on unknown net {pin.net}")
        self._route(canvas, pins, label)
        return canvas.prim(self.circuit)

    # PLACEMENT
    def _place(self):
        previous = None
        for item in self.items:
            if previous is None:
                item.x = 0
            else:
                left = self._extent(previous, item)
                right = self._extent(item, previous)
                item.x = tech.snap(previous.x + left.right + self._space(previous, item) - right.left)
            previous = item

    def _extent(self, item, neighbour):
        """Activ of a device or tie, or the whole cell where a row cell is involved."""
        if item.kind == "cell" or neighbour.kind == "cell":
            return item.prim.bbox()
        activ = self.library.layer("Activ")
        return db.Region(item.prim.cell.begin_shapes_rec(activ)).bbox()

    @staticmethod
    def _space(left, right):
        if "cell" in (left.kind, right.kind):
            return SPACE_CELL
        wells = {item.well for item in (left, right) if item.kind in ("pmos", "ntap")}
        inside = [item.kind in ("pmos", "ntap") for item in (left, right)]
        if len(wells) == 2:
            return SPACE_WELLS
        if inside[0] != inside[1]:
            return SPACE_CROSS
        if "ptap" in (left.kind, right.kind) or "ntap" in (left.kind, right.kind):
            return SPACE_TIE
        return SPACE_SAME

    # PINS
    def _pins(self, item):
        ports = {p.name: p.transformed(db.Trans(item.x, 0)) for p in item.prim.ports}
        if item.kind in ("ptap", "ntap"):
            box = ports["B"].box
            return [Pin(item.nets["B"], "bottom", box.center().x, box.bottom, "Metal1")]
        if item.kind == "cell":
            found = []
            for port in item.prim.ports:
                if port.metal == "Metal3" and port.name in item.nets:
                    box = port.box.transformed(db.Trans(item.x, 0))
                    found.append(Pin(item.nets[port.name], "bottom", box.center().x, box.bottom, "Metal3"))
            return found
        gate = ports["G"].box
        found = [Pin(item.nets["G"], "top", gate.center().x, gate.top, "Metal1")]
        for terminal in ("S", "D"):
            port = ports[terminal]
            if port.metal == "Metal2":
                # Drain strap of a multi-finger device: the drop starts at a Via2 on the
                # strap above its first drain stripe.
                x = port.box.left + CAP + HALF
                found.append(Pin(item.nets[terminal], "bottom", x, port.box.center().y, "Metal3", True))
            else:
                box = port.box
                x = box.left + tech.M1_A // 2 if box.width() > tech.M1_A else box.center().x
                found.append(Pin(item.nets[terminal], "bottom", x, box.bottom, "Metal1"))
        return found

    # ROUTING
    def _route(self, canvas, pins, label):
        top = max(item.x + item.prim.bbox().right for item in self.items)
        ceiling = max(item.prim.bbox().top for item in self.items)
        floor = min(item.prim.bbox().bottom for item in self.items)

        nets = {}
        for pin in pins:
            nets.setdefault(pin.net, []).append(pin)
        ports = [p for p in self.ports if p in nets]
        missing = [p for p in self.ports if p not in nets]
        if missing:
            raise ValueError(f"{self.name}: ports {missing} reach no pin")

        # Columns for ports and for nets in both channels, each near its own pins
        taken = [p.x for p in pins if p.layer == "Metal3"]
        blocked = [(item.x + item.prim.bbox().left, item.x + item.prim.bbox().right)
                   for item in self.items
                   if item.kind == "cell" or any(p.metal == "Metal2" for p in item.prim.ports)]
        columns = {}
        for net in ports + [n for n in nets if n not in ports]:
            sides = {p.side for p in nets[net]}
            if net in ports or len(sides) == 2:
                through = "top" in sides
                target = sorted(p.x for p in nets[net])[len(nets[net]) // 2]
                if net in self.fixed:
                    columns[net] = _fixed_column(self.name, net, self.fixed[net], taken,
                                                 blocked if through else [])
                else:
                    columns[net] = _free_column(target, taken, blocked if through else [], top)
                taken.append(columns[net])

        lanes, quiet_lanes = {}, {}
        for side in ("top", "bottom"):
            spans = {}
            for net, group in nets.items():
                xs = [p.x for p in group if p.side == side]
                if net in columns and (side == "bottom" or any(p.side == "top" for p in group)):
                    xs.append(columns[net])
                if len(xs) < 2 and not (net in columns and xs):
                    continue
                low, high = min(xs) - HALF - CAP - 50, max(xs) + HALF + CAP + 50
                if high - low < MIN_TRACK:
                    high = low + MIN_TRACK
                spans[net] = (low, high)
            # Quiet nets (the chain's timing nodes) take the lanes nearest the row, with
            # room on both sides, so that their load is mostly their own gates.
            quiet = _pack({net: span for net, span in spans.items() if net in self.quiet})
            normal = _pack({net: span for net, span in spans.items() if net not in self.quiet})
            offset = 1 + max((lane for lane, _, _ in quiet.values()), default=-1)
            lanes[side] = {**quiet, **{net: (lane + offset, low, high) for net, (lane, low, high) in normal.items()}}
            quiet_lanes[side] = offset

        track_y = {}
        for side, assignment in lanes.items():
            widths = {}
            for net, (lane, low, high) in assignment.items():
                widths[lane] = max(widths.get(lane, TRACK), WIDE if net in self.wide else TRACK)
            centre, edge = {}, CLEARANCE - TRACK // 2
            for lane in sorted(widths):
                if lane < quiet_lanes[side]:
                    edge += QUIET_GAP - (PITCH - TRACK) if lane == 0 else 0
                centre[lane] = edge + widths[lane] // 2
                edge += widths[lane] + (QUIET_GAP if lane < quiet_lanes[side] else PITCH - TRACK)
            for net, (lane, low, high) in assignment.items():
                y = ceiling + centre[lane] if side == "top" else floor - centre[lane]
                half = (WIDE if net in self.wide else TRACK) // 2
                track_y[(side, net)] = y
                canvas.box("Metal2", low, y - half, high, y + half)

        # Drops
        for pin in pins:
            y = track_y.get((pin.side, pin.net))
            if y is None:
                continue
            if pin.layer == "Metal1":
                _metal1_drop(canvas, pin.x, pin.y, y)
            else:
                _metal3_drop(canvas, pin.x, pin.y, y, pin.via)

        # Columns
        bottom_edge = min(y - (WIDE if net in self.wide else TRACK) // 2
                          for (side, net), y in track_y.items() if side == "bottom") - CLEARANCE + TRACK // 2
        for net, x in columns.items():
            ys = [y for (side, n), y in track_y.items() if n == net]
            low = bottom_edge if net in ports else min(ys) - HALF - CAP
            high = max(max(ys) + HALF + CAP, low + MIN_TRACK)
            canvas.box("Metal3", x - TRACK // 2, low, x + TRACK // 2, high)
            for y in ys:
                canvas.cut("Via2", x, y)
            if net in ports:
                canvas.pin(net, "Metal3", db.Box(x - TRACK // 2, low, x + TRACK // 2, low + TRACK))
                if label:
                    y = track_y[("bottom", net)]
                    canvas.pin(net, "Metal2", db.Box(x - HALF, y - TRACK // 2, x + HALF, y + TRACK // 2), label=True)


def _fixed_column(name, net, x, taken, blocked):
    """The asked x of a column, which must be off every other column and blocked span."""
    if any(abs(x - other) < COLUMN_PITCH for other in taken) or \
            any(low - COLUMN_PITCH < x < high + COLUMN_PITCH for low, high in blocked):
        raise ValueError(f"{name}: no room for the column of {net} at x = {x} nm")
    return x


def _free_column(target, taken, blocked, right_end):
    """Nearest x to target with room for a Metal3 column, off every blocked span."""
    def free(x):
        if any(abs(x - other) < COLUMN_PITCH for other in taken):
            return False
        return not any(low - COLUMN_PITCH < x < high + COLUMN_PITCH for low, high in blocked)

    for step in range(0, 4000):
        for x in (target + 50 * step, target - 50 * step):
            if free(tech.snap(x)):
                return tech.snap(x)
    x = right_end + 2 * COLUMN_PITCH
    while not free(x):
        x += COLUMN_PITCH
    return x


def _pack(spans):
    """Left-edge packing of net spans into lanes; returns net -> (lane, low, high)."""
    lanes = []
    placed = {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for number, end in enumerate(lanes):
            if low >= end + TRACK_GAP:
                lanes[number] = high
                placed[net] = (number, low, high)
                break
        else:
            lanes.append(high)
            placed[net] = (len(lanes) - 1, low, high)
    return placed


def _metal1_drop(canvas, x, start, track):
    half = tech.M1_A // 2
    canvas.box("Metal1", x - half, min(start, track), x + half, max(start, track))
    canvas.box("Metal1", x - M1_PAD[0] // 2, track - M1_PAD[1] // 2, x + M1_PAD[0] // 2, track + M1_PAD[1] // 2)
    canvas.cut("Via1", x, track)


def _metal3_drop(canvas, x, start, track, start_via):
    half = TRACK // 2
    reach = HALF + CAP
    low, high = min(start, track), max(start, track)
    if start_via:
        high = max(high, start + reach) if start > track else high
        low = min(low, start - reach) if start < track else low
        canvas.cut("Via2", x, start)
    low, high = min(low, track - reach), max(high, track + reach)
    if high - low < MIN_TRACK:
        # A short drop from a row cell's port is lengthened into that cell, where the
        # cell's own column of the same net lies, to meet the Metal3 area rule.
        if start > track:
            high = low + MIN_TRACK
        else:
            low = high - MIN_TRACK
    canvas.box("Metal3", x - half, low, x + half, high)
    canvas.cut("Via2", x, track)
