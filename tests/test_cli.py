import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from icetap.cli import main

ROOT = Path(__file__).resolve().parents[1]


def run(*args):
    """Exit status of the command line, as the shell would see it."""
    try:
        main([str(a) for a in args])
    except SystemExit as done:
        if done.code is None:
            return 0
        return done.code if isinstance(done.code, int) else 1
    return 0


def snapshot(folder):
    return {path.relative_to(folder): path.read_bytes() for path in folder.rglob("*") if path.is_file()}


@pytest.fixture(scope="module")
def good_build(tmp_path_factory):
    out = tmp_path_factory.mktemp("good") / "cell"
    assert run("build", "cell", "--out", out) == 0
    assert run("merge", out / "cells", "sca_cell", out / "sca_cell.gds") == 0
    return out


@pytest.fixture
def build_copy(good_build, tmp_path):
    return Path(shutil.copytree(good_build, tmp_path / "cell"))


# BUILD
def test_build_writes_cells_and_netlist(tmp_path):
    out = tmp_path / "cell"
    done = subprocess.run([sys.executable, "-m", "icetap.cli", "build", "cell", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert (out / "cells" / "sca_cell.gds").is_file()
    assert len(list((out / "cells").glob("*.gds"))) > 1
    assert ".subckt sca_cell INB X VC RDB W R VSS" in (out / "sca_cell.spice").read_text()


def test_garbled_capacitance_writes_nothing(tmp_path):
    assert run("build", "cell", "--cap", "100x", "--out", tmp_path / "cell") != 0
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("cap, reason, unit", [("1f", "smallest", "fF"), ("10p", "largest", "pF")])
def test_undrawable_capacitance_keeps_last_build(build_copy, cap, reason, unit):
    before = snapshot(build_copy)
    done = subprocess.run([sys.executable, "-m", "icetap.cli", "build", "cell", "--cap", cap,
                           "--out", str(build_copy)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)

    assert done.returncode != 0
    assert unit in done.stderr and reason in done.stderr
    assert snapshot(build_copy) == before
    assert [path.name for path in build_copy.parent.iterdir()] == ["cell"]


def test_chain_builds_every_cell_under_the_size_limit(tmp_path):
    out = tmp_path / "chain"
    assert run("build", "chain", "--out", out) == 0
    names = {path.stem for path in (out / "cells").glob("*.gds")}
    assert {"sca_chain8", "chain_stage", "chain_head", "chain_tail", "starved_inv"} <= names
    assert ".subckt sca_chain8 WSTART WEND W0 W1 W2 W3 W4 W5 W6 W7 ISTARVE VC VH VDD VSS" in (
        out / "sca_chain8.spice").read_text()
    assert run("merge", out / "cells", "sca_chain8", out / "sca_chain8.gds") == 0
    assert run("check", out, "--layout-only") == 0


def test_chain_refuses_a_capacitance(tmp_path):
    assert run("build", "chain", "--cap", "100f", "--out", tmp_path / "chain") != 0
    assert list(tmp_path.iterdir()) == []


def test_prims_refuse_a_capacitance(tmp_path):
    assert run("build", "prims", "--cap", "50f", "--out", tmp_path / "prims") != 0
    assert list(tmp_path.iterdir()) == []


# CHECK
def test_check_passes_on_good_build(good_build, capsys):
    assert run("check", good_build, "--layout-only") == 0
    assert "PASS" in capsys.readouterr().out


def test_check_fails_on_garbage_cell(build_copy, capsys):
    bad = build_copy / "cells" / "cut_cont.gds"
    bad.write_bytes(b"not a stream file" * 20)

    assert run("check", build_copy, "--layout-only") == 1
    report = capsys.readouterr().out.splitlines()
    assert len(report) == 2 and "cut_cont.gds" in report[0] and "FAIL" in report[1]


def test_full_check_is_refused(good_build):
    assert run("check", good_build) != 0


# MERGE
def test_merge_of_empty_folder_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    assert run("merge", tmp_path / "cells", "sca_cell", tmp_path / "sca_cell.gds") != 0
    assert not (tmp_path / "sca_cell.gds").exists()


# DEVICE COUNTS
# The read driver holds 27 MOS devices and the memory cell 2 (doc/channel.md), so a column of
# the row holds 29, and the row 16 of each plus the two control-line drivers and two switches.
def test_row_build_prints_its_device_counts(tmp_path, capsys):
    assert run("build", "row", "--out", tmp_path / "row") == 0
    printed = capsys.readouterr().out
    assert "sca_row16: 520 MOS devices, 29 in one cell column (C0 sca_cell, D0 read_driver)" in printed


def test_chain_build_prints_its_device_counts(tmp_path, capsys):
    assert run("build", "chain", "--out", tmp_path / "chain") == 0
    assert "sca_chain8: 240 MOS devices, 25 in one cell column (XS0 chain_stage)" in capsys.readouterr().out


def test_column_of_a_missing_instance_fails():
    from icetap.cli import devices
    from icetap.netlist import Circuit
    with pytest.raises(ValueError, match="no instances C0, D0"):
        devices(Circuit("empty", ["A"]), ("C0", "D0"))
