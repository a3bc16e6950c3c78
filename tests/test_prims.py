import klayout.db as db
import pytest

from icetap import gds
from icetap.layout_rules import CELL_FILE_LIMIT
from icetap.prims import Library
from icetap.prims.cmim import cmim_unit, mim_capacitance
from icetap.prims.mos import nmos
from icetap.prims.tie import guard_ring
from icetap.sca.cell import sca_cell


def region(library, cell, layer):
    return db.Region(cell.begin_shapes_rec(library.layer(layer))).merged()


# CONTACT ARRAYS
def test_guard_ring_contacts_are_arrays(tmp_path):
    library = Library()
    ring = guard_ring(library, db.Box(0, 0, 200000, 100000))
    cut = library.layout.cell("cut_cont")

    assert ring.cell.shapes(library.layer("Cont")).is_empty()
    arrays = list(ring.cell.each_inst())
    assert arrays and all(a.cell_index == cut.cell_index() and a.size() > 1 for a in arrays)
    assert region(library, ring.cell, "Cont").count() > 1000

    files = gds.write_cells(library.layout, tmp_path)
    assert max(path.stat().st_size for path in files) < 2048


# NMOS
# Contacts per column at 160 nm size, 180 nm space and 70 nm Activ enclosure.
@pytest.mark.parametrize("w, per_column", [(300, 1), (1500, 4), (1655, 4), (1660, 5), (3000, 8)])
def test_nmos_contact_count(w, per_column):
    library = Library()
    cell = nmos(library, w).cell
    contacts = region(library, cell, "Cont")
    diffusion = region(library, cell, "Activ")

    assert contacts.count() == 2 * per_column + 1           # plus the gate contact
    assert (contacts & diffusion).count() == 2 * per_column


@pytest.mark.parametrize("w", [150, 290])
def test_nmos_too_narrow_for_a_contact(w):
    with pytest.raises(ValueError):
        nmos(Library(), w)


# MIM CAPACITOR
def test_cmim_100f_side():
    library = Library()
    cell = cmim_unit(library, 100e-15).cell
    mim = region(library, cell, "MIM")

    assert mim.count() == 1
    assert (mim.bbox().width(), mim.bbox().height()) == (8110, 8110)
    assert mim_capacitance(8110) == pytest.approx(100e-15, rel=0.005)


@pytest.mark.parametrize("capacitance", [1e-15, 10e-12])
def test_cmim_out_of_range(capacitance):
    with pytest.raises(ValueError):
        cmim_unit(Library(), capacitance)


def test_guard_ring_kind():
    with pytest.raises(ValueError):
        guard_ring(Library(), db.Box(0, 0, 10000, 10000), kind="nwell")


# MEMORY CELL
PINS = {
    "INB": (67, 2),
    "X": (126, 2),
    "VC": (10, 2),
    "RDB": (10, 2),
    "W": (8, 2),
    "R": (8, 2),
    "VSS": (8, 2),
}


def test_sca_cell_files_and_pins(tmp_path):
    library = Library()
    sca_cell(library)
    files = gds.write_cells(library.layout, tmp_path / "cells")
    assert all(path.stat().st_size < CELL_FILE_LIMIT for path in files)

    merged = gds.merge(files, "sca_cell", tmp_path / "sca_cell.gds")
    layout = db.Layout()
    layout.read(str(merged))
    top = layout.cell("sca_cell")
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels[shape.text.string] = (info.layer, info.datatype)
                metal = db.Region(top.begin_shapes_rec(layout.layer(info.layer, 0)))
                spot = db.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1, 1)
                assert not metal.interacting(db.Region(spot)).is_empty(), shape.text.string
    assert labels == PINS


# ROW ROUTER
def test_pack_shares_a_lane_only_between_apart_spans():
    from icetap.prims.row import TRACK_GAP, _pack

    apart = _pack({"a": (0, 1000), "b": (1000 + TRACK_GAP, 3000)})
    assert apart["a"][0] == apart["b"][0]
    for first, second in (("a", "b"), ("b", "a")):
        close = _pack({first: (0, 1000), second: (1000 + TRACK_GAP - 5, 3000)})
        assert close["a"][0] != close["b"][0]


def test_row_refuses_a_port_with_no_pin():
    from icetap.prims.row import Row

    row = Row(Library(), "lonely", ["A", "Y", "VSS"])
    row.tie("VSS")
    row.nmos("Y", "A", "VSS", "VSS", 500)
    row2 = Row(Library(), "lonely2", ["A", "Y", "Z", "VSS"])
    row2.tie("VSS")
    row2.nmos("Y", "A", "VSS", "VSS", 500)
    assert row.finish().circuit.ports == ["A", "Y", "VSS"]
    with pytest.raises(ValueError, match="Z"):
        row2.finish()


def test_row_puts_a_port_column_where_asked():
    from icetap.prims.row import Row

    row = Row(Library(), "asked", ["A", "Y", "VSS"], columns={"Y": 3000})
    row.tie("VSS")
    row.nmos("Y", "A", "VSS", "VSS", 500)
    assert row.finish().port("Y").box.center().x == 3000


def test_row_refuses_an_asked_column_on_another():
    from icetap.prims.row import Row

    row = Row(Library(), "crowded", ["A", "Y", "VSS"], columns={"Y": 3000, "A": 3300})
    row.tie("VSS")
    row.nmos("Y", "A", "VSS", "VSS", 500)
    with pytest.raises(ValueError, match="no room for the column of"):
        row.finish()


# COLUMN OF ROWS
def _column(reach, x):
    from icetap.prims.column import Column

    column = Column(Library(), "stack", reach, x)
    low = column.row(["A", "N", "VSS"])
    low.tie("VSS")
    low.nmos("N", "A", "VSS", "VSS", 500)
    high = column.row(["N", "Y", "VSS"])
    high.tie("VSS")
    high.nmos("Y", "N", "VSS", "VSS", 500)
    return column


def test_column_joins_rows_on_one_riser_per_net():
    x = {"A": 400, "N": 1000, "Y": 1600, "VSS": 2200}
    column = _column({"A": "bottom", "Y": "top", "VSS": "both"}, x)
    canvas, risers, body = column.finish()
    assert {net: box.center().x for net, box in risers.items()} == x
    assert risers["A"].bottom == 0 and risers["Y"].top == body.top
    assert risers["VSS"].bottom == 0 and risers["VSS"].top == body.top
    assert risers["N"].bottom >= 0 and risers["N"].top < body.top
    assert column.circuit.ports == ["A", "Y", "VSS"]
    assert len(column.circuit.devices) == 2


def test_column_refuses_a_net_in_one_row_that_is_no_port():
    x = {"A": 400, "N": 1000, "Y": 1600, "VSS": 2200}
    with pytest.raises(ValueError, match="reaches one row only"):
        _column({"Y": "top", "VSS": "both"}, x).finish()


def test_column_refuses_a_net_without_a_riser():
    with pytest.raises(ValueError, match="no riser x"):
        _column({"A": "bottom"}, {"A": 400, "VSS": 2200})


# READ-LINE DRIVER
def test_read_driver_fits_the_cell_pitch():
    from icetap.prims.boost import read_driver
    from icetap.sca.cell import sca_cell

    library = Library()
    driver = read_driver(library)
    assert driver.bbox().width() <= sca_cell(library).bbox().width()
    assert driver.circuit.ports == ["P", "L", "VC", "VB", "VH", "VDD", "VSS"]
    assert {port.name for port in driver.ports} == set(driver.circuit.ports)
    widths = {device.name: device.params["w"] for device in driver.circuit.devices}
    assert widths["L_R1"] == pytest.approx(24e-6)
    assert read_driver(library, 18000).circuit.devices != driver.circuit.devices


@pytest.mark.parametrize("fingers, metal", [(1, "Metal1"), (2, "Metal2"), (3, "Metal2")])
def test_drain_of_a_multi_finger_device_leaves_on_metal2(fingers, metal):
    # A lone drain stripe between two sources cannot drop on Metal1 past the source strap.
    assert nmos(Library(), 1000, fingers=fingers).port("D").metal == metal


@pytest.mark.parametrize("ratio", [0, -1.5])
def test_mirror_refuses_a_ratio_that_is_not_positive(ratio):
    from icetap.prims.mirror import mirror

    with pytest.raises(ValueError):
        mirror(Library(), ratio)


# TRANSMISSION GATE
def _devices(circuit):
    return {device.model: device for device in circuit.devices}


@pytest.mark.parametrize("w_n, w_p, fingers_n, fingers_p", [
    (2000, 4000, 1, 2),
    (300, 300, 1, 1),
    (2010, 2000, 2, 1),
    (1000, 10000, 1, 5),
])
def test_tgate_devices(w_n, w_p, fingers_n, fingers_p):
    from icetap import tech
    from icetap.prims.tgate import tgate

    circuit = tgate(Library(), w_n, w_p).circuit
    devices = _devices(circuit)

    assert circuit.ports == ["A", "B", "EN", "ENB", "VDD", "VSS"]
    assert len(circuit.devices) == 2 and set(devices) == {tech.NMOS, tech.PMOS}
    for model, gate, body, w, fingers in ((tech.NMOS, "EN", "VSS", w_n, fingers_n),
                                          (tech.PMOS, "ENB", "VDD", w_p, fingers_p)):
        drain, g, source, b = devices[model].nets
        assert {drain, source} == {"A", "B"}
        assert (g, b) == (gate, body)
        assert devices[model].params["w"] == pytest.approx(w * 1e-9)
        assert devices[model].params["l"] == pytest.approx(130e-9)
        assert devices[model].params["ng"] == fingers


def test_tgate_test_cell_files_and_labels(tmp_path):
    from icetap.cli import build_prims

    library, tops = build_prims(None)
    files = gds.write_cells(library.layout, tmp_path / "cells")
    merged = gds.merge(files, "test_tgate", tmp_path / "test_tgate.gds")
    for path in files + [merged]:
        assert path.stat().st_size < CELL_FILE_LIMIT, path.name

    layout = db.Layout()
    layout.read(str(merged))
    top = layout.cell("test_tgate")
    labels = {shape.text.string for index in layout.layer_indexes()
              for shape in top.shapes(index).each() if shape.is_text()}
    assert labels == {"A", "B", "EN", "ENB", "VDD", "VSS"}
    assert tops["test_tgate"].circuit.ports == ["A", "B", "EN", "ENB", "VDD", "VSS"]


@pytest.mark.parametrize("sizes, parameter", [
    ({"w_n": 295, "w_p": 4000}, "w_n"),
    ({"w_n": 2000, "w_p": 295}, "w_p"),
    ({"w_n": 2000, "w_p": 4000, "l": 125}, "l"),
    ({"w_n": "2000", "w_p": 4000}, "w_n"),
    ({"w_n": 2000, "w_p": None}, "w_p"),
    ({"w_n": float("nan"), "w_p": 4000}, "w_n"),
    ({"w_n": 2000, "w_p": float("inf")}, "w_p"),
    ({"w_n": True, "w_p": 4000}, "w_n"),
])
def test_tgate_refuses_bad_sizes(sizes, parameter):
    from icetap.prims.tgate import tgate

    with pytest.raises(ValueError, match=rf"tgate: {parameter}\b"):
        tgate(Library(), **sizes)


# INPUT SWITCH
SIN_PORTS = ["IN", "INB", "SIN_EN", "REFRESH", "PASS", "VH", "VDD", "VSS", "TA", "BA"]


def test_sin_switch_ports_and_devices():
    from icetap.netlist import mos_count
    from icetap.prims.sin import sin_switch

    library = Library()
    switch = sin_switch(library)
    assert switch.circuit.ports == SIN_PORTS
    assert {port.name for port in switch.ports} == set(SIN_PORTS)
    metals = {port.name: port.metal for port in switch.ports}
    assert metals["IN"] == metals["INB"] == "Metal5"
    assert {metals[net] for net in SIN_PORTS[2:8]} == {"Metal4"}
    assert switch.port("IN").box.right < switch.port("INB").box.left
    assert switch.port("INB").box.top == switch.bbox().top

    assert mos_count(switch.circuit) == 80
    assert mos_count(switch.circuit, ("cap_cmim",)) == 2
    devices = {device.name: device for device in switch.circuit.instances[0].circuit.devices}
    assert devices["sw"].nets == ["inb", "g", "in", "vss"]
    assert devices["sw"].params == {"w": pytest.approx(42e-6), "l": pytest.approx(0.13e-6), "ng": 7}
    assert devices["cb"].nets == ["t", "b"]
    assert devices["cb"].params == {"w": pytest.approx(25.6e-6), "l": pytest.approx(25.6e-6)}


# Every gate on the stack, x and b swings to VH, from inverters whose PMOS sit in the VDD well.
@pytest.mark.parametrize("name, nets, width", [
    ("pd1", ["gm", "enbh", "gm2", "vss"], 4e-6),
    ("pd2", ["gm2", "lateh", "vss", "vss"], 4e-6),
    ("bl", ["b", "lateh", "vss", "vss"], 8e-6),
    ("xn1", ["x", "enh", "b", "vss"], 0.5e-6),
    ("xp", ["x", "enh", "vh", "vdd"], 0.5e-6),
    ("eh_n", ["enbh", "en", "vss", "vss"], 1e-6),
    ("eh_p", ["enbh", "en", "vh", "vdd"], 2e-6),
    ("en_n", ["enh", "enbh", "vss", "vss"], 1e-6),
    ("en_p", ["enh", "enbh", "vh", "vdd"], 2e-6),
    ("d7_n", ["lateh", "d5", "vss", "vss"], 3e-6),
    ("d7_p", ["lateh", "d5", "vh", "vdd"], 2e-6),
])
def test_sin_switch_gates_at_vh(name, nets, width):
    from icetap.prims.sin import sin_switch

    half = sin_switch(Library()).circuit.instances[0].circuit
    device = {device.name: device for device in half.devices}[name]
    assert device.nets == nets
    assert device.params["w"] == pytest.approx(width)
    assert device.params["l"] == pytest.approx(0.13e-6)


def test_sin_switch_gate_loads():
    from icetap.prims.sin import sin_switch

    half = sin_switch(Library()).circuit.instances[0].circuit
    gates = {}
    for device in half.devices:
        if device.model != "cap_cmim":
            gates.setdefault(device.nets[1], []).append(device.name)
    assert sorted(gates["en"]) == ["eh_n", "eh_p"]
    assert sorted(gates["enh"]) == ["xn1", "xp"]
    assert sorted(gates["lateh"]) == ["bl", "pd2"]
    assert "late" not in half.nets()


@pytest.mark.parametrize("name", ["passb", "qq", "ena", "enb"])
def test_sin_switch_drivers(name):
    from icetap.prims.sin import sin_switch

    devices = {device.name: device for device in sin_switch(Library()).circuit.devices}
    assert devices[f"{name}_n"].params["w"] == pytest.approx(2e-6)
    assert devices[f"{name}_p"].params["w"] == pytest.approx(8e-6)
    assert devices[f"{name}_n"].nets[0] == devices[f"{name}_p"].nets[0] == name


def test_sin_switch_files_and_height(tmp_path):
    from icetap.prims.sin import sin_switch
    from icetap.sca.row import row

    library = Library()
    switch = sin_switch(library)
    files = gds.write_cells(library.layout, tmp_path)
    assert all(path.stat().st_size < CELL_FILE_LIMIT for path in files)
    assert switch.bbox().height() <= row(Library()).bbox().height()


# WRITE-CHAIN STAGE
def test_chain_stage_fits_the_cell_pitch():
    from icetap.netlist import mos_count
    from icetap.prims.chain_stage import PORTS, chain_stage

    library = Library()
    stage = chain_stage(library)
    assert mos_count(stage.circuit) == 25
    assert stage.bbox().width() <= 9040
    assert {port.name for port in stage.ports} == set(PORTS)
    box = stage.bbox()
    din, dout = stage.port("DIN").box, stage.port("DOUT").box
    assert (din.left, dout.right) == (box.left, box.right)
    assert (din.bottom, din.top) == (dout.bottom, dout.top)
    assert stage.port("W").box.top == box.top
