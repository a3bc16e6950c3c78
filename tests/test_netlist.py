from pathlib import Path

import pytest

from icetap.netlist import Circuit, mos_count, to_spice
from icetap.prims import Library
from icetap.prims.cmim import cmim_unit
from icetap.prims.mos import nmos, pmos
from icetap.sca.cell import sca_cell

CASES = Path(__file__).parent / "cases"


def words(text):
    return [line.lower().split() for line in text.splitlines() if line.strip()]


# PRIMITIVES AND THE MEMORY CELL
@pytest.mark.parametrize("case, draw", [
    ("nmos_w1500_l130_nf1", lambda library: nmos(library, 1500, 130)),
    ("pmos_w1000_l130_nf2", lambda library: pmos(library, 1000, 130, fingers=2)),
    ("cmim_8110", lambda library: cmim_unit(library, 100e-15)),
    ("sca_cell", lambda library: sca_cell(library)),
])
def test_netlist_matches_case(case, draw):
    prim = draw(Library())
    expected = (CASES / f"{case}.spice").read_text()
    assert words(to_spice(prim.circuit)) == words(expected)


# HIERARCHY
def leaf(name="leaf"):
    circuit = Circuit(name, ["A", "B"])
    circuit.add("cap_cmim", "C", ["A", "B"], w=8.11e-6, l=8.11e-6)
    return circuit


def test_hierarchy_emits_each_subcircuit_once_leaves_first():
    bottom = leaf()
    middle = Circuit("middle", ["A", "B"])
    middle.instance(bottom, "L1", {"A": "A", "B": "N"})
    middle.instance(bottom, "L2", {"A": "N", "B": "B"})
    top = Circuit("top", ["P", "Q"])
    top.instance(middle, "M1", {"A": "P", "B": "Q"})
    top.instance(bottom, "L3", {"A": "P", "B": "Q"})

    heads = [line.split()[1] for line in to_spice(top).splitlines() if line.startswith(".subckt")]
    assert heads == ["leaf", "middle", "top"]


def test_two_circuits_with_one_name_raise():
    top = Circuit("top", ["A", "B"])
    top.instance(leaf(), "L1", {"A": "A", "B": "B"})
    top.instance(leaf(), "L2", {"A": "A", "B": "B"})
    with pytest.raises(ValueError, match="leaf"):
        to_spice(top)


# PORTS
def test_instance_with_unconnected_port_raises():
    top = Circuit("top", ["A"])
    with pytest.raises(ValueError, match="unconnected"):
        top.instance(leaf(), "L1", {"A": "A"})


def test_merge_with_unconnected_port_raises():
    top = Circuit("top", ["A"])
    with pytest.raises(ValueError, match="unconnected"):
        top.merge(leaf(), "C1", {"A": "A"})
    assert top.devices == []


def test_repeated_port_raises():
    with pytest.raises(ValueError, match="repeated"):
        Circuit("twice", ["A", "B", "A"])


def test_repeated_instance_name_raises():
    top = Circuit("top", ["A", "B"])
    bottom = leaf()
    top.instance(bottom, "L1", {"A": "A", "B": "B"})
    with pytest.raises(ValueError):
        top.instance(bottom, "L1", {"A": "B", "B": "A"})


def test_device_and_instance_share_names():
    top = Circuit("top", ["A", "B"])
    top.add("sg13_lv_nmos", "M1", ["A", "B", "A", "B"], w=1e-6, l=0.13e-6)
    with pytest.raises(ValueError):
        top.instance(leaf(), "M1", {"A": "A", "B": "B"})


def test_merge_rejects_unknown_port():
    top = Circuit("top", ["A", "B"])
    with pytest.raises(ValueError):
        top.merge(leaf(), "C1", {"A": "A", "B": "B", "C": "A"})


# DEVICE COUNT
def test_mos_count_goes_through_the_hierarchy():
    inner = Circuit("inner", ["A", "B"])
    inner.add("sg13_lv_nmos", "MN", ["A", "B", "B", "B"], w=1e-6, l=0.13e-6, ng=2)
    inner.add("sg13_lv_pmos", "MP", ["A", "B", "A", "A"], w=1e-6, l=0.13e-6)
    inner.add("cap_cmim", "C", ["A", "B"], w=8.11e-6, l=8.11e-6)
    outer = Circuit("outer", ["A", "B"])
    outer.add("sg13_lv_nmos", "MN", ["A", "B", "B", "B"], w=1e-6, l=0.13e-6)
    for name in ("X1", "X2", "X3"):
        outer.instance(inner, name, {"A": "A", "B": "B"})
    assert mos_count(inner) == 2
    assert mos_count(outer) == 7
