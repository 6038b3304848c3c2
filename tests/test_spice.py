import re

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


DIVIDER_DECK = """Divider for the run cache
V1 a 0 0.7
R1 a b 1k
R2 b 0 {r2}
.control
op
print v(b)
.endc
.end
"""


def divider_volts(text):
    found = re.search(r"^v\(b\)\s*=\s*(\S+)", text, re.MULTILINE)
    assert found, text
    return float(found.group(1))


@pytest.mark.ngspice
def test_cached_run_gives_the_same_outputs_without_running(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "CACHE", tmp_path / "cache")
    deck = DIVIDER_DECK.replace("{r2}", "3k")
    text, _ = spice.run_timed(deck, tmp_path / "first", cache=True)
    assert divider_volts(text) == pytest.approx(0.525, rel=1e-6)
    # a comment changes nothing that ngspice computes, so it finds the entry
    again, cpu = spice.run_timed("* another bench\n" + deck, tmp_path / "second", cache=True)
    assert cpu == 0.0
    assert divider_volts(again) == pytest.approx(0.525, rel=1e-6)
    assert (tmp_path / "second" / "deck.log").is_file()


@pytest.mark.ngspice
def test_changed_deck_is_run_again(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "CACHE", tmp_path / "cache")
    spice.run_timed(DIVIDER_DECK.replace("{r2}", "3k"), tmp_path / "first", cache=True)
    text, _ = spice.run_timed(DIVIDER_DECK.replace("{r2}", "1k"), tmp_path / "second", cache=True)
    assert divider_volts(text) == pytest.approx(0.35, rel=1e-6)
    assert len([path for path in (tmp_path / "cache").iterdir() if path.is_dir()]) == 2


@pytest.mark.ngspice
def test_garbled_entry_is_run_again(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "CACHE", tmp_path / "cache")
    deck = DIVIDER_DECK.replace("{r2}", "3k")
    spice.run_timed(deck, tmp_path / "first", cache=True)
    key = spice.deck_key(deck, "deck")
    (tmp_path / "cache" / key / "deck.log").unlink()
    text, _ = spice.run_timed(deck, tmp_path / "second", cache=True)
    assert divider_volts(text) == pytest.approx(0.525, rel=1e-6)
    assert (tmp_path / "cache" / key / "deck.log").is_file()
    (tmp_path / "cache" / key / "meta.json").write_text("{not json")
    text, _ = spice.run_timed(deck, tmp_path / "third", cache=True)
    assert divider_volts(text) == pytest.approx(0.525, rel=1e-6)


def test_key_follows_included_file(tmp_path):
    model = tmp_path / "model.inc"
    model.write_text(".param r2=3k\n")
    deck = f"Divider\n.include {model}\nV1 a 0 1\nR1 a 0 {{r2}}\n.end\n"
    first = spice.deck_key(deck, "deck")
    model.write_text(".param r2=1k\n")
    assert spice.deck_key(deck, "deck") != first
    model.unlink()
    with pytest.raises(spice.SpiceError):
        spice.deck_key(deck, "deck")


@pytest.mark.parametrize("line", [
    '.model ctrl d_cosim simulation="lib.so"',
    "Vpwl a 0 pwl file=wave.txt",
    ".include",
])
def test_deck_with_an_outside_file_is_not_cached(line):
    with pytest.raises(spice.SpiceError):
        spice.deck_key(f"Title\n{line}\n.end\n", "deck")


def test_crossing_corner_header():
    text = spice.header("ss_cold")
    assert "7nm_SS.pm" in text
    assert ".temp -40" in text
    assert ".param vdd=0.665" in text
    assert ".param cscale=1.2" in text
    assert "ss_cold" not in spice.signoff_corners()
    assert spice.signoff_corners() == ["tt", "ss", "ff"]


TWO_CELLS = """Two cells
.subckt used a b
R1 a b {r}
.ends used
.subckt spare a b
R1 a b 1k
.ends spare
X1 n1 0 used r=2k
V1 n1 0 1
.end
"""


def test_key_leaves_out_a_cell_that_nothing_instantiates():
    first = spice.deck_key(TWO_CELLS, "deck")
    assert spice.deck_key(TWO_CELLS.replace("R1 a b 1k", "R1 a b 5k"), "deck") == first
    assert spice.deck_key(TWO_CELLS.replace("R1 a b {r}", "R1 a b {2*r}"), "deck") != first
    assert spice.deck_key(TWO_CELLS.replace("r=2k", "r=3k"), "deck") != first
    # a continuation line belongs to its instance
    continued = TWO_CELLS.replace("X1 n1 0 used r=2k", "X1 n1 0\n+ used r=2k")
    changed = continued.replace("R1 a b 1k", "R1 a b 5k")
    assert spice.deck_key(changed, "deck") == spice.deck_key(continued, "deck")


def test_key_keeps_a_cell_reached_through_another():
    deck = TWO_CELLS.replace("R1 a b {r}", "X2 a b spare")
    first = spice.deck_key(deck, "deck")
    assert spice.deck_key(deck.replace("R1 a b 1k", "R1 a b 5k"), "deck") != first


@pytest.mark.parametrize("change", [
    ("X1 n1 0 used r=2k", "X1 n1 0 absent"),
    (".ends used", ""),
])
def test_key_of_an_odd_deck_keeps_every_cell(change):
    deck = TWO_CELLS.replace(*change)
    assert spice.deck_key(deck.replace("R1 a b 1k", "R1 a b 5k"), "deck") != spice.deck_key(deck, "deck")


def test_key_of_an_include_follows_its_content_not_its_place(tmp_path):
    for name in ("one", "two"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "wires.sp").write_text(".param wire=1.0\n")
    deck = "Divider\n.include {}\nV1 a 0 1\nR1 a 0 1k\n.end\n"
    assert spice.deck_key(deck.format(tmp_path / "one" / "wires.sp"), "deck") == \
        spice.deck_key(deck.format(tmp_path / "two" / "wires.sp"), "deck")


def test_shunted_deck_raises_the_shunts_once():
    text = "Deck\n.option method=trap rshunt=1e12 klu\n.end\n"
    assert "rshunt=1e9 " in spice.shunted(text)
    with pytest.raises(spice.SpiceError):
        spice.shunted("Deck\n.end\n")
