import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = sorted((ROOT / "signoff").glob("*.toml"))
FAULTS = [(config.name, fault["patch"]) for config in CONFIGS
          for fault in tomllib.loads(config.read_text()).get("fault", []) if "patch" in fault]


@pytest.mark.parametrize("config, patch", FAULTS)
def test_fault_patch_applies_to_the_tree(tmp_path, config, patch):
    text = (ROOT / patch).read_text()
    assert "deliberate test bug" in text.splitlines()[0].lower()
    for path in re.findall(r"^\+\+\+ b/(\S+)", text, flags=re.MULTILINE):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, tmp_path / path)
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(ROOT / patch)], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr


def test_every_listed_fault_is_found():
    assert ("sca_chain.toml", "tests/faults/mirror_ratio_halved.patch") in FAULTS
    assert ("sca_chain.toml", "tests/faults/head_set_by_wstart_alone.patch") in FAULTS
    assert ("sca_cell.toml", "tests/faults/venv_setup_removed.patch") in FAULTS
    assert ("sca_write.toml", "tests/faults/write_switch_on_input_plate.patch") in FAULTS
    assert ("sca_row.toml", "tests/faults/edge_dummy_deleted.patch") in FAULTS
    assert ("sca_row.toml", "tests/faults/guard_ring_deleted.patch") in FAULTS
