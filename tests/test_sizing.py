import re
import subprocess
from pathlib import Path

import pytest

from icetap import sizing

ROOT = Path(__file__).resolve().parents[1]
TOLERANCE = 0.25  # relative, well inside a factor of 2

# TRACKING CELL AT TYP
WRITE_WIDTH = 1e-6
GATE_SOURCE = 1.2  # boost level VC + 1.2 V over a channel at VC
SOURCE_BULK = 0.7  # VC
STORAGE_CAP = 99.7e-15 + 2e-15 + 2e-15  # MIM 8.1 x 8.1 um, plate estimate, two drains


@pytest.fixture(scope="module")
def simulated_pole():
    run = subprocess.run(
        ["signoff", "sim", "signoff/voltage_plan.toml", "cellbw", "--schematic", "--corner", "typ"],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )
    match = re.search(r"\bf3db_ghz=([-+0-9.eE]+)", run.stdout)
    assert match, f"no f3db_ghz in the output of signoff sim:\n{run.stdout}\n{run.stderr}"
    return float(match.group(1)) * 1e9


def predicted_pole():
    return sizing.cell_pole(WRITE_WIDTH, GATE_SOURCE, SOURCE_BULK, STORAGE_CAP)


def agrees(predicted, simulated):
    return abs(predicted / simulated - 1) <= TOLERANCE


def test_cell_pole_matches_ngspice(simulated_pole):
    assert agrees(predicted_pole(), simulated_pole)


def test_doubled_pole_is_caught(simulated_pole):
    assert not agrees(2 * predicted_pole(), simulated_pole)


def test_sampled_noise_at_85c():
    assert sizing.sampled_noise(100e-15) == pytest.approx(222.4e-6, rel=1e-3)


# STARVED CHAIN AT TYP
# Each node of the chain carries the switch pair of the next starved inverter and one small
# inverter (the driver buffer on the middle node, the dummy on the output), the drains of the
# switch pair that drives it, and its wiring. The wiring comes from the extracted chain of the
# middle stage, and the comparison is with the extracted testbench at istarve_min, where the
# starving current sets the interval.
ISTARVE_MIN = 2.5e-6
DRAIN_AREA_PER_WIDTH = sizing.DRAIN_LENGTH  # end diffusion of a one-finger device, m
JUNCTION = {"nmos": sizing.JUNCTION_PARTS["bottom"][0], "pmos": 0.86306e-3}  # cjorbot of the cards, F/m2
MIDDLE_NODES = ("xxs3_a", "d4")
EXTRACTED = ROOT / "build" / "extracted" / "sca_chain8.spice"


def run(command, timeout, judged=False):
    """Output of a command that must succeed; signoff sim also exits 1 when a row is missed."""
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    allowed = (0, 1) if judged else (0,)
    assert result.returncode in allowed, f"{' '.join(command)} failed:\n{result.stdout}\n{result.stderr}"
    return result.stdout


def wiring(path, net):
    """Sum of the extracted wiring capacitors on one net, in farads."""
    return sum(sizing.net_coupling(path, net).values())


@pytest.fixture(scope="module")
def extracted_chain(tmp_path_factory):
    run(["make", "cell", "chain"], 600)
    run(["signoff", "extract", "signoff/sca_chain.toml", "sca_chain8"], 600)
    out = tmp_path_factory.mktemp("chain")
    printed = run(["signoff", "sim", "signoff/sca_chain.toml", "chain", "--corner", "typ",
                   "--samples", "0", "--out", str(out)], 1800, judged=True)
    match = re.search(r"\binterval_at_min_bias_ns=([-+0-9.eE]+)", printed)
    assert match, f"no interval_at_min_bias_ns in the output of signoff sim:\n{printed}"
    return float(match.group(1)) * 1e-9, [wiring(EXTRACTED, net) for net in MIDDLE_NODES]


def predicted_interval(wires):
    from icetap.prims.chain_stage import SIZES
    from icetap.prims.starved import SWITCH_N, SWITCH_P
    from icetap.prims.mirror import MIRROR_RATIO

    switch_n, switch_p = SWITCH_N * 1e-9, SWITCH_P * 1e-9
    tap_n, tap_p, dummy = (SIZES[name][0] * 1e-9 for name in ("MSN", "MSP", "MDUM"))
    # A carries TAP's inverter and DOUT the dummy gate that matches it; the mean is taken.
    extra = (sizing.gate_capacitance("nmos", tap_n, 0.13e-6) + sizing.gate_capacitance("pmos", tap_p, 0.13e-6)
             + sizing.gate_capacitance("nmos", dummy, 0.13e-6)) / 2
    gates = (sizing.gate_capacitance("nmos", switch_n, 0.13e-6) + sizing.gate_capacitance("pmos", switch_p, 0.13e-6)
             + extra)
    drains = DRAIN_AREA_PER_WIDTH * (switch_n * JUNCTION["nmos"] + switch_p * JUNCTION["pmos"])
    load = sum(gates + drains + wire for wire in wires) / len(wires)
    return sizing.chain_interval(ISTARVE_MIN, MIRROR_RATIO, 1.2, load)


def within_factor(predicted, simulated, factor=1.5):
    return 1 / factor <= predicted / simulated <= factor


# Listed miss: with the lean stage the hand figure is 1.86 times the extracted interval at typ
# and istarve_min (2.17 against 1.17 ns). The extracted chain switches faster than the mirrored
# starving current charging each node's capacitance allows; the cause is not examined yet.
@pytest.mark.xfail(strict=True, reason="hand calculation 1.86 times the extracted interval")
def test_chain_interval_matches_ngspice(extracted_chain):
    simulated, wires = extracted_chain
    assert within_factor(predicted_interval(wires), simulated)


def test_doubled_chain_interval_is_caught(extracted_chain):
    simulated, wires = extracted_chain
    assert not within_factor(2 * predicted_interval(wires), simulated)


# Listed miss: the hand figure runs 1.86 times the extracted interval, so its halved
# counter-case lands inside the factor of 1.5.
@pytest.mark.xfail(strict=True, reason="hand calculation 1.86 times high; halved case falls inside 1.5")
def test_halved_chain_interval_is_caught(extracted_chain):
    simulated, wires = extracted_chain
    assert not within_factor(predicted_interval(wires) / 2, simulated)


def test_wiring_of_a_missing_net_fails(tmp_path):
    netlist = tmp_path / "chain.spice"
    netlist.write_text("Cw0 d4 VSS 2f\n")
    with pytest.raises(ValueError, match="no wiring capacitance on xxs3_a"):
        wiring(netlist, "xxs3_a")


@pytest.mark.parametrize("kind, w, l", [("nfet", 1e-6, 0.13e-6), ("nmos", -1e-6, 0.13e-6), ("pmos", 1e-6, 0)])
def test_gate_capacitance_refuses_bad_input(kind, w, l):
    with pytest.raises(ValueError):
        sizing.gate_capacitance(kind, w, l)


@pytest.mark.parametrize("values", [(0, 12, 1.2, 30e-15), (2.5e-6, 12, 1.2, -30e-15), (2.5e-6, -1, 1.2, 30e-15)])
def test_chain_interval_refuses_bad_input(values):
    with pytest.raises(ValueError):
        sizing.chain_interval(*values)


# PEDESTAL, WORKED EXAMPLE OF THE THESIS
# Development of Fast Sampling Transient Recorders with Custom ASICs, section 3.3.2 with Tables
# A.1 and A.2. Section 3.3.2 does not give the write line's levels, so V_H = 5 V and V_L = 0
# are taken from the 5 V swing of U = 5 V/300 ps and the 5 V to 0 ramp of section 2.5.2. V_T is
# Table A.1's 0.72 V without body effect, because the thesis gives no body factor. The thesis
# quotes 10 mV steps, so the tolerance is half a step.
THESIS = {"oxide": 2.16e-3, "mobility": 4.63e-2, "threshold": 0.72, "width": 25e-6, "length": 0.8e-6,
          "overlap": 8.5e-15, "sampling": 500e-15, "parasitic": 41e-15, "gate_high": 5.0, "gate_low": 0.0,
          "reference": 2.5, "slew": 5 / 300e-12}
THESIS_STEP = 5e-3


def test_thesis_pedestal_worked_example():
    pedestal = sizing.return_path_pedestal(**THESIS)
    assert pedestal.total == pytest.approx(-0.130, abs=THESIS_STEP)
    assert pedestal.injection == pytest.approx(-0.080, abs=THESIS_STEP)
    assert pedestal.feedthrough == pytest.approx(-0.050, abs=THESIS_STEP)


def test_thesis_gain_and_offset():
    assert sizing.cell_gain(500e-15, 10.6e-15) == pytest.approx(0.979, abs=5e-4)
    assert sizing.cell_offset(500e-15, 41e-15, -0.130) == pytest.approx(0.141, abs=5e-4)


def test_finite_amplifier_gain_lowers_the_cell_gain():
    ideal = sizing.cell_gain(500e-15, 10.6e-15)
    assert sizing.cell_gain(500e-15, 10.6e-15, parasitic=41e-15, open_loop_gain=1e3) < ideal


def test_signal_path_pedestal_follows_the_input():
    values = dict(THESIS)
    del values["reference"]
    low, high = (sizing.signal_path_pedestal(source=level, **values) for level in (1.5, 3.5))
    assert low.injection > high.injection > 0
    assert high.feedthrough > low.feedthrough > 0


# 10 mV either side of V_C + V_T = 3.22 V
@pytest.mark.parametrize("name, value, fails", [("gate_high", 3.21, True), ("gate_high", 3.23, False),
                                                ("gate_low", 3.23, True), ("gate_low", 3.21, False)])
def test_pedestal_gate_limits(name, value, fails):
    values = {**THESIS, name: value}
    if fails:
        with pytest.raises(ValueError, match=name):
            sizing.return_path_pedestal(**values)
    else:
        assert sizing.return_path_pedestal(**values).total < 0


@pytest.mark.parametrize("change, name", [({"gate_hight": 5.0}, "gate_hight"), ({"sampling": -500e-15}, "sampling"),
                                          ({"parasitic": 0.0}, "parasitic"), ({"width": 0.0}, "width"),
                                          ({"length": -0.8e-6}, "length"), ({"slew": 0.0}, "slew"),
                                          ({"overlap": "8.5f"}, "overlap"), ({"threshold": None}, "threshold"),
                                          ({"mobility": float("nan")}, "mobility"), ({"gate_high": 2.0}, "gate_high")])
def test_pedestal_refuses_bad_input(change, name):
    with pytest.raises(ValueError, match=name):
        sizing.return_path_pedestal(**{**THESIS, **change})


def test_pedestal_names_a_missing_input():
    values = dict(THESIS)
    del values["slew"]
    with pytest.raises(ValueError, match="missing parameter 'slew'"):
        sizing.return_path_pedestal(**values)


@pytest.mark.parametrize("arguments, name", [((0.0, 10.6e-15), "sampling"), ((500e-15, -1e-15), "feedback"),
                                             ((500e-15, "10.6f"), "feedback")])
def test_cell_gain_refuses_bad_input(arguments, name):
    with pytest.raises(ValueError, match=name):
        sizing.cell_gain(*arguments)


@pytest.mark.parametrize("arguments, name", [((500e-15, -41e-15, -0.13), "parasitic"),
                                             ((500e-15, 41e-15, None), "pedestal")])
def test_cell_offset_refuses_bad_input(arguments, name):
    with pytest.raises(ValueError, match=name):
        sizing.cell_offset(*arguments)


# EXTRACTED STORAGE NODE
NODE_CASE = ROOT / "tests" / "cases" / "sizing" / "storage_node.spice"


def test_storage_node_coupling():
    coupling = sizing.net_coupling(NODE_CASE, "X")
    assert coupling["VSS"] == pytest.approx(1.5e-15)
    assert coupling["INB"] == pytest.approx(0.75e-15)
    assert coupling["W"] == pytest.approx(20e-18)
    assert set(coupling) == {"INB", "RDB", "R", "VC", "VSS", "W"}


def test_storage_node_capacitances():
    # C_pi: wiring to VSS, VC and RDB (not INB or the gates) and both diffusions at VC
    junctions = (sizing.junction_capacitance(0.5e-12, 3.6e-6, 1.5e-6, sizing.VC)
                 + sizing.junction_capacitance(0.3e-12, 2.6e-6, 1e-6, sizing.VC))
    node = sizing.storage_plate_pedestal(1.6, 5e9, NODE_CASE).node
    assert node.parasitic == pytest.approx(1.85e-15 + junctions)
    assert node.sampling == pytest.approx(sizing.mim_capacitance(8e-6, 8e-6) + 0.75e-15)


def garbled(tmp_path, old, new):
    text = NODE_CASE.read_text()
    assert old in text
    path = tmp_path / "storage_node.spice"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, error, message", [
    ("Cw2 VSS X__n0 1f\n", "Cw2 VSS X__n0 1q\n", ValueError, r"line 12: not a SPICE number: '1q'"),
    ("Cw2 VSS X__n0 1f\n", "Cw2 VSS X__n0\n", ValueError, "line 12: wiring capacitor without two nodes and a value"),
    ("ad=0.5p pd=3.6u ", "", ValueError, "line 5: device without ad"),
    ("X__", "Y__", ValueError, "no wiring capacitance on X"),
])
def test_bad_extracted_netlist_fails(tmp_path, old, new, error, message):
    with pytest.raises(error, match=message):
        sizing.storage_plate_pedestal(1.6, 5e9, garbled(tmp_path, old, new))


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no extracted netlist"):
        sizing.storage_plate_pedestal(1.6, 5e9, tmp_path / "missing.spice")


@pytest.mark.parametrize("text, value", [("0.51p", 0.51e-12), ("3.68u", 3.68e-6), ("9.95e-18", 9.95e-18),
                                         ("15.1148", 15.1148), ("2q", None), ("", None)])
def test_spice_number(text, value):
    if value is None:
        with pytest.raises(ValueError, match="not a SPICE number"):
            sizing.spice_number(text)
    else:
        assert sizing.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("call", [lambda: sizing.switch_capacitances(0, 0.13e-6, True),
                                  lambda: sizing.junction_capacitance(-0.5e-12, 3.7e-6, 1.5e-6, 0.7),
                                  lambda: sizing.junction_capacitance(0.5e-12, 1e-6, 1.5e-6, 0.7),
                                  lambda: sizing.junction_capacitance(0.5e-12, 3.7e-6, 1.5e-6, -0.1)])
def test_device_capacitances_refuse_bad_input(call):
    with pytest.raises(ValueError):
        call()


# PEDESTAL AGAINST THE BENCH
# The middle cell's pedestal at mid-range input on the extracted cell and write chain, and the
# write line's high level and slew that the same run measures.
EXTRACTED_CELL = ROOT / "build" / "extracted" / "sca_cell.spice"


def figure(printed, name):
    match = re.search(rf"\b{name}=([-+0-9.eE]+)", printed)
    assert match, f"no {name} in the output of signoff sim:\n{printed}"
    return float(match.group(1))


@pytest.fixture(scope="module")
def pedestal_bench(tmp_path_factory):
    run(["make", "cell", "chain"], 600)
    run(["signoff", "extract", "signoff/sca_write.toml", "sca_cell"], 600)
    out = tmp_path_factory.mktemp("pedestal")
    printed = run(["signoff", "sim", "signoff/sca_write.toml", "pedestal", "--corner", "typ", "--samples", "0",
                   "--at", "levels=1", "--out", str(out)], 1200, judged=True)
    return {name: figure(printed, name) for name in ("pedestal_mid_mv", "w_high_v", "w_slew_v_per_ns")}


def predicted_pedestal_mv(bench):
    pedestal = sizing.storage_plate_pedestal(bench["w_high_v"], bench["w_slew_v_per_ns"] * 1e9, EXTRACTED_CELL)
    return pedestal.across_change * 1e3


def test_pedestal_matches_bench(pedestal_bench):
    assert within_factor(predicted_pedestal_mv(pedestal_bench), pedestal_bench["pedestal_mid_mv"])


@pytest.mark.parametrize("scale", [2, 0.5, -1])
def test_scaled_or_flipped_pedestal_is_caught(pedestal_bench, scale):
    assert not within_factor(scale * predicted_pedestal_mv(pedestal_bench), pedestal_bench["pedestal_mid_mv"])


@pytest.mark.parametrize("predicted, simulated, agrees", [(1.49, 1, True), (1.51, 1, False), (1, 1.49, True),
                                                          (1, 1.51, False), (-1, 1, False)])
def test_factor_limits(predicted, simulated, agrees):
    assert within_factor(predicted, simulated) == agrees


# INPUT-PLATE STUDY
# study/input_plate.sp drives both topologies with the write line's typ ramp, which the
# prediction takes from the deck.
STUDY = ROOT / "study" / "input_plate.sp"


@pytest.fixture(scope="module")
def input_plate_study():
    printed = run(["signoff", "sim", "signoff/voltage_plan.toml", "input_plate", "--schematic", "--corner", "typ",
                   "--samples", "0"], 300, judged=True)
    ramp = re.search(r"whigh=([0-9.eE+-]+) wslew=([0-9.eE+-]+)", STUDY.read_text())
    assert ramp, f"no whigh and wslew in {STUDY}"
    figures = {name: figure(printed, name) for name in ("spread_mv", "storage_mv_3")}
    return figures, float(ramp.group(1)), float(ramp.group(2))


def test_input_plate_spread_matches_study(input_plate_study):
    figures, high, slew = input_plate_study
    assert within_factor(sizing.input_plate_spread(high, slew) * 1e3, figures["spread_mv"])


@pytest.mark.parametrize("scale", [2, 0.5])
def test_scaled_input_plate_spread_is_caught(input_plate_study, scale):
    figures, high, slew = input_plate_study
    assert not within_factor(scale * sizing.input_plate_spread(high, slew) * 1e3, figures["spread_mv"])


def test_schematic_storage_plate_matches_study(input_plate_study):
    figures, high, slew = input_plate_study
    assert within_factor(sizing.storage_plate_pedestal(high, slew).across_change * 1e3, figures["storage_mv_3"])


def test_input_plate_spread_ignores_level_order():
    forward = sizing.input_plate_spread(1.617, 5.19e9, (0.3, 0.6, 0.9))
    assert sizing.input_plate_spread(1.617, 5.19e9, (0.9, 0.6, 0.3)) == pytest.approx(forward)
    assert forward > 0


# READ-OUT GAIN
READ_CASE = ROOT / "tests" / "cases" / "sizing" / "read_end.spice"
MIM = sizing.mim_capacitance(8e-6, 8e-6)


def test_read_end_capacitances():
    found = sizing.read_capacitances(READ_CASE)
    junction = lambda area, perimeter, w: sizing.junction_capacitance(area, perimeter, w, sizing.VR)
    assert found.sampling == pytest.approx(MIM + 0.5e-15)
    assert found.feedback == pytest.approx(MIM + 0.2e-15)
    assert found.node == pytest.approx(1e-15 + junction(0.5e-12, 3.6e-6, 1.5e-6) + junction(0.6e-12, 4.6e-6, 2e-6))
    assert found.bus == pytest.approx(2.3e-15 + junction(0.6e-12, 4.6e-6, 2e-6) + junction(1.2e-12, 8.6e-6, 4e-6))


def test_read_gain_is_the_capacitor_ratio_with_an_ideal_amplifier():
    assert sizing.read_gain(100e-15, 80e-15) == pytest.approx(1.25)
    assert sizing.read_gain(80e-15, 100e-15) == pytest.approx(0.8)
    finite = sizing.read_gain(100e-15, 100e-15, node=5e-15, bus=50e-15, open_loop_gain=100)
    assert finite == pytest.approx(1 / (1 + 2.55 / 100))


@pytest.mark.parametrize("arguments", [(-1e-15, 1e-13), (1e-13, 0), (1e-13, 1e-13, 0, -1e-15),
                                       (1e-13, 1e-13, 0, 0, 0), (1e-13, 1e-13, 0, 0, True)])
def test_read_gain_refuses_bad_input(arguments):
    with pytest.raises(ValueError):
        sizing.read_gain(*arguments)


@pytest.mark.parametrize("old, new, message", [
    ("X1 RDB AOUT cap_cmim", "X1 RDB VSS cap_cmim", "RDB one to AOUT"),
    ("Cw2 RDB AOUT__n0 0.2f", "Cw2 RDB AOUT__n0 2x", "not a SPICE number"),
    ("as=1.2p ps=8.6u ", "", "device without as"),
    ("Cw0 INB X8 0.5f\nCw1 VSS X8__t0 1f\n", "", "no wiring capacitance on X8"),
])
def test_bad_read_end_fails(tmp_path, old, new, message):
    path = tmp_path / "read_end.spice"
    text = READ_CASE.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(ValueError, match=message):
        sizing.read_capacitances(path)


def test_read_end_with_a_second_mim_on_the_node_fails(tmp_path):
    path = tmp_path / "read_end.spice"
    path.write_text(READ_CASE.read_text().replace("Cw0 INB X8 0.5f", "X9 X8 VSS cap_cmim l=8u w=8u\nCw0 INB X8 0.5f"))
    with pytest.raises(ValueError, match="X8 needs one cap_cmim"):
        sizing.read_capacitances(path)


def test_missing_read_end_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no extracted netlist"):
        sizing.read_capacitances(tmp_path / "missing.spice")


# READ-OUT GAIN AGAINST THE BENCH
# The mean gain of benches/read.sp at typ on the extracted 16-cell row against the predictions
# filled from the same extraction, compared on the loss 1 - A.
EXTRACTED_ROW = ROOT / "build" / "extracted" / "sca_row16.spice"


@pytest.fixture(scope="module")
def read_bench(tmp_path_factory):
    run(["make", "row"], 900)
    run(["signoff", "extract", "signoff/sca_read.toml", "sca_row16"], 600)
    out = tmp_path_factory.mktemp("read")
    printed = run(["signoff", "sim", "signoff/sca_read.toml", "read", "--corner", "typ", "--samples", "0",
                   "--out", str(out)], 1800, judged=True)
    return figure(printed, "gain_mean"), sizing.read_capacitances(EXTRACTED_ROW)


def read_loss(found, scale=1.0):
    return scale * (1 - sizing.read_gain(found.sampling, found.feedback, found.node, found.bus, 1e4))


def thesis_loss(found, scale=1.0):
    return scale * (1 - sizing.cell_gain(found.sampling, found.feedback, found.node, open_loop_gain=1e4))


# Listed misses. Eq. 3.10 of the thesis is the gain of its own read, where the storage
# capacitor is switched across the amplifier, A = C_i / (C_i + C_f); the row moves the storage
# node's charge into Cf instead, so the equation's loss is about half the signal. read_gain is
# the same derivation for the row's read and gives a loss of about 1.2 %; the bench loses about
# 3.8 % with the drawn write-line edges, the rest in the write (later cells' kicks on INB while
# the 1 ns write-line rises overlap), and about 1.0 % with 100 ps edges.
@pytest.mark.xfail(strict=True, reason="eq. 3.10 is the thesis's flip-around read, not the row's charge transfer")
def test_thesis_gain_matches_read_bench(read_bench):
    gain, found = read_bench
    assert within_factor(thesis_loss(found), 1 - gain)


@pytest.mark.xfail(strict=True, reason="the bench loses about 3 times read_gain's 1.2 %, most of it in the write")
def test_read_gain_matches_read_bench(read_bench):
    gain, found = read_bench
    assert within_factor(read_loss(found), 1 - gain)


@pytest.mark.parametrize("scale", [2, -1])
def test_scaled_or_flipped_read_loss_is_caught(read_bench, scale):
    gain, found = read_bench
    assert not within_factor(read_loss(found, scale), 1 - gain)
    assert not within_factor(thesis_loss(found, scale), 1 - gain)


# The hand calculations take VC and VR as constants; they must be the voltage plan's.
def test_sizing_levels_are_the_voltage_plan():
    text = (ROOT / "benches" / "plan.spice").read_text()
    plan = {name: float(value) for name, value in re.findall(r"\b(vc|vr)=([0-9.]+)", text)}
    assert plan == {"vc": pytest.approx(sizing.VC), "vr": pytest.approx(sizing.VR)}


# INPUT SWITCH
# Half A's on-resistance at vin_hi, the worst level, on the extracted switch at typ, against
# the triode resistance of its 42 um with the gate drive that the same run measures on it.
SWITCH_WIDTH = 42e-6
VIN_HI = 0.9  # corner parameter vin_hi, the source-to-bulk voltage


@pytest.fixture(scope="module")
def switch_bench(tmp_path_factory):
    run(["make", "build/prims/test_sin_switch.gds"], 600)
    run(["signoff", "extract", "signoff/sca_input.toml", "test_sin_switch"], 600)
    out = tmp_path_factory.mktemp("sin_ron")
    printed = run(["signoff", "sim", "signoff/sca_input.toml", "sin_ron", "--corner", "typ", "--samples", "0",
                   "--out", str(out)], 600, judged=True)
    return {name: figure(printed, name) for name in ("ron_a_hi_ohm", "vgs_hi_v")}


def predicted_switch_ohm(bench, scale=1):
    return scale * sizing.on_resistance(SWITCH_WIDTH, bench["vgs_hi_v"], VIN_HI)


def test_switch_resistance_matches_bench(switch_bench):
    assert within_factor(predicted_switch_ohm(switch_bench), switch_bench["ron_a_hi_ohm"])


@pytest.mark.parametrize("scale", [2, 0.5])
def test_scaled_switch_resistance_is_caught(switch_bench, scale):
    assert not within_factor(predicted_switch_ohm(switch_bench, scale), switch_bench["ron_a_hi_ohm"])
