import sympy as sp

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
