import os
import subprocess
import sys

import pytest

from lipsq import spice


def test_clean_log_passes():
    spice.check_log("Warning: singular matrix:  check node x\nNo. of Data Rows : 6051\n")


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.86e-08",
    "run simulation(s) aborted",
    "Error: The operating point could not be simulated successfully.",
    "Error: unknown subckt: xpll lipsq_pll",
])
def test_abort_lines_fail(line):
    with pytest.raises(spice.SpiceError):
        spice.check_log("Note: Starting dynamic gmin stepping\n" + line + "\n")


def test_header_of_each_corner():
    text = spice.header("ss")
    assert "7nm_SS.pm" in text
    assert ".temp 125" in text
    assert ".param vdd=0.665" in text
    assert ".param rscale=1.2" in text
    with pytest.raises(KeyError):
        spice.header("nokit")


def test_missing_model_library_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="bsimcmg.osdi"):
        spice.write_spiceinit(tmp_path)


@pytest.mark.parametrize("value", [None, ""])
def test_missing_kit_root_names_pdk_root(tmp_path, monkeypatch, value):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    for use in (lambda: spice.header("tt"), lambda: spice.write_spiceinit(tmp_path),
                lambda: spice.run_timed("Empty\n.end\n", tmp_path / "run")):
        with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
            use()
    assert not (tmp_path / "run" / "deck.log").exists()


def test_modules_import_without_pdk_root():
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    modules = sorted(f"lipsq.{path.stem}" for path in (spice.ROOT / "lipsq").glob("*.py") if path.stem != "__init__")
    command = [sys.executable, "-c", f"import {', '.join(modules)}"]
    subprocess.run(command, cwd=spice.ROOT, env=environment, check=True)


def test_kit_root_follows_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert spice.osdi_library() == tmp_path / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    assert f".include {tmp_path / 'asap7' / 'models' / 'ngspice' / '7nm_FF.pm'}" in spice.header("ff")


def test_signoff_header_takes_another_temperature(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n.param vdd=0.7\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert spice.header("tt") == header.read_text()
    assert ".temp -40\n" in spice.header("tt", temperature=-40)
    assert ".temp 25" not in spice.header("tt", temperature=-40)
    header.write_text("* tt\n.param vdd=0.7\n")
    with pytest.raises(spice.SpiceError):
        spice.header("tt", temperature=-40)


def test_crossing_corner_header():
    text = spice.header("ss_cold")
    assert "7nm_SS.pm" in text
    assert ".temp -40" in text
    assert ".param vdd=0.665" in text
    assert ".param cscale=1.2" in text
    assert "ss_cold" not in spice.signoff_corners()
    assert spice.signoff_corners() == ["tt", "ss", "ff"]


def test_shunted_deck_raises_the_shunts_once():
    text = "Deck\n.option method=trap rshunt=1e12 klu\n.end\n"
    assert "rshunt=1e9 " in spice.shunted(text)
    with pytest.raises(spice.SpiceError):
        spice.shunted("Deck\n.end\n")
