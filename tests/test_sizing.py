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
