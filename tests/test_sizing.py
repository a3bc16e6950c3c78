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
DRAIN_AREA_PER_WIDTH = 0.34e-6          # end diffusion of a one-finger device, m
JUNCTION = {"nmos": 0.97636e-3, "pmos": 0.86306e-3}     # cjorbot of the cards, F/m2
MIDDLE_NODES = ("xxs3_n1", "d4")
EXTRACTED = ROOT / "build" / "extracted" / "sca_chain8.spice"
PREFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12}


def run(command, timeout, judged=False):
    """Output of a command that must succeed; signoff sim also exits 1 when a row is missed."""
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    allowed = (0, 1) if judged else (0,)
    assert result.returncode in allowed, f"{' '.join(command)} failed:\n{result.stdout}\n{result.stderr}"
    return result.stdout


def wiring(path, net):
    """Sum of the extracted wiring capacitors on one net, in farads."""
    total = 0.0
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("Cw") and net in words[1:3]:
            value = words[3]
            total += float(value[:-1]) * PREFIX[value[-1]] if value[-1] in PREFIX else float(value)
    assert total > 0, f"{path} holds no wiring capacitance on {net}"
    return total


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
    from icetap.prims.starved import SWITCH_N, SWITCH_P
    from icetap.sca.chain import MIRROR_RATIO

    switch_n, switch_p = SWITCH_N * 1e-9, SWITCH_P * 1e-9
    gates = (sizing.gate_capacitance("nmos", switch_n, 0.13e-6) + sizing.gate_capacitance("pmos", switch_p, 0.13e-6)
             + sizing.gate_capacitance("nmos", 0.5e-6, 0.13e-6) + sizing.gate_capacitance("pmos", 1e-6, 0.13e-6))
    drains = DRAIN_AREA_PER_WIDTH * (switch_n * JUNCTION["nmos"] + switch_p * JUNCTION["pmos"])
    load = sum(gates + drains + wire for wire in wires) / len(wires)
    return sizing.chain_interval(ISTARVE_MIN, MIRROR_RATIO, 1.2, load)


def within_factor(predicted, simulated, factor=1.5):
    return 1 / factor <= predicted / simulated <= factor


def test_chain_interval_matches_ngspice(extracted_chain):
    simulated, wires = extracted_chain
    assert within_factor(predicted_interval(wires), simulated)


def test_doubled_chain_interval_is_caught(extracted_chain):
    simulated, wires = extracted_chain
    assert not within_factor(2 * predicted_interval(wires), simulated)


# Listed miss: the hand figure runs about 1.36 times the extracted interval (it leaves out the
# charge that the starving devices' own nodes share onto a switching node), so its halved
# counter-case lands just inside the factor of 1.5.
@pytest.mark.xfail(strict=True, reason="hand calculation 1.36 times high; halved case falls inside 1.5")
def test_halved_chain_interval_is_caught(extracted_chain):
    simulated, wires = extracted_chain
    assert not within_factor(predicted_interval(wires) / 2, simulated)


def test_wiring_of_a_missing_net_fails(tmp_path):
    netlist = tmp_path / "chain.spice"
    netlist.write_text("Cw0 d4 VSS 2f\n")
    with pytest.raises(AssertionError):
        wiring(netlist, "xxs3_n1")


@pytest.mark.parametrize("kind, w, l", [("nfet", 1e-6, 0.13e-6), ("nmos", -1e-6, 0.13e-6), ("pmos", 1e-6, 0)])
def test_gate_capacitance_refuses_bad_input(kind, w, l):
    with pytest.raises(ValueError):
        sizing.gate_capacitance(kind, w, l)


@pytest.mark.parametrize("values", [(0, 12, 1.2, 30e-15), (2.5e-6, 12, 1.2, -30e-15), (2.5e-6, -1, 1.2, 30e-15)])
def test_chain_interval_refuses_bad_input(values):
    with pytest.raises(ValueError):
        sizing.chain_interval(*values)
