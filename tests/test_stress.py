import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from icetap.stress import (HOLD, LIMITS, RATING, StressError, check, device_excursions, devices, excursions,
                           held_levels, main, read_raw, report)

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

    judged = check(tmp_path)
    assert judged[kind].held.value == pytest.approx(value)
    assert judged[kind].peak.value == pytest.approx(value)
    assert (judged[kind].held.device, judged[kind].held.pair) == ("xm", pair)
    assert report(judged)[1] == status


@pytest.mark.parametrize("diffusion, status", [(1.0, 1), (0.2, 0)], ids=["off", "formed"])
def test_gate_to_body_counts_only_while_the_channel_is_off(tmp_path, diffusion, status):
    simulate(tmp_path, "nmos.sp", vd=diffusion, vg=1.40, vs=diffusion, vb=0)

    held = check(tmp_path)["oxide"].held
    if status:
        assert held.pair == "gate to body" and held.value == pytest.approx(1.40)
    else:
        assert held.pair == "gate to source" and held.value == pytest.approx(1.20)
    assert report(check(tmp_path))[1] == status


# WORST DEVICE
@pytest.mark.parametrize("ga, gb, name, start", [(1.25, 1.1, "xa", 1.2e-9), (1.1, 1.25, "xb", 3.2e-9)])
def test_larger_of_two_devices_is_named(tmp_path, ga, gb, name, start):
    simulate(tmp_path, "pair.sp", ga=ga, gb=gb)

    held = check(tmp_path)["oxide"].held
    assert held.value == pytest.approx(1.25)
    assert held.device == name
    assert start - 1e-12 <= held.time <= start + 0.8e-9


def test_device_two_levels_down_has_full_node_names(tmp_path):
    simulate(tmp_path, "hierarchy.sp")

    [device] = devices(tmp_path / "run.sp")
    assert device.name == "xtop.xleaf.xm"
    assert device.kind == "nmos"
    assert device.nodes == ("out", "in", "xtop.xleaf.mid", "0")
    assert check(tmp_path)["oxide"].held.value == pytest.approx(1.1)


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
    assert [line.split(" = ")[0] for line in lines[3:9]] == [
        "peak_oxide_v", "peak_channel_v", "peak_junction_v", "over_oxide_ps", "over_channel_ps", "over_junction_ps"]
    assert all("=" not in line for line in lines[9:])
    assert lines[-1].startswith(f"stress: {verdict}")


@pytest.mark.parametrize("gate, verdict", [(1.33, "FAIL"), (1.2, "PASS")])
def test_post_script_prints_figures_and_exits_zero(tmp_path, capsys, gate, verdict):
    simulate(tmp_path, "nmos.sp", vd=0.5, vg=gate, vs=0, vb=0)

    assert main(["--figures", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"stress_oxide_v = {gate:.4f}" and lines[-1].startswith(f"stress: {verdict}")


def test_post_script_still_fails_when_it_cannot_judge(tmp_path, capsys):
    place(tmp_path, "nmos.sp", vd=0.5, vg=1.2, vs=0, vb=0)

    assert main(["--figures", str(tmp_path)]) == 2


# DRAWN WAVEFORMS
# Node voltages are drawn as piecewise-linear waveforms and written straight into a binary raw
# file, so that an excursion has exactly the length and height a case asks for.
EDGE = 1e-12
END = 2e-9


def pulse(level, start, width, edge=EDGE):
    """Corners of a trapezoid from 0 up to level, flat for width between its two edges."""
    return [(0.0, 0.0), (start, 0.0), (start + edge, level), (start + edge + width, level),
            (start + 2 * edge + width, 0.0)]


def write_raw(path, time, vectors):
    names = ["time", *vectors]
    lines = ["Title: drawn waveforms", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Binary:")
    values = np.column_stack([time, *vectors.values()]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\n").encode() + values.tobytes())


def draw(folder, devices, nodes, end=END):
    """A run folder with NMOS devices {name: 'd g s b'} and node waveforms {node: corners}.
    Nodes that are not drawn stay at 0 V."""
    deck = ["drawn waveforms"] + [f"{name} {terminals} sg13_lv_nmos w=1u l=0.13u" for name, terminals in devices.items()]
    (folder / "run.sp").write_text("\n".join(deck + [".end", ""]))
    corners = {node: corners + [(end, corners[-1][1])] for node, corners in nodes.items()}
    time = np.unique(np.concatenate([[0.0, end]] + [[t for t, _ in points] for points in corners.values()]))
    time = time[time <= end]
    used = {net for terminals in devices.values() for net in terminals.split()} - {"0"}
    vectors = {}
    for node in sorted(used):
        points = corners.get(node, [(0.0, 0.0), (end, 0.0)])
        vectors[f"v({node})"] = np.interp(time, [t for t, _ in points], [v for _, v in points])
    write_raw(folder / "stress.raw", time, vectors)
    return folder


ONE_GATE = {"xm": "0 g 0 0"}


@pytest.mark.parametrize("width, status", [(101e-12, 1), (99e-12, 0)], ids=["101ps", "99ps"])
def test_excursion_counts_only_past_100_ps(tmp_path, width, status):
    draw(tmp_path, ONE_GATE, {"g": pulse(1.33, 0.5e-9, width)})

    judged = check(tmp_path)["oxide"]
    assert report(check(tmp_path))[1] == status
    assert judged.peak.value == pytest.approx(1.33)
    assert judged.over.value == pytest.approx(width, abs=0.1e-12)
    assert (judged.held.value > LIMITS["oxide"]) == bool(status)
    if status:
        assert judged.held.value == pytest.approx(1.33)
        assert judged.held.device == "xm" and judged.held.pair in ("gate to source", "gate to drain")


@pytest.mark.parametrize("terminals, nodes, kind", [
    ("0 g 0 0", lambda level: {"g": pulse(level, 0.5e-9, 10e-12)}, "oxide"),
    ("d g 0 0", lambda level: {"d": pulse(level, 0.5e-9, 10e-12), "g": pulse(level / 2, 0.5e-9, 10e-12)}, "channel"),
], ids=["oxide", "channel"])
@pytest.mark.parametrize("level, status", [(1.66, 1), (1.64, 0)], ids=["1.66V", "1.64V"])
def test_short_spike_against_the_rating(tmp_path, terminals, nodes, kind, level, status):
    draw(tmp_path, {"xm": terminals}, nodes(level))

    judged = check(tmp_path)
    assert judged[kind].peak.value == pytest.approx(level)
    assert judged[kind].held.value < LIMITS[kind]
    assert report(judged)[1] == status
    assert (f"{kind} peak" in report(judged)[0][-1]) == bool(status)


def test_channel_spike_leaves_the_oxide_under_the_rating(tmp_path):
    draw(tmp_path, {"xm": "d g 0 0"}, {"d": pulse(1.66, 0.5e-9, 10e-12), "g": pulse(0.83, 0.5e-9, 10e-12)})
    assert check(tmp_path)["oxide"].peak.value == pytest.approx(0.83)


# Device xa gets the first waveform set and xb the second, then the other way round.
@pytest.mark.parametrize("swap", [False, True], ids=["a-first", "b-first"])
def test_larger_excursions_name_their_devices(tmp_path, swap):
    held_high = pulse(1.40, 0.3e-9, 200e-12)          # higher, held long
    held_long = pulse(1.36, 0.8e-9, 400e-12)          # lower, held longer
    spike = pulse(1.55, 0.3e-9, 10e-12)                # highest, short
    names = ("xb", "xa", "xc") if swap else ("xa", "xb", "xc")
    devices = {name: f"0 {name}_g 0 0" for name in names}
    draw(tmp_path, devices, {f"{names[0]}_g": held_high, f"{names[1]}_g": held_long, f"{names[2]}_g": spike})

    judged = check(tmp_path)["oxide"]
    assert (judged.held.device, judged.held.value) == (names[0], pytest.approx(1.40))
    assert (judged.peak.device, judged.peak.value) == (names[2], pytest.approx(1.55))
    assert judged.over.device == names[1]
    assert judged.over.value == pytest.approx(400e-12, abs=0.1e-12)


def test_two_short_excursions_with_a_dip_between_them(tmp_path):
    corners = [(0.0, 0.0), (0.5e-9, 0.0), (0.501e-9, 1.40), (0.561e-9, 1.40), (0.563e-9, 1.30),
               (0.565e-9, 1.40), (0.625e-9, 1.40), (0.626e-9, 0.0)]
    draw(tmp_path, ONE_GATE, {"g": corners})

    judged = check(tmp_path)
    found = device_excursions(tmp_path, "xm", "gate to source", LIMITS["oxide"])
    # Each from its crossing of 1.32 V on the 1 ps rise to the crossing on the 2 ps dip
    assert [end - start for start, end in found] == [pytest.approx(61.657e-12, abs=0.01e-12)] * 2
    assert judged["oxide"].over.value == pytest.approx(61.657e-12, abs=0.01e-12)
    assert judged["oxide"].held.value < LIMITS["oxide"]
    assert report(judged)[1] == 0


@pytest.mark.parametrize("lasted, status", [(101e-12, 1), (99e-12, 0)], ids=["101ps", "99ps"])
def test_excursion_open_at_the_end_counts_for_its_time(tmp_path, lasted, status):
    end = 1e-9
    draw(tmp_path, ONE_GATE, {"g": [(0.0, 0.0), (end - lasted - EDGE, 0.0), (end - lasted, 1.33)]}, end=end)

    judged = check(tmp_path)["oxide"]
    assert judged.over.value == pytest.approx(lasted, abs=0.1e-12)
    assert (judged.held.value > LIMITS["oxide"]) == bool(status)
    assert report(check(tmp_path))[1] == status


def test_excursion_open_at_the_start_counts_from_the_first_point(tmp_path):
    draw(tmp_path, ONE_GATE, {"g": [(0.0, 1.40), (150e-12, 1.40), (151e-12, 0.0)]})
    judged = check(tmp_path)["oxide"]
    assert judged.over.value == pytest.approx(150e-12, abs=0.1e-12)
    assert judged.held.value == pytest.approx(1.40)


def test_junction_held_against_its_own_limit(tmp_path):
    draw(tmp_path, {"xm": "d 0 0 0"}, {"d": pulse(2.65, 0.5e-9, 150e-12)})
    judged = check(tmp_path)
    assert judged["junction"].held.value == pytest.approx(2.65)
    assert "junction held" in report(judged)[0][-1]


def test_held_level_is_exact_between_time_points():
    # A triangle from 0 at 0 to 2 V at 1 ns and back to 0 at 2 ns keeps 1.9 V for 100 ps,
    # a level that lies between the time points.
    time = np.array([0.0, 1e-9, 2e-9])
    values, when = held_levels(time, np.array([[0.0, 2.0, 0.0]]))
    assert values[0] == pytest.approx(1.9)
    assert when[0] == pytest.approx(0.95e-9)


def test_held_level_matches_a_fine_search():
    generator = np.random.default_rng(5)
    time = np.cumsum(generator.uniform(1e-12, 40e-12, 200))
    rows = generator.uniform(0.0, 1.5, (6, 200))
    values, _ = held_levels(time, rows)

    # The search on a 0.01 ps grid can be off by the steepest slope times its step.
    step = 0.01e-12
    fine = np.arange(time[0], time[-1], step)
    span = int(round(HOLD / step))
    for row, value in zip(rows, values):
        level = np.interp(fine, time, row)
        windows = np.lib.stride_tricks.sliding_window_view(level, span + 1).min(axis=1)
        slope = np.max(np.abs(np.diff(row) / np.diff(time)))
        assert windows.max() == pytest.approx(value, abs=slope * step)


def test_excursions_cut_at_the_run_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert excursions(time, np.array([2.0, 0.0, 0.0, 2.0]), 1.0) == [(0.0, 0.5), (2.5, 3.0)]
    assert excursions(time, np.zeros(4), 1.0) == []


def test_unknown_probe_device_fails(tmp_path):
    draw(tmp_path, ONE_GATE, {"g": pulse(1.33, 0.5e-9, 50e-12)})
    with pytest.raises(StressError, match="no device xq"):
        device_excursions(tmp_path, "xq", "gate to source", 1.32)
    with pytest.raises(StressError, match="no terminal pair"):
        device_excursions(tmp_path, "xm", "gate to well", 1.32)


# DRAWN RUNS THAT CANNOT BE JUDGED
def test_empty_raw_file(tmp_path, capsys):
    draw(tmp_path, ONE_GATE, {"g": pulse(1.0, 0.5e-9, 50e-12)})
    (tmp_path / "stress.raw").write_bytes(b"")
    status, message = failure(tmp_path, capsys)
    assert status == 2 and "stress.raw" in message


def test_truncated_drawn_raw_file(tmp_path, capsys):
    draw(tmp_path, ONE_GATE, {"g": pulse(1.0, 0.5e-9, 50e-12)})
    raw = tmp_path / "stress.raw"
    raw.write_bytes(raw.read_bytes()[:-20])
    status, message = failure(tmp_path, capsys)
    assert status == 2 and "points" in message


def test_raw_file_without_a_time_vector(tmp_path, capsys):
    (tmp_path / "run.sp").write_text("no time\nxm 0 g 0 0 sg13_lv_nmos\n.end\n")
    write_raw(tmp_path / "stress.raw", np.array([0.0, 1.0]), {})
    data = (tmp_path / "stress.raw").read_bytes().replace(b"\t0\ttime\ttime", b"\t0\tv(g)\tvoltage")
    (tmp_path / "stress.raw").write_bytes(data)
    status, message = failure(tmp_path, capsys)
    assert status == 2 and "not time" in message


def test_missing_drawn_node(tmp_path, capsys):
    draw(tmp_path, ONE_GATE, {"g": pulse(1.0, 0.5e-9, 50e-12)})
    (tmp_path / "run.sp").write_text("one more device\nxm 0 g 0 0 sg13_lv_nmos\nxn 0 h 0 0 sg13_lv_nmos\n.end\n")
    status, message = failure(tmp_path, capsys)
    assert status == 2 and "v(h)" in message and "xn gate" in message


def test_time_running_backwards(tmp_path, capsys):
    (tmp_path / "run.sp").write_text("backwards\nxm 0 g 0 0 sg13_lv_nmos\n.end\n")
    write_raw(tmp_path / "stress.raw", np.array([0.0, 2e-9, 1e-9]), {"v(g)": np.zeros(3)})
    status, message = failure(tmp_path, capsys)
    assert status == 2 and "time vector" in message


def test_run_shorter_than_the_hold_time(tmp_path, capsys):
    draw(tmp_path, ONE_GATE, {"g": [(0.0, 1.4)]}, end=50e-12)
    status, message = failure(tmp_path, capsys)
    assert status == 2 and "shorter" in message


def test_rating_is_the_kits(tmp_path):
    assert RATING == 1.65


# SECOND ROUTE
# ngspice's own crossings of one chain device's gate-to-source voltage against the check's
# excursions of that device, on the extracted chain at fast_cold.
GATE, SOURCE = "xchain.xxs0_bn", "xchain.xxs0_m2"


@pytest.fixture(scope="module")
def overshoot_run(tmp_path_factory):
    built = subprocess.run(["make", "cell", "chain"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert built.returncode == 0, built.stdout + built.stderr
    out = tmp_path_factory.mktemp("overshoot")
    run = subprocess.run(["signoff", "sim", "signoff/sca_chain.toml", "overshoot", "--corner", "fast_cold",
                          "--samples", "0", "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert run.returncode == 0, run.stdout + run.stderr
    printed = {name: float(value) for name, value in re.findall(r"\b(\w+_over_ps)=([-+0-9.eE]+)", run.stdout)}
    assert set(printed) == {"first_over_ps", "second_over_ps"}, run.stdout
    folder = out / "spec" / "overshoot" / "fast_cold"
    [device] = [entry.name for entry in devices(folder / "run.sp")
                if entry.kind == "nmos" and entry.nodes[1:3] == (GATE, SOURCE)]
    found = device_excursions(folder, device, "gate to source", LIMITS["oxide"])
    return [printed["first_over_ps"], printed["second_over_ps"]], [(end - start) * 1e12 for start, end in found]


def test_excursion_time_matches_ngspice(overshoot_run):
    measured, checked = overshoot_run
    assert len(checked) == 2
    assert checked == [pytest.approx(value, rel=0.02) for value in measured]


@pytest.mark.parametrize("scale", [2, 0.5])
def test_scaled_excursion_time_is_caught(overshoot_run, scale):
    measured, checked = overshoot_run
    assert [scale * value for value in checked] != [pytest.approx(value, rel=0.02) for value in measured]
