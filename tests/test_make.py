import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOLS = ["signoff", "ngspice", "magic", "netgen", "klayout"]


def make_tools(tmp_path, leave_out=None, pdk_root=None):
    """make tools with PATH holding only make, the shell and the EDA tools kept."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for tool in ["make", "sh", "test"] + TOOLS:
        found = shutil.which(tool)
        assert found, f"{tool} is not on this machine's PATH"
        if tool != leave_out:
            (bin_dir / tool).symlink_to(found)
    environment = dict(os.environ, PATH=str(bin_dir))
    if pdk_root is not None:
        environment["PDK_ROOT"] = pdk_root
    return subprocess.run(["make", "--no-print-directory", "tools"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_all_tools_present(tmp_path):
    done = make_tools(tmp_path)
    assert done.returncode == 0, done.stderr


@pytest.mark.parametrize("tool", TOOLS)
def test_missing_tool_is_named(tmp_path, tool):
    done = make_tools(tmp_path, leave_out=tool)
    assert done.returncode != 0
    assert f"{tool} is not on PATH" in done.stderr


def test_wrong_kit_root_is_named(tmp_path):
    done = make_tools(tmp_path, pdk_root=str(tmp_path / "nokit"))
    assert done.returncode != 0
    assert "no IHP SG13G2 kit under PDK_ROOT" in done.stderr
