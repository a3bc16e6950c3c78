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
    value: float     # V
    device: str
    pair: str
    time: float      # s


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
def judge(devices, waveforms):
    """Largest stress of each class, with the device, terminal pair and time where it occurs."""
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

    worst = {}
    for device in devices:
        drain, gate, source, body = map(voltage, device.nodes)
        if not all(np.isfinite(wave).all() for wave in (drain, gate, source, body)):
            raise StressError(f"{device.name}: a terminal voltage is not finite")
        if device.kind == "nmos":
            formed = gate - np.minimum(drain, source) >= CHANNEL_ON
        else:
            formed = np.maximum(drain, source) - gate >= CHANNEL_ON

        # A formed channel shields the oxide from the body.
        classes = {
            "oxide": [("gate to source", gate - source), ("gate to drain", gate - drain),
                      ("gate to body", np.where(formed, 0.0, gate - body))],
            "channel": [("drain to source", drain - source)],
            "junction": [("drain to body", drain - body), ("source to body", source - body)],
        }
        for kind, pairs in classes.items():
            for pair, difference in pairs:
                magnitude = np.abs(difference)
                index = int(np.argmax(magnitude))
                if kind not in worst or magnitude[index] > worst[kind].value:
                    worst[kind] = Worst(float(magnitude[index]), device.name, pair, float(time[index]))
    return worst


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


def report(worst):
    """Printed lines and exit status of a judged run."""
    lines = [f"stress_{kind}_v = {worst[kind].value:.4f}" for kind in LIMITS]
    for kind in LIMITS:
        found = worst[kind]
        lines.append(f"worst {kind}: {found.device} {found.pair}, {format_time(found.time)}")
    over = any(worst[kind].value > limit for kind, limit in LIMITS.items())
    lines.append(f"stress: {'FAIL' if over else 'PASS'}")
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
        worst = check(folder)
    except (StressError, OSError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 2

    lines, status = report(worst)
    print("\n".join(lines))
    return 0 if figures_only else status


if __name__ == "__main__":
    sys.exit(main())
