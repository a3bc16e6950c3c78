import math
import numbers
from pathlib import Path
from typing import NamedTuple

import sympy as sp

from icetap import tech
from icetap.sca.cell import READ_W, WRITE_W

# MODEL CARD, sg13g2_lv_nmos_psp at tt
OXIDE_THICKNESS = 2.2404e-9  # toxo, m
OXIDE_PERMITTIVITY = 3.9  # epsroxo
SUBSTRATE_DOPING = 1.0483e23  # nsubo, m^-3

# PHYSICS
EPSILON_0 = 8.8541878e-12
SILICON_PERMITTIVITY = 11.7
CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23
INTRINSIC_DENSITY = 1.0e16  # m^-3 at 300 K

# The PSP card carries no threshold or effective mobility, so both are fitted to the
# gate-drive sweep of study/ron.sp at typ (W = 2 um, channel at 0.7 V).
THRESHOLD_ZERO_BIAS = 0.514  # V
EFFECTIVE_MOBILITY = 0.0166  # m^2/Vs

LENGTH = 0.13e-6

# SYMBOLS
vgs, vsb, width, length, mobility, vt0 = sp.symbols("V_GS V_SB W L mu_eff V_T0", real=True)
resistance, capacitance, temperature = sp.symbols("R_on C T", positive=True)
cox, gamma, phi = sp.symbols("C_ox gamma phi_F", positive=True)

# EQUATIONS
oxide_capacitance = OXIDE_PERMITTIVITY * EPSILON_0 / OXIDE_THICKNESS
fermi_potential = BOLTZMANN * 300.0 / CHARGE * sp.log(SUBSTRATE_DOPING / INTRINSIC_DENSITY)
body_factor = sp.sqrt(2 * CHARGE * SILICON_PERMITTIVITY * EPSILON_0 * SUBSTRATE_DOPING) / oxide_capacitance

threshold = vt0 + gamma * (sp.sqrt(2 * phi + vsb) - sp.sqrt(2 * phi))
triode_resistance = length / (mobility * cox * width * (vgs - threshold))
pole = 1 / (2 * sp.pi * resistance * capacitance)
ktc_noise = sp.sqrt(BOLTZMANN * temperature / capacitance)

CARD = {cox: oxide_capacitance, gamma: body_factor, phi: fermi_potential,
        vt0: THRESHOLD_ZERO_BIAS, mobility: EFFECTIVE_MOBILITY, length: LENGTH}


def threshold_voltage(source_bulk):
    return float(threshold.subs(CARD).subs(vsb, source_bulk))


def on_resistance(w, gate_source, source_bulk):
    return float(triode_resistance.subs(CARD).subs({width: w, vgs: gate_source, vsb: source_bulk}))


def cell_pole(w, gate_source, source_bulk, c):
    r = on_resistance(w, gate_source, source_bulk)
    return float(pole.subs({resistance: r, capacitance: c}))


def sampled_noise(c, kelvin=358.15):
    return float(ktc_noise.subs({capacitance: c, temperature: kelvin}))


def droop(leakage, hold, c):
    return leakage * hold / c


# STARVED CHAIN
# Cards sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp at tt: oxide thickness and gate overlap
# (lov, as a drawn device sees it before extraction).
NMOS_OXIDE = OXIDE_THICKNESS
PMOS_OXIDE = 1.9704e-9
NMOS_OVERLAP = 2.9423e-8
PMOS_OVERLAP = 2.5254e-8

load, supply, bias, ratio = sp.symbols("C_node V_DD I_STARVE m", positive=True)

# Each stage moves two nodes, each by half the supply, with the mirrored starving current.
starved_interval = 2 * load * (supply / 2) / (ratio * bias)


def gate_capacitance(kind, w, l):
    """Gate to channel plus both overlaps of one device, in farads; w and l in metres."""
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"gate_capacitance: kind must be nmos or pmos, not {kind!r}")
    if w <= 0 or l <= 0:
        raise ValueError(f"gate_capacitance: w and l must be positive, not {w} and {l}")
    thickness, overlap = (NMOS_OXIDE, NMOS_OVERLAP) if kind == "nmos" else (PMOS_OXIDE, PMOS_OVERLAP)
    cox = OXIDE_PERMITTIVITY * EPSILON_0 / thickness
    return cox * w * (l + 2 * overlap)


def chain_interval(istarve, mirror_ratio, vdd, node_capacitance):
    """Starved part of one chain interval, in seconds."""
    for name, value in (("istarve", istarve), ("mirror_ratio", mirror_ratio), ("vdd", vdd),
                        ("node_capacitance", node_capacitance)):
        if not value > 0:
            raise ValueError(f"chain_interval: {name} must be positive, not {value}")
    values = {load: node_capacitance, supply: vdd, bias: istarve, ratio: mirror_ratio}
    return float(starved_interval.subs(values))


# PEDESTAL
# Development of Fast Sampling Transient Recorders with Custom ASICs, section 3.3.2, eqs. 3.2
# and 3.3, with the switch's source at V_S, and Appendix B, eq. B.7, for the error the switch
# has built up at a time t of the gate ramp. For a switch on the input plate, section 2.5 gives
# eq. 2.5, whose injection term carries a free fraction alpha and assumes a fast gate. Our
# write line falls at an erf argument near 0.6, neither fast nor slow, so we take the erf form
# of Appendix B with the source at V_in instead, and keep the feedthrough term of eq. 2.5.
c_channel, c_overlap, c_sampling, c_parasitic = sp.symbols("C_o C_w C_i C_pi", positive=True)
v_high, v_low, v_source, v_t, gate_slew, ramp_time = sp.symbols("V_H V_L V_S V_T U t", real=True)

beta = mobility * cox * width / length
c_total = c_sampling + c_parasitic + c_overlap + c_channel / 2
drive = v_high - v_source - v_t
erf_scale = sp.sqrt(beta / (2 * gate_slew * c_total))
injection_ceiling = (c_overlap + c_channel / 2) / c_total * sp.sqrt(sp.pi * gate_slew * c_total / (2 * beta))
injection = -injection_ceiling * sp.erf(erf_scale * drive)
feedthrough = -c_overlap / (c_overlap + c_parasitic + c_sampling) * (v_source - v_low + v_t)
ramp_error = (-injection_ceiling * sp.exp(beta * gate_slew / (2 * c_total) * (ramp_time - drive / gate_slew) ** 2)
              * (sp.erf(erf_scale * drive) - sp.erf(erf_scale * (drive - gate_slew * ramp_time))))

PEDESTAL_INPUTS = {"oxide": cox, "mobility": mobility, "threshold": v_t, "width": width, "length": length,
                   "overlap": c_overlap, "sampling": c_sampling, "parasitic": c_parasitic,
                   "gate_high": v_high, "gate_low": v_low, "slew": gate_slew}
POSITIVE_INPUTS = ("oxide", "mobility", "width", "length", "overlap", "sampling", "parasitic", "slew", "channel")


class Pedestal(NamedTuple):
    total: float
    injection: float
    feedthrough: float


def _number(function, name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{function}: {name} must be a finite number, not {value!r}")
    return float(value)


def _pedestal_values(function, source_name, values):
    known = set(PEDESTAL_INPUTS) | {source_name, "channel"}
    for name in values:
        if name not in known:
            raise ValueError(f"{function}: unknown parameter {name!r}")
    missing = sorted(known - {"channel"} - set(values))
    if missing:
        raise ValueError(f"{function}: missing parameter {missing[0]!r}")
    checked = {name: _number(function, name, value) for name, value in values.items()}
    for name in POSITIVE_INPUTS:
        if name in checked and not checked[name] > 0:
            raise ValueError(f"{function}: {name} must be positive, not {checked[name]}")
    turn_off = checked[source_name] + checked["threshold"]
    if not checked["gate_high"] > turn_off:
        raise ValueError(f"{function}: gate_high {checked['gate_high']} V must exceed {source_name} plus "
                         f"threshold, {turn_off} V, or the switch never conducts")
    if not checked["gate_low"] < turn_off:
        raise ValueError(f"{function}: gate_low {checked['gate_low']} V must be below {source_name} plus "
                         f"threshold, {turn_off} V, or the switch never opens")
    symbols = {PEDESTAL_INPUTS[name]: value for name, value in checked.items() if name in PEDESTAL_INPUTS}
    symbols[v_source] = checked[source_name]
    area = checked["width"] * checked["length"]
    symbols[c_channel] = checked.get("channel", checked["oxide"] * area)
    return symbols


def _parts(symbols, sign):
    parts = [sign * float(term.subs(symbols)) for term in (injection, feedthrough)]
    return Pedestal(sum(parts), *parts)


def return_path_pedestal(**values):
    """V_pwi of eq. 3.2 in volts, negative for an NMOS switch, with its injection and feedthrough.

    Plain SI numbers: oxide (Cox, F/m2), mobility, threshold, width, length, overlap (C_w),
    sampling (C_i), parasitic (C_pi), gate_high, gate_low, reference (V_C) and slew (V/s).
    channel, the gate to channel capacitance, is Cox W L unless given."""
    return _parts(_pedestal_values("return_path_pedestal", "reference", values), 1)


def signal_path_pedestal(**values):
    """V_p of eq. 2.5 in volts, positive for an NMOS switch, for a switch whose source is the input.

    Takes the inputs of return_path_pedestal with source (V_in) in place of reference."""
    return _parts(_pedestal_values("signal_path_pedestal", "source", values), -1)


# DC TRANSFER OF A CELL
# Same thesis, section 3.3.3: eq. 3.10 for the gain and eq. 3.11 for the offset. With the
# defaults (infinite amplifier gain, no read switch, V_B = V_C) they are eqs. 3.12 and 3.13.
c_feedback, c_read, c_read_channel, open_loop = sp.symbols("C_pp C_ri C_oR G", positive=True)
v_bias, v_reference, v_pedestal, v_read_high, v_read_low, v_read_t = sp.symbols("V_B V_C V_pwi V_RH V_RL V_RT",
                                                                               real=True)

cell_gain_expression = 1 / (1 + c_feedback / c_sampling + (1 + (c_feedback + c_parasitic) / c_sampling
                                                           + 2 * c_read / c_sampling + c_read_channel / c_sampling)
                            / open_loop)
cell_offset_expression = (v_bias - c_sampling / (c_sampling + c_feedback) * v_reference
                          + c_parasitic / (c_sampling + c_feedback) * (v_bias - v_reference)
                          - (c_sampling + c_parasitic + c_read) / (c_sampling + c_feedback) * v_pedestal
                          - c_read / (c_sampling + c_feedback) * (2 * v_read_high - 2 * v_read_low - v_bias
                                                                  + v_reference)
                          - c_read_channel / (c_sampling + c_feedback) * (v_read_high - v_bias - v_read_t))


CELL_SYMBOLS = {"sampling": c_sampling, "feedback": c_feedback, "parasitic": c_parasitic, "read_overlap": c_read,
                "read_channel": c_read_channel, "pedestal": v_pedestal, "bias": v_bias, "reference": v_reference,
                "read_high": v_read_high, "read_low": v_read_low, "read_threshold": v_read_t}


def _cell_symbols(function, values):
    symbols = {}
    for name, value in values.items():
        number = _number(function, name, value)
        if name == "sampling" and not number > 0:
            raise ValueError(f"{function}: sampling must be positive, not {number}")
        if name in ("feedback", "parasitic", "read_overlap", "read_channel") and number < 0:
            raise ValueError(f"{function}: {name} must not be negative, not {number}")
        symbols[CELL_SYMBOLS[name]] = number
    return symbols


def cell_gain(sampling, feedback, parasitic=0.0, read_overlap=0.0, read_channel=0.0, open_loop_gain=math.inf):
    """A_i of eq. 3.10; capacitances in farads."""
    symbols = _cell_symbols("cell_gain", {"sampling": sampling, "feedback": feedback, "parasitic": parasitic,
                                          "read_overlap": read_overlap, "read_channel": read_channel})
    if isinstance(open_loop_gain, bool) or not isinstance(open_loop_gain, numbers.Real) or not open_loop_gain > 0:
        raise ValueError(f"cell_gain: open_loop_gain must be a positive number, not {open_loop_gain!r}")
    symbols[open_loop] = sp.oo if math.isinf(open_loop_gain) else open_loop_gain
    return float(cell_gain_expression.subs(symbols))


def cell_offset(sampling, parasitic, pedestal, feedback=0.0, read_overlap=0.0, read_channel=0.0,
                bias=0.0, reference=0.0, read_high=0.0, read_low=0.0, read_threshold=0.0):
    """V_offi of eq. 3.11 in volts, from V_pwi (thesis sign) and the capacitances in farads."""
    values = {"sampling": sampling, "parasitic": parasitic, "pedestal": pedestal, "feedback": feedback,
              "read_overlap": read_overlap, "read_channel": read_channel, "bias": bias, "reference": reference,
              "read_high": read_high, "read_low": read_low, "read_threshold": read_threshold}
    return float(cell_offset_expression.subs(_cell_symbols("cell_offset", values)))


# CARD GEOMETRY OF THE WRITE SWITCH
# PSP 103.6 (PSP103_module.include) charges the overlap as Cox WEcv lov on each side, adds the
# outer fringe cfrw Wcv / 1 um, and takes the channel charge over WEcv LEcv, with
# WEcv = W - 2 wot + dwq and LEcv = L - 2 lap + dlq. The extractor writes pre_layout=0,
# which shortens lov by 9 nm and the CV length by a further 20 nm.
NMOS_LAP = 2.9423e-8
NMOS_WOT = -1e-8
NMOS_DWQ = -1e-8
NMOS_FRINGE = 2e-16  # cfrw, F for 1 um of width


def switch_capacitances(w, l, extracted):
    """Overlap plus outer fringe on one side, and gate to channel, of one sg13_lv_nmos finger, in farads."""
    if not w > 0 or not l > 0:
        raise ValueError(f"switch_capacitances: w and l must be positive, not {w} and {l}")
    lov = NMOS_OVERLAP - (9e-9 if extracted else 0.0)
    dlq = -1.3721e-8 - (2e-8 if extracted else 0.0)
    width_cv = w - 2 * NMOS_WOT + NMOS_DWQ
    overlap = oxide_capacitance * width_cv * lov + NMOS_FRINGE * (w + NMOS_DWQ) / 1e-6
    return overlap, oxide_capacitance * width_cv * (l - 2 * NMOS_LAP + dlq)


# JUNCTIONS AND MIM
# JUNCAP200 of the lv NMOS card (swjuncap = 3): bottom, STI sidewall and gate edge
JUNCTION_PARTS = {"bottom": (0.97636e-3, 0.70829, 0.31309), "sti": (2.5279e-11, 0.79368, 0.27362),
                  "gate": (3e-11, 2.0, 0.5424)}  # cjor, vbir, p
MIM_AREA = tech.CMIM_AREA_F_PER_UM2 * 1e12  # F/m2
MIM_PERIMETER = tech.CMIM_PERIM_F_PER_UM * 1e6  # F/m
DRAIN_LENGTH = 0.34e-6  # z1 of the lv NMOS subcircuit


def junction_capacitance(area, perimeter, w, reverse):
    """Small-signal capacitance of one NMOS diffusion at a reverse bias, in farads."""
    if area < 0 or perimeter < w or not w > 0 or reverse < 0:
        raise ValueError(f"junction_capacitance: area {area}, perimeter {perimeter}, w {w}, reverse {reverse}")
    total = 0.0
    for part, size in (("bottom", area), ("sti", perimeter - w), ("gate", w)):
        zero_bias, built_in, grading = JUNCTION_PARTS[part]
        total += size * zero_bias * (1 + reverse / built_in) ** -grading
    return total


def mim_capacitance(w, l):
    return MIM_AREA * w * l + MIM_PERIMETER * 2 * (w + l)


# EXTRACTED NETLIST
SPICE_SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    """A SPICE value such as 0.51p, 3.68u or 9.95e-18."""
    scale = SPICE_SCALE.get(text[-1:].lower(), 1.0) if text[-1:].isalpha() else 1.0
    try:
        return float(text[:-1] if scale != 1.0 else text) * scale
    except ValueError:
        raise ValueError(f"not a SPICE number: {text!r}") from None


def _base(node):
    return node.split("__")[0]


def _netlist_lines(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no extracted netlist at {path}; run signoff extract first")
    return list(enumerate(path.read_text().splitlines(), 1))


def net_coupling(path, net):
    """Extracted wiring capacitance from one net (its subnodes included) to each other net, in farads."""
    coupling = {}
    for number, line in _netlist_lines(path):
        words = line.split()
        if not words or not words[0].startswith("Cw"):
            continue
        if len(words) < 4:
            raise ValueError(f"{path}, line {number}: wiring capacitor without two nodes and a value: {line!r}")
        try:
            value = spice_number(words[3])
        except ValueError as error:
            raise ValueError(f"{path}, line {number}: {error}") from None
        ends = [_base(node) for node in words[1:3]]
        if ends[0] == ends[1] or net not in ends:
            continue
        other = ends[1] if ends[0] == net else ends[0]
        coupling[other] = coupling.get(other, 0.0) + value
    if not coupling:
        raise ValueError(f"{path} holds no wiring capacitance on {net}")
    return coupling


class Device(NamedTuple):
    kind: str  # cap_cmim or nmos
    other: str  # the MIM's other plate, or the switch's gate
    width: float
    length: float
    area: float  # diffusion on the net
    perimeter: float
    pre_layout: float


def net_devices(path, net):
    """MIM capacitors and lv NMOS switches with a terminal on the net."""
    found = []
    for number, line in _netlist_lines(path):
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("X"):
            continue
        nodes = [_base(word) for word in words[1:] if "=" not in word]
        mim = nodes[-1] == "cap_cmim" and net in nodes[:2]
        switch = nodes[-1] == "sg13_lv_nmos" and len(nodes) == 5 and net in (nodes[0], nodes[2])
        if not mim and not switch:
            continue
        try:
            sizes = {key: spice_number(value) for key, value in
                     (word.split("=", 1) for word in words[1:] if "=" in word)}
            if mim:
                found.append(Device("cap_cmim", nodes[1 - nodes.index(net)], sizes["w"], sizes["l"], 0.0, 0.0, 1.0))
            else:
                side = "d" if nodes[0] == net else "s"
                found.append(Device("nmos", nodes[1], sizes["w"], sizes["l"], sizes[f"a{side}"], sizes[f"p{side}"],
                                    sizes.get("pre_layout", 1.0)))
        except KeyError as error:
            raise ValueError(f"{path}, line {number}: device without {error.args[0]}") from None
        except ValueError as error:
            raise ValueError(f"{path}, line {number}: {error}") from None
    return found


# PEDESTAL OF OUR CELL
VC = 0.70
WRITE_WIDTH = WRITE_W * 1e-9
READ_WIDTH = READ_W * 1e-9
MIM_SIDE = 8.11e-6
LEVELS = tuple(0.3 + 0.1 * level for level in range(7))


class StorageNode(NamedTuple):
    width: float  # of the write switch
    sampling: float
    parasitic: float
    overlap: float
    channel: float


class CellPedestal(NamedTuple):
    across_change: float  # change of v(inb) - v(x) in the pedestal bench's window, V
    injection: float  # its two parts, same sign
    feedthrough: float
    node: StorageNode
    total: float  # C_tot of eq. 3.3


def _schematic_node(level):
    """Storage node of the drawn cell at a level: the PDK's own diffusions and no wiring."""
    parasitic = sum(junction_capacitance(DRAIN_LENGTH * w, 2 * (w + DRAIN_LENGTH), w, level)
                    for w in (WRITE_WIDTH, READ_WIDTH))
    return StorageNode(WRITE_WIDTH, mim_capacitance(MIM_SIDE, MIM_SIDE), parasitic,
                       *switch_capacitances(WRITE_WIDTH, LENGTH, extracted=False))


def _extracted_node(path, net, gate):
    """Ci takes X's wiring to INB. C_pi holds X's wiring to every net but INB and the two switch
    gates, plus the diffusions on X. The read switch's gate coupling (C_ri of section 3.3.3) is
    left out, as in eq. 3.2, and X's wiring to the write line is counted with the overlap."""
    coupling = net_coupling(path, net)
    devices = net_devices(path, net)
    mims = [device for device in devices if device.kind == "cap_cmim"]
    switches = [device for device in devices if device.kind == "nmos"]
    writes = [device for device in switches if device.other == gate]
    if len(mims) != 1 or len(writes) != 1:
        raise ValueError(f"{path}: {net} needs one cap_cmim and one switch gated by {gate}")
    write, plate = writes[0], mims[0].other
    gates = {device.other for device in switches}
    overlap, channel = switch_capacitances(write.width, write.length, extracted=write.pre_layout < 0.5)
    sampling = mim_capacitance(mims[0].width, mims[0].length) + coupling.get(plate, 0.0)
    parasitic = sum(value for other, value in coupling.items() if other != plate and other not in gates)
    parasitic += sum(junction_capacitance(device.area, device.perimeter, device.width, VC) for device in switches)
    return StorageNode(write.width, sampling, parasitic, overlap + coupling.get(gate, 0.0), channel)


def _bench_pedestal(function, source_name, source, gate_high, slew, node, window=0.95):
    values = {"oxide": oxide_capacitance, "mobility": EFFECTIVE_MOBILITY, "threshold": threshold_voltage(source),
              "width": node.width, "length": LENGTH, "overlap": node.overlap, "channel": node.channel,
              "sampling": node.sampling, "parasitic": node.parasitic, "gate_high": gate_high, "gate_low": 0.0,
              "slew": slew, source_name: source}
    thesis = function(**values)
    step = thesis if function is return_path_pedestal else Pedestal(*(-part for part in thesis))

    # The bench opens its window at 95 % of the gate's high level, so the error the switch has
    # built up on the ramp before then (eq. B.7) is not part of its figure.
    symbols = _pedestal_values(function.__name__, source_name, values)
    opened = min((1 - window) * gate_high / slew, float(drive.subs(symbols)) / slew)
    before = float(ramp_error.subs(symbols).subs(ramp_time, opened))

    across_injection, across_feedthrough = before - step.injection, -step.feedthrough
    return CellPedestal(across_injection + across_feedthrough, across_injection, across_feedthrough, node,
                        float(c_total.subs(symbols)))


def storage_plate_pedestal(gate_high, slew, netlist=None, net="X", gate="W"):
    """Predicted pedestal bench figure for the write switch on the storage-node plate (our cell).

    gate_high and slew are the write line's high level (V) and falling slew (V/s). With netlist,
    an extracted sca_cell, the capacitances come from it, and without, from the drawn devices."""
    node = _schematic_node(VC) if netlist is None else _extracted_node(netlist, net, gate)
    return _bench_pedestal(return_path_pedestal, "reference", VC, gate_high, slew, node)


def input_plate_pedestals(gate_high, slew, levels=LEVELS):
    """Predicted bench figure at each input level for the drawn write switch on the input plate.

    The threshold, the overdrive V_H - V_in - V_T and the feedthrough step all follow the input."""
    return [_bench_pedestal(signal_path_pedestal, "source", level, gate_high, slew, _schematic_node(level))
            for level in levels]


def input_plate_spread(gate_high, slew, levels=LEVELS):
    figures = [pedestal.across_change for pedestal in input_plate_pedestals(gate_high, slew, levels)]
    return max(figures) - min(figures)


# READ-OUT GAIN
# Eqs. 3.4 to 3.8 of the thesis worked for our read-out, where the storage node's charge moves
# into Cf with INB held at VB, in place of C_i switched across the amplifier (eq. 3.10). With
# C_pi on the storage node and C_rdb on the read bus, both to fixed nodes, and the amplifier's
# open-loop gain G:
#   A = (C_i / C_f) / (1 + (1 + (C_i + C_pi + C_rdb) / C_f) / G)
c_bus = sp.Symbol("C_rdb", positive=True)
read_gain_expression = (c_sampling / c_feedback) / (1 + (1 + (c_sampling + c_parasitic + c_bus) / c_feedback)
                                                   / open_loop)
VR = 0.58


def read_gain(sampling, feedback, node=0.0, bus=0.0, open_loop_gain=math.inf):
    """Gain of a cell read into Cf; capacitances in farads."""
    symbols = _cell_symbols("read_gain", {"sampling": sampling, "feedback": feedback, "parasitic": node,
                                          "read_overlap": 0.0, "read_channel": 0.0})
    if not feedback > 0:
        raise ValueError(f"read_gain: feedback must be positive, not {feedback!r}")
    if bus < 0 or not math.isfinite(bus):
        raise ValueError(f"read_gain: bus must be a capacitance of 0 or more, not {bus!r}")
    if isinstance(open_loop_gain, bool) or not isinstance(open_loop_gain, numbers.Real) or not open_loop_gain > 0:
        raise ValueError(f"read_gain: open_loop_gain must be a positive number, not {open_loop_gain!r}")
    symbols[c_bus] = bus
    symbols[open_loop] = sp.oo if math.isinf(open_loop_gain) else open_loop_gain
    return float(read_gain_expression.subs(symbols))


class ReadCapacitances(NamedTuple):
    sampling: float  # C_i: the MIM unit and the storage node's wiring to INB
    feedback: float  # C_f: its MIM unit and the wiring from RDB to AOUT
    node: float  # C_pi: the storage node's other wiring and its two diffusions
    bus: float  # C_rdb: the read bus's other wiring and the diffusions on it


def read_capacitances(path, node="X8", bus="RDB", output="AOUT"):
    """Capacitances of read_gain from an extracted row with its read end, diffusions at VR."""
    node_devices, bus_devices = net_devices(path, node), net_devices(path, bus)
    node_mims = [device for device in node_devices if device.kind == "cap_cmim"]
    bus_mims = [device for device in bus_devices if device.kind == "cap_cmim" and device.other == output]
    if len(node_mims) != 1 or len(bus_mims) != 1:
        raise ValueError(f"{path}: {node} needs one cap_cmim and {bus} one to {output}")
    plate = node_mims[0].other
    node_coupling, bus_coupling = net_coupling(path, node), net_coupling(path, bus)
    diffusion = lambda devices: sum(junction_capacitance(device.area, device.perimeter, device.width, VR)
                                    for device in devices if device.kind == "nmos")
    return ReadCapacitances(
        mim_capacitance(node_mims[0].width, node_mims[0].length) + node_coupling.get(plate, 0.0),
        mim_capacitance(bus_mims[0].width, bus_mims[0].length) + bus_coupling.get(output, 0.0),
        sum(value for other, value in node_coupling.items() if other != plate) + diffusion(node_devices),
        sum(value for other, value in bus_coupling.items() if other != output) + diffusion(bus_devices))
