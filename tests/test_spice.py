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
    monkeypatch.setattr(spice, "OSDI", tmp_path / "absent.osdi")
    with pytest.raises(spice.SpiceError):
        spice.write_spiceinit(tmp_path)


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
