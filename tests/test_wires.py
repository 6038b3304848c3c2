import shutil
import subprocess
import sys

import pytest

from lipsq import spice, wires

CASES = spice.ROOT / "tests" / "cases"
CIRCUITS = sorted(str(path) for path in (spice.ROOT / "circuits").glob("*.sp"))
FAULT = spice.ROOT / "tests" / "faults" / "ring_tap_wire.patch"


def run(paths):
    lines = []
    status = wires.check_files([str(path) for path in paths], report=lines.append)
    return status, lines


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


BUFFER = """* Buffer
.subckt buffer VDD VSS IN OUT
Np1 mid IN VDD VDD pmos_lvt l=20n nfin=2
Nn1 mid IN VSS VSS nmos_lvt l=20n nfin=2
Np2 OUT mid VDD VDD pmos_lvt l=20n nfin=4
Nn2 OUT mid VSS VSS nmos_lvt l=20n nfin=4
{load}
.ends buffer
"""


def test_good_netlist_passes_with_its_count():
    status, lines = run([CASES / "wires_good.sp"])
    assert status == 0
    assert lines[0] == f"{CASES / 'wires_good.sp'}: 3 of 3 local nets loaded (buffer, pair)"
    assert lines[-1] == "wire loads: 3 nets, all loaded"


def test_missing_load_names_the_net():
    status, lines = run([CASES / "wires_missing.sp"])
    assert status == 1
    assert f"{CASES / 'wires_missing.sp'}: buffer net inner has no wire load" in lines
    assert not any("net mid" in line for line in lines)
    assert lines[-1] == "wire loads failed: 1 net with no load"


@pytest.mark.parametrize("name, words", [
    ("wires_garbled.sp", "Rseries needs two nodes and a value"),
    ("wires_unclosed.sp", ".subckt buffer is never closed"),
])
def test_broken_netlist_fails(name, words):
    status, lines = run([CASES / name])
    assert status == 1
    assert any(words in line for line in lines)
    assert lines[-1].startswith("wire loads failed: 1 netlist error")


@pytest.mark.parametrize("text, words", [
    (BUFFER.format(load="Cw1 mid VSS {0.15f*wire}").replace(".ends buffer", ".ends other"),
     ".ends other closes buffer"),
    (BUFFER.format(load="Cw1 mid VSS {0.15f*wire}\nL1 mid OUT 1n"), "unsupported element L1"),
    (BUFFER.format(load="Cw1 mid VSS {0.15f*wire}\n.include other.sp"), "unsupported statement"),
    (BUFFER.format(load=".subckt inner A B\n.ends inner"), ".subckt inside buffer"),
    (BUFFER.format(load="Cw1 mid VSS {0.15f*wire}\nCw1 OUT VSS {0.15f*wire}"), "defined twice"),
    (BUFFER.format(load="Cw1 mid VSS {0.15f*wire}") + "Cw9 mid VSS {0.15f*wire}\n",
     "outside a subcircuit"),
    (BUFFER.format(load="Cw1 mid VSS {0.15f*wire}") + BUFFER.format(load="Cw1 mid VSS {0.15f*wire}"),
     "also defined"),
    ("+ l=20n\n" + BUFFER.format(load="Cw1 mid VSS {0.15f*wire}"), "nothing to continue"),
])
def test_malformed_netlist_fails(tmp_path, text, words):
    status, lines = run([write(tmp_path, "buffer.sp", text)])
    assert status == 1
    assert any(words in line for line in lines), lines


def test_fault_below_is_reported_once(tmp_path):
    buffer = write(tmp_path, "buffer.sp", BUFFER.format(load="Cw1 mid VSS {0.3f*wire}"))
    level = write(tmp_path, "level.sp", "* Level\n.subckt level VDD VSS A B\n"
                  "Xbuffer VDD VSS A B buffer\n.ends level\n")
    status, lines = run([buffer, level])
    assert status == 1
    assert lines[-1] == "wire loads failed: 1 netlist error"


def test_empty_missing_and_subcircuit_free_files_fail(tmp_path):
    empty = write(tmp_path, "empty.sp", "\n  \n")
    comments = write(tmp_path, "comments.sp", "* Buffer notes\n* nothing here\n")
    devices = write(tmp_path, "devices.sp", "* Wire loads\nCw1 mid 0 {0.15f*wire}\n")
    for path in (empty, comments, devices, tmp_path / "absent.sp"):
        status, lines = run([path])
        assert status == 1, path
        assert lines[-1].startswith("wire loads failed"), path


def test_wire_parameter_include_passes_alone(tmp_path):
    include = write(tmp_path, "doubled.sp", "* Wire loads doubled\n.param wire=2.0\n")
    status, lines = run([include])
    assert status == 0
    assert lines[-1] == "wire loads: 0 nets, all loaded"
    other = write(tmp_path, "other.sp", "* Wire loads doubled\n.param wire=2.0 cscale=1.1\n")
    assert run([other])[0] == 1


@pytest.mark.parametrize("load", [
    "Cw1 mid VSS {0.15f}",
    "Cw1 mid VSS 0.15f",
    "Cw1 mid VDD {0.15f*wire}",
    "Cw1 mid VSS {0.1f*wire}",
    "Cw1 mid VSS {0.15f*wire*2}",
    "Cw1 mid VSS {0.15f*wire} m=2",
    "* wire load\nCw1 mid VSS {0.3f*wire}",
    "Cw1 mid VSS {0.15f*wire",
])
def test_wrong_load_fails(tmp_path, load):
    status, lines = run([write(tmp_path, "buffer.sp", BUFFER.format(load=load))])
    assert status == 1
    assert lines[-1].startswith("wire loads failed")


@pytest.mark.parametrize("load", [
    "Cw1 mid VSS {0.15f*wire}",
    "Cw1 VSS mid {0.15f*wire}",
    "Cw1 mid 0 { 0.15f * wire }",
    "* The net runs across the block.\nCw1 mid VSS {0.45f*wire}",
    "Cw1 mid VSS\n+ {0.15f*wire}",
])
def test_accepted_load_forms(tmp_path, load):
    status, lines = run([write(tmp_path, "buffer.sp", BUFFER.format(load=load))])
    assert status == 0, lines
    assert lines[-1] == "wire loads: 1 nets, all loaded"


def test_global_supply_is_no_local_net(tmp_path):
    text = BUFFER.format(load="Cw1 mid VSS {0.15f*wire}").replace("VDD VDD", "VDDA VDDA")
    assert run([write(tmp_path, "buffer.sp", text)])[0] == 1
    status, lines = run([write(tmp_path, "buffer.sp", ".global VDDA\n" + text)])
    assert status == 0, lines


def test_level_needs_the_blocks_it_uses(tmp_path):
    level = write(tmp_path, "level.sp", "* Level\n.subckt level VDD VSS A B\n"
                  "Xbuffer VDD VSS A B buffer\n.ends level\n")
    status, lines = run([level])
    assert status == 1
    assert any("no given file defines" in line for line in lines)
    buffer = write(tmp_path, "buffer.sp", BUFFER.format(load="Cw1 mid VSS {0.15f*wire}"))
    wrong = write(tmp_path, "wrong.sp", "* Level\n.subckt level VDD VSS A B\n"
                  "Xbuffer VDD VSS A buffer\n.ends level\n")
    assert run([buffer, wrong])[0] == 1
    assert run([buffer, level])[0] == 0


def test_port_load_counts_only_through_ground(tmp_path):
    # the block below loads its port to its VSS pin, which the level ties to a signal
    buffer = write(tmp_path, "buffer.sp", BUFFER.format(
        load="Cw1 mid VSS {0.15f*wire}\nCw2 OUT VSS {0.15f*wire}"))
    level = write(tmp_path, "level.sp", "* Level\n.subckt level VDD VSS A B\n"
                  "Xfirst VDD VSS A between buffer\nXsecond VDD between A B buffer\n"
                  "Xthird VDD floating A other buffer\n.ends level\n")
    status, lines = run([buffer, level])
    assert status == 1
    assert not any("net between has" in line for line in lines)
    assert any("level net other has no wire load" in line for line in lines)
    assert any("level net floating has no wire load" in line for line in lines)


def test_real_circuits_pass():
    status, lines = run(CIRCUITS)
    assert status == 0, "\n".join(lines)
    assert lines[-1].endswith("nets, all loaded")


def test_ring_tap_fault_fails_on_its_net(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(spice.ROOT / "circuits", copy / "circuits")
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=copy, check=True)
    status, lines = run(sorted((copy / "circuits").glob("*.sp")))
    assert status == 1
    assert [line for line in lines if "has no wire load" in line] == [
        f"{copy / 'circuits' / 'lipsq_pll.sp'}: lipsq_pll net p3 has no wire load "
        "(reaches ring P3, clkbuf IN)"]


def test_command_line_exit_status():
    command = [sys.executable, "-m", "lipsq.wires"]
    passed = subprocess.run(command + CIRCUITS, cwd=spice.ROOT, capture_output=True, text=True)
    assert passed.returncode == 0
    assert len(passed.stdout.splitlines()) == len(CIRCUITS) + 1
    failed = subprocess.run(command + [str(CASES / "wires_missing.sp")], cwd=spice.ROOT,
                            capture_output=True, text=True)
    assert failed.returncode == 1
    assert failed.stdout.splitlines()[-1] == "wire loads failed: 1 net with no load"
