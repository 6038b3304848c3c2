"""Crossing table tests."""

import shutil
from pathlib import Path

import pytest

from benches import crossings as script
from lipsq import crossings, spice

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / f"crossings_{name}.log").read_text()


def fill(folder, logs=None):
    """Folder with a case log at every crossing run."""
    logs = logs or {}
    for bench, corner, path in crossings.runs(folder):
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / f"crossings_{logs.get((bench, corner), bench)}.log", path)


def line_of(lines, bench, figure, corner, source=None):
    found = [line for line in lines if line[:3] == [bench, figure, corner] and (source is None or source in line[4])]
    assert len(found) == 1, found
    return found[0]


def test_log_gives_its_figures():
    figures, failure = crossings.parse_log(case("ring"))
    assert figures["f_low_ghz"] == 1.5806
    assert figures["hold_margin_pct"] == -0.866
    assert figures["df_dvctrl_sign"] == 1
    assert "band" not in figures and failure is None


def test_failure_and_traceback_are_kept():
    figures, failure = crossings.parse_log(case("failed"))
    assert failure == "5.0 GHz needs VCTRL 0.172 V, outside the control window"
    assert figures == {"delvtrand_nmos_error_pct": 0.01}
    assert crossings.parse_log(case("traceback")) == ({}, "KeyError: 'band'")


def test_garbled_lines_fail():
    with pytest.raises(ValueError, match="line 3"):
        crossings.parse_log(case("garbled"))
    with pytest.raises(ValueError):
        crossings.parse_log("f_low_ghz = nan\n")
    assert crossings.parse_log("f_low_ghz = 3.9\nf_low_ghz = 4.1\n") == ({"f_low_ghz": None}, None)
    assert crossings.parse_log("f_low_ghz = 3.9\nf_low_ghz = 3.9\n") == ({"f_low_ghz": 3.9}, None)


def test_limits_judge_both_sides():
    upper = {"source": "row range_low", "min": None, "max": 4.0, "unit": "GHz", "stretch": False, "magnitude": False}
    lower = dict(upper, min=5.0, max=None)
    assert crossings.verdict(3.9, upper) == "met"
    assert crossings.verdict(4.1, upper) == "missed"
    assert crossings.verdict(5.1, lower) == "met"
    assert crossings.verdict(4.9, lower) == "missed"
    magnitude = dict(upper, max=1.0, magnitude=True)
    assert crossings.verdict(-1.5, magnitude) == "missed"
    assert crossings.verdict(-0.5, magnitude) == "met"
    assert crossings.verdict(4.1, dict(upper, stretch=True)) == "missed (stretch)"


def test_rows_for_named_corners_reach_only_their_crossings():
    corners = spice.corners()
    row = {"name": "jitter", "figure": "model.jitter_rms_ps", "max": 4.0, "corners": ["ss"]}
    assert crossings.row_applies(row, "ss_fast_passives", corners)
    assert not crossings.row_applies(row, "ss_cold", corners)
    assert not crossings.row_applies(row, "ff_slow_passives", corners)
    assert crossings.row_applies({"name": "range_low", "figure": "ring.f_low_ghz", "max": 4.0}, "ff_hot", corners)


def test_table_judges_known_figures(tmp_path):
    fill(tmp_path)
    lines, cpu, complete = crossings.table(tmp_path)
    assert complete
    assert line_of(lines, "ring", "f_low_ghz", "ss_cold")[3:] == ["1.5806", "at most 4.0 GHz (row range_low)", "met"]
    assert line_of(lines, "ring", "f_high_ghz", "ff_hot")[-1] == "missed"
    assert line_of(lines, "ring", "hold_margin_pct", "ss_cold")[-1] == "missed"
    assert line_of(lines, "ring", "preset_error_mv", "ss_cold")[4:] == ["magnitude at most 1.0 mV (plan)", "missed"]
    assert line_of(lines, "detector", "ip_spread_pct", "ff_hot")[4:] == [
        "at most 10.0 % (row detector_current_spread)", "missed"]
    assert line_of(lines, "detector", "leakage_with_preset_125c_na", "ss_cold")[4:] == [
        "at most 14.0 nA (plan)", "missed"]
    assert line_of(lines, "detector", "inner_slope_ua_per_ps", "ss_cold")[4:] == ["none", "reported"]
    assert line_of(lines, "quadrature", "error_3sigma_deg", "ss_cold")[-1] == "missed (stretch)"
    assert line_of(lines, "model", "bandwidth_min_mhz", "ff_slow_passives")[-1] == "missed"
    assert line_of(lines, "model", "jitter_rms_ps", "ss_fast_passives", "(row jitter)")[-1] == "met"
    assert not [line for line in lines if line[2] == "ss_cold" and line[0] == "model"]
    assert cpu["detector", "ff_hot"] == pytest.approx(82.4733)


def test_missing_log_and_failed_bench_fail(tmp_path, capsys):
    fill(tmp_path, {("quadrature", "ff_hot"): "failed"})
    (tmp_path / "ss_cold" / "ring" / "command.log").unlink()
    lines, _, complete = crossings.table(tmp_path)
    assert not complete
    assert line_of(lines, "ring", "f_low_ghz", "ss_cold")[3::2] == ["no figure", "no log"]
    assert line_of(lines, "quadrature", "error_max_deg", "ff_hot")[-1] == (
        "bench failed: 5.0 GHz needs VCTRL 0.172 V, outside the control window")
    assert line_of(lines, "ring", "f_low_ghz", "ff_hot")[-1] == "met"
    assert script.main(["--folder", str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert "crossings table failed" in printed.err
    assert (tmp_path / "table.rst").read_text().count("no figure") == sum(line[3] == "no figure" for line in lines)


def test_garbled_log_gives_no_figure(tmp_path):
    fill(tmp_path, {("ring", "ff_hot_low"): "garbled"})
    lines, _, complete = crossings.table(tmp_path)
    assert not complete
    reason = line_of(lines, "ring", "f_low_ghz", "ff_hot_low")[-1]
    assert "garbled" in reason and "met" not in reason


def test_complete_folder_writes_the_rst_table(tmp_path, capsys):
    fill(tmp_path)
    assert script.main(["--folder", str(tmp_path)]) == 0
    text = (tmp_path / "table.rst").read_text().splitlines()
    assert text[0] == ".. list-table:: Block benches at the crossing corners"
    assert text[3:9] == ["   * - Bench", "     - Figure", "     - Corner", "     - Value", "     - Limit",
                         "     - Judged"]
    assert "   * - ring" in text
    assert "figures = " in capsys.readouterr().out


def test_figure_printed_twice_differently_is_no_figure(tmp_path):
    fill(tmp_path)
    path = tmp_path / "ff_hot" / "ring" / "command.log"
    path.write_text(path.read_text() + "f_low_ghz = 3.2\nkvco_ghz_per_v = 4.1\nkvco_ghz_per_v = 4.2\n")
    lines, _, complete = crossings.table(tmp_path)
    assert not complete
    assert line_of(lines, "ring", "f_low_ghz", "ff_hot")[3::2] == ["no figure", "printed twice with different values"]
    assert line_of(lines, "ring", "f_high_ghz", "ff_hot")[-1] == "missed"
