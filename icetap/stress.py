import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

CHANNEL_ON = 0.6         # V of gate drive past the nearer diffusion
OXIDE_LIMIT = 1.32       # V
CHANNEL_LIMIT = 1.32     # V
JUNCTION_LIMIT = 2.64    # V
LIMITS = {"oxide": OXIDE_LIMIT, "channel": CHANNEL_LIMIT, "junction": JUNCTION_LIMIT}
HOLD = 100e-12           # s an excursion over a class limit must last to count
RATING = 1.65            # V, thin-oxide rating of the kit, for an excursion of any length
PEAK_LIMITS = {"oxide": RATING, "channel": RATING}
PAIRS_BY_CLASS = {"oxide": ("gate to source", "gate to drain", "gate to body"),
                  "channel": ("drain to source",),
                  "junction": ("drain to body", "source to body")}
PAIRS = [pair for names in PAIRS_BY_CLASS.values() for pair in names]
BLOCK_VALUES = 2_000_000  # array size of one block of rows in the held-level search

DEVICE_KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
KIT_PASSIVES = {"cap_cmim"}
GROUND = {"0", "gnd"}
# Element letters that never hold a MOS. M and X lines are read on their own, and any other
# line (an N line of an OSDI model, say) cannot be judged.
OTHER_ELEMENTS = set("abcdefghijklopqrstuvwyz")


class StressError(Exception):
    """The run cannot be judged."""


@dataclass
class Device:
    name: str        # full instance path, e.g. xchain.x12
    kind: str        # nmos or pmos
    nodes: tuple     # full node names of d, g, s and b


@dataclass
class Worst:
    value: float     # V, or s for an excursion
    device: str
    pair: str
    time: float      # s at which it occurs or starts


@dataclass
class Judged:
    held: Worst      # largest voltage held longer than HOLD
    peak: Worst      # largest voltage of any length
    over: Worst      # longest excursion over the class limit


@dataclass
class Card:
    words: list
    where: str
    text: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    where: str
    cards: list = field(default_factory=list)


@dataclass
class Deck:
    top: list
    subcircuits: dict
    globals: set


# RAW FILE
def read_raw(path):
    """Vectors of the first plot of an ngspice binary raw file, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path}: missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path}: no Binary: line, so not an ngspice binary raw file")
    try:
        lines = data[:marker].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise StressError(f"{path}: header is not ASCII, so not an ngspice raw file") from None

    fields = {}
    names = []
    for number, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key.strip() == "Variables":
            names = [entry.split() for entry in lines[number + 1:] if entry.strip()]
            break
        fields[key.strip().lower()] = value.strip().lower()
    flags = fields.get("flags", "")
    if "complex" in flags or "real" not in flags:
        raise StressError(f"{path}: flags '{flags}', only real data can be judged")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: header lacks a readable No. Variables or No. Points") from None
    if count < 1 or len(names) != count or any(len(entry) < 3 for entry in names):
        raise StressError(f"{path}: header lists {len(names)} variables where it announces {count}")
    if names[0][1].lower() != "time":
        raise StressError(f"{path}: first variable is {names[0][1]}, not time, so not a transient run")
    if points < 1:
        raise StressError(f"{path}: holds no time point")

    offset = marker + len(b"Binary:\n")
    held = (len(data) - offset) // (8 * count)
    if held < points:
        raise StressError(f"{path}: holds {held} of the {points} points its header announces")
    values = np.frombuffer(data, dtype="<f8", count=points * count, offset=offset).reshape(points, count)
    return {entry[1].lower(): values[:, index].copy() for index, entry in enumerate(names)}


# DECK
def strip_comment(line):
    return re.sub(r"(^|\s)\$.*|;.*", "", line).strip()


def split_words(text):
    """Words of a card. Quoted and bracketed groups stay whole, and name = value closes up."""
    text = re.sub(r"\s*=\s*", "=", text)
    words, current, depth, quote = [], "", 0, None
    for char in text:
        if quote:
            quote = None if char == quote else quote
        elif char in "\"'":
            quote = char
        elif char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
        elif char.isspace() and depth <= 0:
            if current:
                words.append(current)
            current = ""
            continue
        current += char
    if current:
        words.append(current)
    return words


def plain_words(words):
    """Node and circuit names of a card, up to its parameters."""
    names = []
    for word in words:
        if word.lower() == "params:":
            break
        if "=" not in word:
            names.append(word.lower())
    return names


def logical_lines(path, title):
    lines = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if title and number == 1:
            continue
        if raw.strip().startswith("*"):
            continue
        text = strip_comment(raw)
        if not text:
            continue
        if text.startswith("+"):
            if not lines:
                raise StressError(f"{path}:{number}: continuation line with nothing before it")
            start, before = lines[-1]
            lines[-1] = (start, f"{before} {text[1:].strip()}")
            continue
        lines.append((number, text))
    return lines


def find_include(words, including, folder, where):
    # ngspice, run from the run folder, looks there first and then beside the including file.
    if len(words) < 2:
        raise StressError(f"{where}: .include without a file name")
    name = Path(os.path.expanduser(words[1].strip("\"'")))
    for base in (folder, including.parent):
        if (base / name).is_file():
            return base / name
    raise StressError(f"{where}: included file {name} not found")


def read_cards(path, folder, chain=()):
    """Cards of a file with its includes in place, skipping control blocks and library sections."""
    if path.resolve() in chain:
        raise StressError(f"{path}: includes itself")
    chain += (path.resolve(),)
    closing = None
    for number, text in logical_lines(path, title=len(chain) == 1):
        where = f"{path}:{number}"
        words = split_words(text)
        head = words[0].lower()
        if closing:
            closing = None if head == closing else closing
            continue
        if head == ".control":
            closing = ".endc"
        elif head == ".lib" and len(words) == 2:
            closing = ".endl"
        elif head == ".end":
            return
        elif head in (".include", ".inc"):
            yield from read_cards(find_include(words, path, folder, where), folder, chain)
        else:
            yield Card(words, where, text)
    if closing == ".endl":
        raise StressError(f"{path}: library section without .endl")


def read_deck(path):
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path}: missing")
    deck = Deck([], {}, set())
    open_circuits = []
    try:
        cards = list(read_cards(path, path.parent))
    except OSError as error:
        raise StressError(f"{path}: cannot be read ({error})") from None

    for card in cards:
        head = card.words[0].lower()
        if head == ".subckt":
            names = plain_words(card.words[1:])
            if not names:
                raise StressError(f"{card.where}: .subckt without a name")
            open_circuits.append(Subcircuit(names[0], names[1:], card.where))
        elif head == ".ends":
            if not open_circuits:
                raise StressError(f"{card.where}: .ends without a .subckt")
            define(deck, open_circuits.pop())
        elif head == ".global":
            deck.globals.update(word.lower() for word in card.words[1:])
        elif head.startswith("."):
            continue
        elif open_circuits:
            open_circuits[-1].cards.append(card)
        else:
            deck.top.append(card)

    if open_circuits:
        raise StressError(f"{open_circuits[-1].where}: .subckt {open_circuits[-1].name} has no .ends")
    return deck


def define(deck, circuit):
    known = deck.subcircuits.get(circuit.name)
    if known and (known.ports, [card.words for card in known.cards]) != \
            (circuit.ports, [card.words for card in circuit.cards]):
        raise StressError(f"{circuit.where}: subcircuit {circuit.name} is defined twice, "
                          f"differently (first at {known.where})")
    deck.subcircuits.setdefault(circuit.name, circuit)


# HIERARCHY
def expand(deck, cards, prefix, ports, chain, found):
    def full(net):
        if net in GROUND:
            return "0"
        if net in ports:
            return ports[net]
        if net in deck.globals:
            return net
        return prefix + net

    for card in cards:
        name = card.words[0].lower()
        letter = name[0]
        words = plain_words(card.words[1:])

        if letter == "x":
            if len(words) < 2:
                raise StressError(f"{card.where}: cannot read '{card.text}'")
            nets, circuit = words[:-1], words[-1]
            if circuit in DEVICE_KINDS:
                found.append(mos(card, prefix + name, DEVICE_KINDS[circuit], nets, full))
            elif circuit in KIT_PASSIVES:
                continue
            elif circuit in deck.subcircuits:
                inner = deck.subcircuits[circuit]
                if len(nets) != len(inner.ports):
                    raise StressError(f"{card.where}: {prefix}{name} has {len(nets)} nodes "
                                      f"for the {len(inner.ports)} ports of {circuit}")
                if circuit in chain:
                    raise StressError(f"{card.where}: {circuit} instantiates itself")
                connections = dict(zip(inner.ports, map(full, nets)))
                expand(deck, inner.cards, f"{prefix}{name}.", connections, chain + (circuit,), found)
            else:
                raise StressError(f"{card.where}: {prefix}{name} instantiates {circuit}, "
                                  f"which is neither a MOS device nor a subcircuit of the deck")

        elif letter == "m":
            model = words[-1] if words else ""
            if model not in DEVICE_KINDS:
                raise StressError(f"{card.where}: MOS {prefix}{name} has model {model or 'none'}, "
                                  f"and only sg13_lv_nmos and sg13_lv_pmos can be judged")
            found.append(mos(card, prefix + name, DEVICE_KINDS[model], words[:-1], full))

        elif letter not in OTHER_ELEMENTS:
            raise StressError(f"{card.where}: cannot read '{card.text}'")


def mos(card, name, kind, nets, full):
    if len(nets) != 4:
        raise StressError(f"{card.where}: {name} has {len(nets)} nodes, a MOS needs d g s b")
    return Device(name, kind, tuple(full(net) for net in nets))


def devices(deck_path):
    """Every MOS device of a deck, flattened from its top level."""
    deck = read_deck(deck_path)
    found = []
    expand(deck, deck.top, "", {}, (), found)
    if not found:
        raise StressError(f"{deck_path}: no sg13_lv_nmos or sg13_lv_pmos device in the deck")
    return found


# RULE
def pairs(device, voltage):
    """Terminal differences of one device by class, as (class, pair, waveform)."""
    drain, gate, source, body = map(voltage, device.nodes)
    if device.kind == "nmos":
        formed = gate - np.minimum(drain, source) >= CHANNEL_ON
    else:
        formed = np.maximum(drain, source) - gate >= CHANNEL_ON

    # A formed channel shields the oxide from the body.
    return [("oxide", "gate to source", gate - source),
            ("oxide", "gate to drain", gate - drain),
            ("oxide", "gate to body", np.where(formed, 0.0, gate - body)),
            ("channel", "drain to source", drain - source),
            ("junction", "drain to body", drain - body),
            ("junction", "source to body", source - body)]


def interpolate(time, rows, points):
    """Rows of piecewise-linear waveforms at the given instants."""
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, len(time) - 2)
    step = time[index + 1] - time[index]
    fraction = np.divide(points - time[index], step, out=np.zeros_like(points), where=step > 0)
    fraction = np.clip(fraction, 0.0, 1.0)
    return rows[:, index] * (1.0 - fraction) + rows[:, index + 1] * fraction


class RangeMinimum:
    """Least sample of each row between two column indices, from a table of minima over runs
    of 1, 2, 4 ... columns."""

    def __init__(self, rows, longest):
        self.levels = [rows]
        width = 1
        while 2 * width <= longest:
            last = self.levels[-1]
            self.levels.append(np.minimum(last[:, :-width], last[:, width:]))
            width *= 2

    def __call__(self, low, high):
        """Least sample of columns low to high - 1, or infinity where that range is empty."""
        rows = self.levels[0].shape[0]
        result = np.full((rows, len(low)), np.inf)
        count = high - low
        filled = count > 0
        level = np.zeros_like(count)
        level[filled] = np.frexp(count[filled].astype(float))[1] - 1
        for number in np.unique(level[filled]):
            chosen = filled & (level == number)
            table = self.levels[number]
            result[:, chosen] = np.minimum(table[:, low[chosen]], table[:, high[chosen] - (1 << number)])
        return result


def held_levels(time, rows, hold=HOLD):
    """Largest level that each row keeps over a whole window of length hold, and the window's
    start. The rows are piecewise linear between the time points, and the result is exact for
    them: between two of the instants below, the window's least value is either an inner time
    point or one of its two moving ends, so it peaks at an instant or where the two ends meet."""
    if time[-1] - time[0] < hold:
        raise StressError(f"the run lasts {format_time(time[-1] - time[0])}, "
                          f"shorter than the {format_time(hold)} an excursion must last to count")
    first, last = time[0], time[-1] - hold
    starts = np.union1d(time, time - hold)
    starts = np.union1d(starts[(starts >= first) & (starts <= last)], [first, last])
    ends = np.minimum(starts + hold, time[-1])
    # Time points within this of a window's end belong to it, so that a point made by adding
    # hold and taking it away again is not lost to rounding.
    slack = hold * 1e-6

    values = np.empty(len(rows))
    when = np.empty(len(rows))
    block = max(1, BLOCK_VALUES // (4 * len(starts)))
    for first_row in range(0, len(rows), block):
        part = rows[first_row:first_row + block]
        at_start = interpolate(time, part, starts)
        at_end = interpolate(time, part, ends)
        low = np.searchsorted(time, starts - slack, side="left")
        high = np.searchsorted(time, ends + slack, side="right")
        between_low = np.searchsorted(time, starts[1:] - slack, side="left")
        between_high = np.searchsorted(time, ends[:-1] + slack, side="right")
        longest = max(int((high - low).max()), int((between_high - between_low).max(initial=0)))
        inner = RangeMinimum(part, longest)

        # Window starting at each instant
        level = np.minimum(np.minimum(at_start, at_end), inner(low, high))

        # Between two instants, where the start's rising value meets the end's falling one
        start_rise = at_start[:, 1:] - at_start[:, :-1]
        end_rise = at_end[:, 1:] - at_end[:, :-1]
        gap = at_end[:, :-1] - at_start[:, :-1]
        with np.errstate(divide="ignore", invalid="ignore"):
            fraction = gap / (start_rise - end_rise)
        meets = np.isfinite(fraction) & (fraction > 0) & (fraction < 1)
        fraction = np.where(meets, fraction, 0.0)
        crossing = np.where(meets, at_start[:, :-1] + fraction * start_rise, -np.inf)
        crossing = np.minimum(crossing, inner(between_low, between_high))

        index = np.arange(len(part))
        best_at = np.argmax(level, axis=1)
        best_between = np.argmax(crossing, axis=1)
        at_value = level[index, best_at]
        between_value = crossing[index, best_between]
        between_time = starts[best_between] + fraction[index, best_between] * np.diff(starts)[best_between]
        chosen = between_value > at_value
        values[first_row:first_row + block] = np.where(chosen, between_value, at_value)
        when[first_row:first_row + block] = np.where(chosen, between_time, starts[best_at])
    return values, when


def excursions(time, wave, limit):
    """Start and end of every stretch where wave is over limit, with crossings interpolated.
    A stretch open at either end of the run is cut there."""
    above = wave > limit
    if not above.any():
        return []
    change = np.flatnonzero(above[1:] != above[:-1])
    crossing = time[change] + (limit - wave[change]) / (wave[change + 1] - wave[change]) \
        * (time[change + 1] - time[change])
    rises = list(crossing[~above[change]])
    falls = list(crossing[above[change]])
    if above[0]:
        rises.insert(0, time[0])
    if above[-1]:
        falls.append(time[-1])
    return list(zip(rises, falls))


def terminal_waveforms(devices, waveforms):
    """Names and magnitudes of every terminal difference, grouped by class."""
    time = waveforms["time"]
    missing = {}
    for device in devices:
        for terminal, node in zip(("drain", "gate", "source", "body"), device.nodes):
            if node != "0" and f"v({node})" not in waveforms:
                missing.setdefault(f"v({node})", f"{device.name} {terminal}")
    if missing:
        listed = ", ".join(f"{vector} ({use})" for vector, use in missing.items())
        raise StressError(f"no vector for {listed}")

    def voltage(node):
        if node == "0":
            return np.zeros_like(time)
        return waveforms[f"v({node})"]

    names = {kind: [] for kind in LIMITS}
    rows = {kind: [] for kind in LIMITS}
    for device in devices:
        found = pairs(device, voltage)
        if not all(np.isfinite(wave).all() for _, _, wave in found):
            raise StressError(f"{device.name}: a terminal voltage is not finite")
        for kind, pair, wave in found:
            names[kind].append((device.name, pair))
            rows[kind].append(np.abs(wave))
    return names, {kind: np.array(rows[kind]) for kind in LIMITS}


def judge(devices, waveforms):
    """For each class, the largest voltage held longer than HOLD, the largest peak of any
    length and the longest excursion over the class limit, each with its device, terminal
    pair and time."""
    time = waveforms["time"]
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise StressError("the time vector does not rise through two or more points")
    names, rows = terminal_waveforms(devices, waveforms)

    results = {}
    for kind, limit in LIMITS.items():
        magnitude = rows[kind]
        held, held_time = held_levels(time, magnitude)
        top = int(np.argmax(held))
        peak_index = np.argmax(magnitude, axis=1)
        peaks = magnitude[np.arange(len(magnitude)), peak_index]
        highest = int(np.argmax(peaks))

        over = Worst(0.0, "", "", 0.0)
        for row in np.flatnonzero(peaks > limit):
            for start, end in excursions(time, magnitude[row], limit):
                if end - start > over.value:
                    over = Worst(float(end - start), *names[kind][row], float(start))

        results[kind] = Judged(Worst(float(held[top]), *names[kind][top], float(held_time[top])),
                               Worst(float(peaks[highest]), *names[kind][highest],
                                     float(time[peak_index[highest]])),
                               over)
    return results


def device_excursions(folder, device, pair, limit):
    """Excursions of one named device's terminal pair over limit, in a judged run folder."""
    folder = Path(folder)
    found = [entry for entry in devices(folder / "run.sp") if entry.name == device.lower()]
    if not found:
        raise StressError(f"{folder / 'run.sp'}: no device {device}")
    waveforms = read_raw(folder / "stress.raw")
    names, rows = terminal_waveforms(found, waveforms)
    for kind in LIMITS:
        for (_, name), wave in zip(names[kind], rows[kind]):
            if name == pair:
                return excursions(waveforms["time"], wave, limit)
    raise StressError(f"no terminal pair '{pair}'; a device has {', '.join(PAIRS)}")


def check(folder):
    folder = Path(folder)
    found = devices(folder / "run.sp")
    raw = folder / "stress.raw"
    waveforms = read_raw(raw)
    try:
        return judge(found, waveforms)
    except StressError as error:
        raise StressError(f"{raw}: {error}") from None


# REPORT
def format_time(seconds):
    for scale, unit in ((1.0, "s"), (1e-3, "ms"), (1e-6, "us"), (1e-9, "ns"), (1e-12, "ps")):
        if abs(seconds) >= scale:
            return f"{seconds / scale:.3f} {unit}"
    return "0 s"


def failures(results):
    """Classes and measures over their limits."""
    found = [f"{kind} held" for kind, limit in LIMITS.items() if results[kind].held.value > limit]
    found += [f"{kind} peak" for kind, limit in PEAK_LIMITS.items() if results[kind].peak.value > limit]
    return found


def report(results):
    """Printed lines and exit status of a judged run."""
    lines = [f"stress_{kind}_v = {results[kind].held.value:.4f}" for kind in LIMITS]
    lines += [f"peak_{kind}_v = {results[kind].peak.value:.4f}" for kind in LIMITS]
    lines += [f"over_{kind}_ps = {results[kind].over.value * 1e12:.1f}" for kind in LIMITS]
    for kind in LIMITS:
        held, peak, over = results[kind].held, results[kind].peak, results[kind].over
        lines.append(f"held {kind}: {held.device} {held.pair}, from {format_time(held.time)}")
        lines.append(f"peak {kind}: {peak.device} {peak.pair}, at {format_time(peak.time)}")
        if over.device:
            lines.append(f"longest over {LIMITS[kind]} V, {kind}: {over.device} {over.pair}, "
                         f"from {format_time(over.time)}")
        else:
            lines.append(f"longest over {LIMITS[kind]} V, {kind}: none")
    over = failures(results)
    lines.append(f"stress: FAIL ({', '.join(over)})" if over else "stress: PASS")
    return lines, 1 if over else 0


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    # As a testbench's post script the check only prints its figures, and the sign-off's
    # rows judge them, so an over-limit run still exits 0 there.
    figures_only = "--figures" in args
    args = [a for a in args if a != "--figures"]
    if len(args) > 1:
        print("usage: python3 -m icetap.stress [--figures] [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = args[0] if args else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("stress: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        results = check(folder)
    except (StressError, OSError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 2

    lines, status = report(results)
    print("\n".join(lines))
    return 0 if figures_only else status


if __name__ == "__main__":
    sys.exit(main())
