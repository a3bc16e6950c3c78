import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from icetap import gds
from icetap.layout_rules import CELL_FILE_LIMIT
from icetap.prims import Canvas, Library
from icetap.prims.cmim import cmim_row, cmim_unit
from icetap.sca.row import probed, row
from icetap.tile import tile

ROOT = Path(__file__).resolve().parents[1]


def build(tmp_path, *arguments):
    out = tmp_path / "row"
    done = subprocess.run([sys.executable, "-m", "icetap.cli", "build", "row", *arguments, "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    return done, out


# COMMAND LINE
@pytest.mark.parametrize("cells", ["0", "-1", "2", "abc", "1.5", "1025"])
def test_bad_cell_count_stops_the_build(tmp_path, cells):
    done, out = build(tmp_path, "--cells", cells)
    assert done.returncode != 0
    assert "cells" in done.stderr
    assert not out.exists() and list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("cap, words", [("1f", "under the smallest"), ("20p", "over the largest"), ("ten", "not a number")])
def test_bad_capacitance_stops_the_build(tmp_path, cap, words):
    done, out = build(tmp_path, "--cells", "16", "--cap", cap)
    assert done.returncode != 0
    assert words in done.stderr
    assert not out.exists() and list(tmp_path.iterdir()) == []


def test_cells_only_for_the_row(tmp_path):
    done = subprocess.run([sys.executable, "-m", "icetap.cli", "build", "cell", "--cells", "16",
                           "--out", str(tmp_path / "cell")], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0 and "--cells" in done.stderr


# SIXTY-FOUR CELLS
def test_64_cell_row_files(tmp_path):
    done, out = build(tmp_path, "--cells", "64")
    assert done.returncode == 0, done.stderr
    files = sorted((out / "cells").glob("*.gds"))
    assert files and max(path.stat().st_size for path in files) < CELL_FILE_LIMIT
    merged = gds.merge(files, "sca_row64", tmp_path / "sca_row64.gds")
    layout = db.Layout()
    layout.read(str(merged))
    top = layout.cell("sca_row64")
    cells = [inst for inst in top.each_inst() if inst.cell.name == "sca_cell"]
    dummies = [inst for inst in top.each_inst() if inst.cell.name.startswith("mim_dummy")]
    drivers = [inst for inst in top.each_inst() if inst.cell.name.startswith("read_driver")]
    feedback = [inst for inst in top.each_inst() if inst.cell.name.startswith("mim_feedback")]
    assert len(cells) == 64 and len(dummies) == 2 and len(drivers) == 66 and len(feedback) == 1
    labels = {shape.text.string for layer in layout.layer_indexes()
              for shape in top.shapes(layer).each() if shape.is_text()}
    assert {"INB", "VC", "RDB", "AOUT", "VB", "VH", "RST", "SBUS_EN", "VDD", "VSS", "X0", "X32", "X63",
            "W0", "W63", "R0", "R63"} <= labels
    assert "X1" not in labels


# CIRCUITS
def test_row_circuit():
    library = Library()
    top = row(library, 5)
    circuit = top.circuit
    assert circuit.ports == ["INB", "VC", "RDB", "AOUT", "VB", "VH", "RST", "SBUS_EN",
                             *[f"W{k}" for k in range(5)], *[f"R{k}" for k in range(5)], "X0", "X2", "X4", "VDD", "VSS"]
    names = [inst.name for inst in circuit.instances]
    assert names == [f"C{k}" for k in range(5)] + ["CF", "DL", "DR"] + [f"D{k}" for k in range(5)] + \
        ["DRST", "DSBUS_EN", "SW"]
    lines = {inst.name: inst.nets[inst.circuit.ports.index("R")] for inst in circuit.instances if inst.name.startswith("C")
             and inst.name != "CF"}
    drives = {inst.name: inst.nets[inst.circuit.ports.index("L")] for inst in circuit.instances
              if inst.name.startswith("D") and inst.name not in ("DL", "DR")}
    assert [lines[f"C{k}"] for k in range(5)] == [drives[f"D{k}"] for k in range(5)]
    assert probed(5) == [0, 2, 4] and probed(16) == [0, 8, 15]


@pytest.mark.parametrize("cells", [2, 0, -3, 1025, 4.0, True, "16"])
def test_row_refuses_bad_count(cells):
    with pytest.raises(ValueError, match="cells"):
        row(Library(), cells)


def test_cmim_row_ports_and_devices():
    prim = cmim_row(Library(), 3, 20e-15)
    assert prim.circuit.ports == ["PLUS0", "PLUS1", "PLUS2", "MINUS", "VSS"]
    tied = [d for d in prim.circuit.devices if d.nets == ["VSS", "VSS"]]
    assert len(tied) == 2 and len(prim.circuit.devices) == 5


def test_cmim_row_without_dummies_has_no_tie():
    prim = cmim_row(Library(), 3, 20e-15, dummies=0)
    assert prim.circuit.ports == ["PLUS0", "PLUS1", "PLUS2", "MINUS"]


@pytest.mark.parametrize("n, dummies", [(0, 1), (-1, 1), (2.0, 1), (2, -1), (2, 1.5)])
def test_cmim_row_refuses_bad_input(n, dummies):
    with pytest.raises(ValueError, match="cmim_row"):
        cmim_row(Library(), n, 20e-15, dummies)


# TILER
def test_tile_abuts_footprints_and_mirrors():
    library = Library()
    unit = cmim_unit(library, 20e-15)
    canvas = Canvas(library, "tiled")
    placed = tile(canvas, [unit, unit, unit], mirrored=[False, False, True], join={"MINUS": "Metal5"})
    width = unit.footprint().width()
    assert [ports["MINUS"].box.left for ports in placed] == [0, width, 2 * width]
    assert canvas.cell.bbox().width() == 3 * width


def test_tile_refuses_a_join_it_cannot_make():
    library = Library()
    unit = cmim_unit(library, 20e-15)
    with pytest.raises(ValueError, match="no cell has a port VSS"):
        tile(Canvas(library, "a"), [unit, unit], join={"VSS": "Metal1"})
    with pytest.raises(ValueError, match="mirror flags"):
        tile(Canvas(library, "b"), [unit, unit], mirrored=[False])
