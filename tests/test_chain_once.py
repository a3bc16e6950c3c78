import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "chain_once.sp"

# Typical corner as signoff passes it to the deck
CORNER = {"vdd": 1.2, "vc": 0.7, "vh": 1.0, "vr": 0.58, "vb": 0.5, "vin_lo": 0.3,
          "istarve_min": 2.5e-6, "istarve_max": 20e-6, "interval_lo": 0.5e-9}
LINES = [f"W{k}" for k in range(8)] + ["WEND"]
WIDTH = 1.0                   # ns
EDGE = 0.05                   # ns


def once():
    """Start times in ns of each line's pulses in one clean pass, WEND last."""
    return {line: [2.0 + 0.4 * k] for k, line in enumerate(LINES)}


def source(line, starts, high, stuck=None, notch=None, spacing=None):
    """pwl of pulses starting at each time in STARTS (ns); STUCK rises and never falls; NOTCH dips
    to a fifth of the high level for 0.2 ns in the middle of the first pulse. With SPACING, an
    expression in ISTARVE, each start moves by the line's index times it."""
    points = [(0.0, 0.0)]
    for start in starts:
        end = start + WIDTH
        points += [(start, 0.0), (start + EDGE, high)]
        if notch is not None:
            middle = start + WIDTH / 2
            points += [(middle, high), (middle + EDGE, high / 5), (middle + 0.2, high / 5),
                       (middle + 0.2 + EDGE, high)]
        points += [(end, high), (end + EDGE, 0.0)]
    if stuck is not None:
        points += [(stuck, 0.0), (stuck + EDGE, high)]
    shift = f" + {LINES.index(line)} * ({spacing} - 0.4n)" if spacing else ""
    pairs = " ".join(f"{{{time}n{shift if time else ''}}} {level}" for time, level in points)
    return f"v{line.lower()} {line} VSS pwl({pairs})"


def stand_in(pulses, stuck=(), notch=(), spacing=None):
    """Subcircuits named as the bench's cells: the chain's lines from sources, the head's run
    node crossing half of VDD 225 ps after WSTART does, and a memory cell of one capacitor."""
    lines = []
    for line in LINES:
        high = CORNER["vdd"] if line == "WEND" else CORNER["vc"] + CORNER["vh"]
        lines.append(source(line, pulses[line], high, 8.0 if line in stuck else None,
                            True if line in notch else None, spacing))
    return "\n".join([
        ".subckt chain_head OUT VSS",
        "vrun run VSS pwl(0 0 1.25n 0 1.3n 1.2)",
        "rrun run OUT 1k",
        ".ends",
        ".subckt sca_chain8 WSTART WEND W0 W1 W2 W3 W4 W5 W6 W7 ISTARVE VC VH VDD VSS",
        "rbias ISTARVE VSS 10k",
        "xxh head_run VSS chain_head",
        *lines,
        ".ends",
        ".subckt sca_cell INB X VC RDB W R VSS",
        "ci INB X 100f",
        "rx X VC 1meg",
        ".ends",
    ])


def run_bench(tmp_path, pulses, **faults):
    deck = BENCH.read_text().splitlines()
    parameters = [".param " + " ".join(f"{name}={value}" for name, value in CORNER.items())]
    text = "\n".join([deck[0], *parameters, stand_in(pulses, **faults), *deck[1:]]) + "\n"
    (tmp_path / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE)}
    return figures, result.stdout + result.stderr


def test_one_clean_pass_counts_one_pulse_a_line(tmp_path):
    figures, log = run_bench(tmp_path, once())
    assert (figures["pulses_most"], figures["pulses_fewest"]) == (1, 1), log
    assert figures["wstart_to_run_ps"] == pytest.approx(225, abs=5), log


@pytest.mark.parametrize("line", ["W0", "W7", "WEND"])
def test_a_second_pulse_on_any_line_is_counted(tmp_path, line):
    pulses = once()
    pulses[line].append(pulses[line][0] + 4.0)
    figures, log = run_bench(tmp_path, pulses)
    assert (figures["pulses_most"], figures["pulses_fewest"]) == (2, 1), log


@pytest.mark.parametrize("line", ["W0", "WEND"])
def test_a_line_still_high_at_the_end_counts_no_pulse(tmp_path, line):
    pulses = once()
    pulses[line] = []
    figures, log = run_bench(tmp_path, pulses, stuck=(line,))
    assert figures["pulses_fewest"] == 0, log


def test_a_line_that_never_rises_counts_no_pulse(tmp_path):
    pulses = once()
    pulses["W4"] = []
    figures, log = run_bench(tmp_path, pulses)
    assert figures["pulses_fewest"] == 0, log
    assert "Error" in log


def test_a_notch_under_half_the_level_counts_as_two_pulses(tmp_path):
    figures, log = run_bench(tmp_path, once(), notch=("W3",))
    assert figures["pulses_most"] == 2, log


# With pulses spaced 0.1 ns + 3 ns uA / ISTARVE apart, the bench's fit must land on 7.5 uA
# and the interval_lo of 0.5 ns.
def test_third_run_lands_on_interval_lo(tmp_path):
    figures, log = run_bench(tmp_path, once(), spacing="(0.1n + 3e-15 / ist)")
    assert figures["istarve_mid_ua"] == pytest.approx(7.5, rel=1e-3), log
    assert figures["interval_at_mid_bias_ns"] == pytest.approx(0.5, rel=1e-3), log
    assert (figures["pulses_most"], figures["pulses_fewest"]) == (1, 1), log
