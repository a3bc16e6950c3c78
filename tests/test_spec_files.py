import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SIGNOFF = ROOT / "signoff"


def corners(path):
    return tomllib.loads(path.read_text())["corner"]


def test_own_corners_equal_the_locked_ones():
    assert corners(SIGNOFF / "corners.toml") == corners(SIGNOFF / "sca16.limits.toml")
    assert corners(SIGNOFF / "corners.toml") == corners(SIGNOFF / "sca64.limits.toml")


def test_locked_configurations_include_their_limits():
    for name in ("sca16", "sca64", "sram8t"):
        config = tomllib.loads((SIGNOFF / f"{name}.toml").read_text())
        assert config["include"] == f"signoff/{name}.limits.toml"


def test_pending_rows_have_reasons():
    for line in (SIGNOFF / "pending").read_text().splitlines():
        key, _, reason = line.strip().partition(" ")
        assert key.count(":") >= 1, line
        assert len(reason.split()) >= 3, line
