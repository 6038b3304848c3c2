import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "results_table.py"
SPEC = importlib.util.spec_from_file_location("results_table", SCRIPT)
results = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results)

ROWS = [
    {"name": "power", "figure": "loop.power_mw", "max": 20.0, "unit": "mW", "corners": ["tt"]},
    {"name": "range_low", "figure": "ring.f_low_ghz", "max": 4.0, "unit": "GHz"},
    {"name": "jitter_goal", "figure": "model.jitter_rms_ps", "max": 2.0, "stretch": True},
]


def test_table_places_each_corner_and_a_dash():
    values = {("power", "tt"): "3.27", ("range_low", "tt"): "2.10", ("range_low", "ss"): "1.53"}
    lines = results.table(ROWS, values)
    assert lines[0] == ("| power | at most 20.0 mW | 3.27 | - | - | 16.73 mW | "
                        "loop bench, transistor run of every block (schematic) |")
    assert lines[1] == "| range_low | at most 4.0 GHz | 2.10 | 1.53 | no figure | 1.9 GHz | ring bench, schematic |"
    assert len(lines) == 2


def test_values_need_their_columns(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npower,tt,3.27,mW,schematic\n")
    assert results.read_values(path) == {("power", "tt"): "3.27"}
    path.write_text("garbled\n1\n")
    with pytest.raises(ValueError):
        results.read_values(path)
    with pytest.raises(FileNotFoundError):
        results.read_values(tmp_path / "missing.csv")


def test_block_needs_its_markers():
    text = f"a\n{results.BEGIN}\nold\n{results.END}\nb\n"
    assert results.replace_block(text, ["new"]) == f"a\n{results.BEGIN}\nnew\n{results.END}\nb\n"
    with pytest.raises(ValueError):
        results.replace_block("no markers", ["new"])


def test_csv_has_the_same_cells(tmp_path):
    lines = results.table(ROWS, {("power", "tt"): "3.27"})
    results.write_csv(lines, tmp_path / "results.csv")
    text = (tmp_path / "results.csv").read_text().splitlines()
    assert text[0] == "Row,Limit,tt,ss,ff,Margin,Run"
    assert text[1].startswith("power,at most 20.0 mW,3.27,-,-,16.73 mW,")


def test_margin_takes_the_worse_corner_in_either_order():
    row = {"max": 2.0, "unit": "ps"}
    assert results.margin_of(row, [0.5, 1.5]) == "0.5 ps"
    assert results.margin_of(row, [1.5, 0.5]) == "0.5 ps"
    low = {"min": 6.0, "unit": "MHz"}
    assert results.margin_of(low, [5.81, 7.5]) == "-0.19 MHz"
    assert results.margin_of(low, [7.5, 5.81]) == "-0.19 MHz"


def test_doubled_column_takes_the_worse_corner_and_names_a_lacking_one():
    values = {("power", "tt"): "3.27", ("range_low", "tt"): "2.10", ("range_low", "ss"): "1.53",
              ("range_low", "ff"): "3.20"}
    doubled = {("power", "tt"): "3.31", ("range_low", "tt"): "2.20", ("range_low", "ss"): "1.60",
               ("range_low", "ff"): "4.10"}
    lines = results.table(ROWS, values, doubled)
    assert lines[0].startswith("| power | at most 20.0 mW | 3.27 | - | - | 16.73 mW | 16.69 mW | ")
    assert "| 0.8 GHz | -0.1 GHz | ring bench" in lines[1]

    # the worse corner first at wire 2
    doubled[("range_low", "tt")], doubled[("range_low", "ff")] = "4.10", "2.20"
    assert "| 0.8 GHz | -0.1 GHz | ring bench" in results.table(ROWS, values, doubled)[1]

    # a corner missing at wire 2 is named, never taken as met
    del doubled[("range_low", "ss")]
    assert "| 0.8 GHz | no figure at ss | ring bench" in results.table(ROWS, values, doubled)[1]
    assert "no figure at tt" in results.table(ROWS, values, {})[0]


def test_csv_of_the_doubled_column(tmp_path):
    lines = results.table(ROWS, {("power", "tt"): "3.27"}, {("power", "tt"): "3.31"})
    results.write_csv(lines, tmp_path / "results.csv", doubled=True)
    text = (tmp_path / "results.csv").read_text().splitlines()
    assert text[0] == "Row,Limit,tt,ss,ff,Margin,\"Margin, wires doubled\",Run"
    assert text[1].startswith("power,at most 20.0 mW,3.27,-,-,16.73 mW,16.69 mW,")


def test_spur_is_named_an_upper_bound():
    assert "upper bound" in results.run_of("loop.ref_spur_dbc")
    assert "upper bound" not in results.run_of("loop.power_mw")
