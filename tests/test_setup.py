import os
import shutil
import subprocess

import pytest

from lipsq import cosim, spice

TOOLS = ["ngspice", "openvaf", "signoff", "verilator", "iverilog", "vvp", "g++", "make"]


def check_tools(path, **environment):
    make = shutil.which("make")
    assert make, "make is not on the PATH"
    done = subprocess.run([make, "-s", "check-tools"], cwd=spice.ROOT, capture_output=True, text=True,
                          env={**os.environ, "PATH": str(path), **environment})
    return done.returncode, done.stderr


def tool_folder(tmp_path, left_out):
    """A PATH folder with links to every tool but those left out."""
    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in TOOLS:
        if tool not in left_out:
            found = shutil.which(tool)
            assert found, f"{tool} is not on the PATH"
            (folder / tool).symlink_to(found)
    return folder


def test_every_tool_found_passes(tmp_path):
    print("make check-tools with every tool")
    status, errors = check_tools(tool_folder(tmp_path, []))
    assert status == 0, errors


def test_missing_tools_are_named(tmp_path):
    print("make check-tools without openvaf and iverilog")
    status, errors = check_tools(tool_folder(tmp_path, ["openvaf", "iverilog"]))
    assert status != 0
    assert "missing openvaf iverilog" in errors


@pytest.mark.parametrize("value", ["", "nokit"])
def test_kit_root_without_asap7_fails(tmp_path, value):
    status, errors = check_tools(tool_folder(tmp_path, []), PDK_ROOT=str(tmp_path / value) if value else "")
    assert status != 0
    assert "PDK_ROOT" in errors


def test_requirements_are_pinned():
    lines = (spice.ROOT / "requirements.txt").read_text().split()
    names = sorted(line.split("==")[0] for line in lines)
    assert names == ["matplotlib", "numpy", "pytest", "scipy"]
    assert all(line.count("==") == 1 and line.split("==")[1] for line in lines)


def test_reset_testbench_without_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(OSError):
        cosim.run_icarus(spice.ROOT / "rtl" / "tb" / "lipsq_ctrl_tb.sv", tmp_path / "run")
