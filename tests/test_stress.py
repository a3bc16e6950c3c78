import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from icetap.stress import LIMITS, StressError, check, devices, main, read_raw, report

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "stress"


def place(folder, deck, **bias):
    """Copy a deck to FOLDER/run.sp with the kit stand-ins and a .param line per bias value."""
    shutil.copy(CASES / deck, folder / "run.sp")
    shutil.copy(CASES / "dummies.spice", folder)
    (folder / "bias.spice").write_text("".join(f".param {name}={value}\n" for name, value in bias.items()))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return folder


def simulate(folder, deck, **bias):
    place(folder, deck, **bias)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0 and (folder / "stress.raw").is_file(), result.stdout + result.stderr
    return folder


def failure(folder, capsys):
    """Exit status and message of the check on a run that cannot be judged."""
    status = main([str(folder)])
    return status, capsys.readouterr().err


# LIMITS
# Terminals left as None take the value under test, at the limit of the class plus or minus 10 mV.
AT_LIMIT = [
    pytest.param("nmos.sp", "oxide", "gate to source", dict(vd=1.0, vg=None, vs=0, vb=0), id="nmos-gs"),
    pytest.param("nmos.sp", "oxide", "gate to drain", dict(vd=0, vg=None, vs=1.0, vb=0), id="nmos-gd"),
    pytest.param("pmos.sp", "oxide", "gate to source", dict(vd=1.0, vg=0, vs=None, vb=None), id="pmos-gs"),
    pytest.param("pmos.sp", "oxide", "gate to drain", dict(vd=None, vg=0, vs=1.0, vb=1.0), id="pmos-gd"),
    pytest.param("nmos.sp", "channel", "drain to source", dict(vd=None, vg=1.0, vs=0, vb=0), id="nmos-ds"),
    pytest.param("pmos.sp", "channel", "drain to source", dict(vd=0, vg=0.3, vs=None, vb=None), id="pmos-ds"),
    pytest.param("nmos.sp", "junction", "drain to body", dict(vd=None, vg=2.66, vs=2.0, vb=0), id="nmos-db"),
    pytest.param("pmos.sp", "junction", "source to body", dict(vd=0.5, vg=-0.7, vs=0, vb=None), id="pmos-sb"),
]


@pytest.mark.parametrize("margin, status", [(0.01, 1), (-0.01, 0)], ids=["over", "under"])
@pytest.mark.parametrize("deck, kind, pair, bias", AT_LIMIT)
def test_one_device_at_the_limit(tmp_path, deck, kind, pair, bias, margin, status):
    value = round(LIMITS[kind] + margin, 2)
    simulate(tmp_path, deck, **{name: value if level is None else level for name, level in bias.items()})

    worst = check(tmp_path)
    assert worst[kind].value == pytest.approx(value)
    assert (worst[kind].device, worst[kind].pair) == ("xm", pair)
    assert report(worst)[1] == status


@pytest.mark.parametrize("diffusion, status", [(1.0, 1), (0.2, 0)], ids=["off", "formed"])
def test_gate_to_body_counts_only_while_the_channel_is_off(tmp_path, diffusion, status):
    simulate(tmp_path, "nmos.sp", vd=diffusion, vg=1.40, vs=diffusion, vb=0)

    worst = check(tmp_path)
    if status:
        assert worst["oxide"].pair == "gate to body" and worst["oxide"].value == pytest.approx(1.40)
    else:
        assert worst["oxide"].pair == "gate to source" and worst["oxide"].value == pytest.approx(1.20)
    assert report(worst)[1] == status


# WORST DEVICE
@pytest.mark.parametrize("ga, gb, name, start", [(1.25, 1.1, "xa", 1.2e-9), (1.1, 1.25, "xb", 3.2e-9)])
def test_larger_of_two_devices_is_named(tmp_path, ga, gb, name, start):
    simulate(tmp_path, "pair.sp", ga=ga, gb=gb)

    worst = check(tmp_path)["oxide"]
    assert worst.value == pytest.approx(1.25)
    assert worst.device == name
    assert start - 1e-12 <= worst.time <= start + 0.8e-9


def test_device_two_levels_down_has_full_node_names(tmp_path):
    simulate(tmp_path, "hierarchy.sp")

    [device] = devices(tmp_path / "run.sp")
    assert device.name == "xtop.xleaf.xm"
    assert device.kind == "nmos"
    assert device.nodes == ("out", "in", "xtop.xleaf.mid", "0")
    assert check(tmp_path)["oxide"].value == pytest.approx(1.1)


def test_m_line_with_kit_model_is_judged(tmp_path):
    (tmp_path / "run.sp").write_text("m line\nm1 d g s vdd sg13_lv_pmos w=1u l=0.13u\n.end\n")
    assert [(device.name, device.kind) for device in devices(tmp_path / "run.sp")] == [("m1", "pmos")]


# RUNS THAT CANNOT BE JUDGED
def test_missing_deck(tmp_path, capsys):
    status, message = failure(tmp_path, capsys)
    assert status == 2 and "run.sp" in message


def test_missing_raw_file(tmp_path, capsys):
    place(tmp_path, "nmos.sp")
    status, message = failure(tmp_path, capsys)
    assert status == 2 and "stress.raw" in message


def test_garbled_raw_file(tmp_path, capsys):
    place(tmp_path, "nmos.sp")
    (tmp_path / "stress.raw").write_bytes(bytes(range(256)) * 8)
    status, message = failure(tmp_path, capsys)
    assert status == 2 and "stress.raw" in message


@pytest.mark.parametrize("spoil, complaint", [
    (lambda data: data[:-8], "points"),
    (lambda data: data.replace(b"Flags: real", b"Flags: complex"), "complex"),
    (lambda data: data.replace(b"Binary:", b"Values:"), "Binary"),
])
def test_spoiled_raw_file_is_refused(tmp_path, spoil, complaint):
    raw = simulate(tmp_path, "nmos.sp", vd=0, vg=1.0, vs=0, vb=0) / "stress.raw"
    raw.write_bytes(spoil(raw.read_bytes()))
    with pytest.raises(StressError, match=complaint):
        read_raw(raw)


def test_raw_file_without_a_terminal_vector(tmp_path, capsys):
    simulate(tmp_path, "saved_gate.sp")
    status, message = failure(tmp_path, capsys)
    assert status == 2
    assert "v(d)" in message and "v(s)" in message and "v(g)" not in message


def test_undefined_subcircuit(tmp_path, capsys):
    place(tmp_path, "undefined.sp")
    status, message = failure(tmp_path, capsys)
    assert status == 2 and "sg13_hv_nmos" in message


def test_deck_without_a_device(tmp_path, capsys):
    simulate(tmp_path, "no_device.sp")
    status, message = failure(tmp_path, capsys)
    assert status == 2 and "no sg13_lv_nmos or sg13_lv_pmos device" in message


@pytest.mark.parametrize("line, complaint", [
    (".include absent.spice", "absent.spice"),
    ("9x d g s b sg13_lv_nmos", "cannot read"),
    ("n1 d g s b psp103", "cannot read"),
])
def test_deck_line_that_cannot_be_read(tmp_path, line, complaint):
    (tmp_path / "run.sp").write_text(f"broken deck\nxm d g s b sg13_lv_nmos\n{line}\n.end\n")
    with pytest.raises(StressError, match=complaint):
        devices(tmp_path / "run.sp")


# COMMAND LINE
@pytest.mark.parametrize("gate, status, verdict", [(1.33, 1, "FAIL"), (1.2, 0, "PASS")])
def test_command_line(tmp_path, gate, status, verdict):
    simulate(tmp_path, "nmos.sp", vd=0.5, vg=gate, vs=0, vb=0)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "icetap.stress"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)

    lines = result.stdout.splitlines()
    assert result.returncode == status, result.stderr
    assert re.fullmatch(r"stress_oxide_v = \d+\.\d{4}", lines[0])
    assert re.fullmatch(r"stress_channel_v = \d+\.\d{4}", lines[1])
    assert re.fullmatch(r"stress_junction_v = \d+\.\d{4}", lines[2])
    assert lines[0] == f"stress_oxide_v = {gate:.4f}"
    assert all("=" not in line for line in lines[3:6])
    assert lines[-1] == f"stress: {verdict}"


@pytest.mark.parametrize("gate, verdict", [(1.33, "FAIL"), (1.2, "PASS")])
def test_post_script_prints_figures_and_exits_zero(tmp_path, capsys, gate, verdict):
    simulate(tmp_path, "nmos.sp", vd=0.5, vg=gate, vs=0, vb=0)

    assert main(["--figures", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"stress_oxide_v = {gate:.4f}" and lines[-1] == f"stress: {verdict}"


def test_post_script_still_fails_when_it_cannot_judge(tmp_path, capsys):
    place(tmp_path, "nmos.sp", vd=0.5, vg=1.2, vs=0, vb=0)

    assert main(["--figures", str(tmp_path)]) == 2
