import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "wire_table.py"
SPEC = importlib.util.spec_from_file_location("wire_table", SCRIPT)
wires = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(wires)

CASES = Path(__file__).parent / "cases"
ROWS = {
    "range_low": {"name": "range_low", "figure": "ring.f_low_ghz", "max": 4.0, "unit": "GHz"},
    "range_high": {"name": "range_high", "figure": "ring.f_high_ghz", "min": 5.0, "unit": "GHz"},
    "bandwidth_high": {"name": "bandwidth_high", "figure": "model.bandwidth_max_mhz", "max": 10.0,
                       "unit": "MHz", "corners": ["tt"]},
    "reference_spur": {"name": "reference_spur", "figure": "loop.ref_spur_dbc", "max": -35.0,
                       "unit": "dBc", "corners": ["tt"]},
    "monitor_alarm": {"name": "monitor_alarm", "figure": "model.monitor_alarm_windows", "max": 2,
                      "corners": ["tt"]},
}
BENCHES = ["ring", "model", "loop"]
CORNERS = ["tt", "ss"]


def entries(single="wire_rows_single.csv", doubled="wire_rows_doubled.csv"):
    found = wires.compare(ROWS, wires.read_values(CASES / single, ROWS),
                          wires.read_values(CASES / doubled, ROWS), BENCHES, CORNERS)
    return {(entry["row"], entry["corner"]): entry for entry in found}


def test_margin_of_a_max_row_and_a_min_row():
    table = entries()
    # range_low at most 4.0 GHz: 3.2665 at wire 1, 3.1 at wire 2
    assert table["range_low", "tt"]["cells"][3:] == [
        "3.2665", "3.1", "0.7335 GHz (18.3 %)", "0.9 GHz (22.5 %)", "+0.1665 GHz (+4.2 %)", "met at both"]
    # range_high at least 5.0 GHz: 7.9387 at wire 1, 7.6 at wire 2
    assert table["range_high", "tt"]["cells"][5:8] == ["2.939 GHz (58.8 %)", "2.6 GHz (52.0 %)",
                                                       "-0.3387 GHz (-6.8 %)"]
    assert table["range_high", "tt"]["before"] == pytest.approx(2.9387)


def test_margin_turns_negative_at_wire_2():
    entry = entries()["range_high", "ss"]
    assert entry["after"] == pytest.approx(-0.05)
    assert entry["cells"][5:] == ["0.4476 GHz (9.0 %)", "-0.05 GHz (-1.0 %)", "-0.4976 GHz (-10.0 %)",
                                  "missed at wire 2"]


def test_worse_value_in_either_order():
    forward = entries()
    backward = entries("wire_rows_doubled.csv", "wire_rows_single.csv")
    assert forward["bandwidth_high", "tt"]["cells"][7] == "-0.389 MHz (-3.9 %)"
    assert backward["bandwidth_high", "tt"]["cells"][7] == "+0.389 MHz (+3.9 %)"
    assert forward["range_high", "ss"]["cells"][8] == "missed at wire 2"
    assert backward["range_high", "ss"]["cells"][8] == "met at wire 2 only"


def test_decibel_rows_and_counts_carry_no_share():
    table = entries()
    assert table["reference_spur", "tt"]["cells"][5:8] == ["14.88 dBc", "13.5 dBc", "-1.38 dBc"]
    assert table["monitor_alarm", "tt"]["cells"][5:8] == ["0.55", "0.55", "0"]


def test_rows_judged_at_one_corner_stay_at_it():
    table = entries()
    assert ("bandwidth_high", "ss") not in table
    assert len(table) == 7


def test_missing_row_fails():
    with pytest.raises(wires.TableError, match="range_high at ss"):
        entries(doubled="wire_rows_missing.csv")


def test_garbled_line_fails():
    with pytest.raises(wires.TableError, match="line 3 has 4 cells"):
        wires.read_values(CASES / "wire_rows_garbled.csv", ROWS)


def test_unknown_row_fails():
    with pytest.raises(wires.TableError, match="unknown row 'monitor_alarms'"):
        wires.read_values(CASES / "wire_rows_unknown.csv", ROWS)


def test_missing_file_and_bad_values_fail(tmp_path):
    with pytest.raises(wires.TableError, match="missing"):
        wires.read_values(tmp_path / "values.csv", ROWS)
    bad = {
        "heading": "row,where,value\nrange_low,tt,3.1\n",
        "number": "row,where,value,unit,netlist\nrange_low,tt,fast,GHz,schematic\n",
        "unit": "row,where,value,unit,netlist\nrange_low,tt,3100,MHz,schematic\n",
        "corner": "row,where,value,unit,netlist\nrange_low,hot,3.1,GHz,schematic\n",
        "twice": "row,where,value,unit,netlist\nrange_low,tt,3.1,GHz,schematic\nrange_low,tt,3.2,GHz,schematic\n",
        "nan": "row,where,value,unit,netlist\nrange_low,tt,nan,GHz,schematic\n",
    }
    for name, text in bad.items():
        path = tmp_path / f"{name}.csv"
        path.write_text(text)
        with pytest.raises(wires.TableError):
            wires.read_values(path, ROWS)


def test_wire_scale_follows_the_includes(tmp_path):
    assert wires.wire_of(CASES / "wire_run_single" / "quadrature" / "tt" / "header.spice") == 1.0
    assert wires.wire_of(CASES / "wire_run_doubled" / "quadrature" / "ss" / "header.spice") == 2.0
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    assert wires.wire_of(header) is None
    header.write_text(".param wire=1.0\n.include missing.sp\n")
    with pytest.raises(wires.TableError, match="missing"):
        wires.wire_of(header)


def test_generator_writes_the_table(tmp_path, capsys):
    output = tmp_path / "wires.rst"
    single = CASES / "wire_run_single" / "values.csv"
    doubled = CASES / "wire_run_doubled" / "values.csv"
    assert wires.main([str(single), str(doubled), str(output), "--benches", "quadrature", "--corners", "tt,ss"]) == 0
    text = output.read_text().splitlines()
    assert text[0].startswith(".. Generated by 'python3 doc/wire_table.py ")
    assert "tests/cases/wire_run_single/values.csv (wire 1)" in text[0]
    assert "tests/cases/wire_run_doubled/values.csv (wire 2)" in text[0]
    row = next(line for line in text if line.startswith("quadrature_error") and " tt " in line)
    assert row.split("  ")[-1].strip() == "met at both"
    assert "2.519 deg (63.0 %)" in row and "2.399 deg (60.0 %)" in row and "-0.1206 deg (-3.0 %)" in row
    duty = next(line for line in text if line.startswith("duty_cycle (stretch)") and " ss " in line)
    assert "1.162 %" in duty and "+0.0263 %" in duty
    assert "Rows of other benches are left out: range_low," in output.read_text()
    assert row in capsys.readouterr().out


def test_generator_refuses_swapped_or_repeated_runs(tmp_path, capsys):
    single = str(CASES / "wire_run_single" / "values.csv")
    doubled = str(CASES / "wire_run_doubled" / "values.csv")
    for pair in ((doubled, single), (single, single)):
        assert wires.main([*pair, str(tmp_path / "wires.rst"), "--benches", "quadrature", "--corners", "tt,ss"]) == 1
        assert "wire table failed:" in capsys.readouterr().out
    assert not (tmp_path / "wires.rst").exists()


def test_generator_fails_on_a_corner_the_runs_lack(tmp_path, capsys):
    single = str(CASES / "wire_run_single" / "values.csv")
    doubled = str(CASES / "wire_run_doubled" / "values.csv")
    assert wires.main([single, doubled, str(tmp_path / "wires.rst"), "--benches", "quadrature"]) == 1
    assert "quadrature_error at ff (wire 1)" in capsys.readouterr().out
