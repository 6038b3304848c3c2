"""Block benches at the crossing corners."""

import math
import re
import tomllib
from pathlib import Path

from lipsq import spice

ROW_FILES = (spice.ROOT / "signoff" / "lipsq.limits.toml", spice.ROOT / "signoff" / "lipsq.toml")
FOLDER = spice.ROOT / "build" / "crossings"

# bench scripts, the crossings each runs at and what makes its figures
BENCHES = {
    "ring": {"script": "ring", "run": "ring bench, schematic"},
    "quadrature": {"script": "quadrature", "run": "quadrature bench, 20 mismatch seeds, schematic"},
    "detector": {"script": "pdvi_skew", "run": "pdvi skew and leakage bench, schematic"},
    "model": {"script": "model", "run": "model bench, model fitted to the schematic",
              "corners": ("ss_fast_passives", "ff_slow_passives")},
}

# figures of each bench, and the figure of a row that judges the same quantity
# The detector bench prints the same current spread that the model bench
# passes on as model.ip_spread_pct, so that row judges both.
FIGURES = {
    "ring": ["f_low_ghz", "f_high_ghz", "overlap_min_pct", "fine_min_pct", "df_dvctrl_sign",
             "f_low_extremes_ghz", "f_high_extremes_ghz", "temperature_drift_pct", "hold_margin_pct",
             "start_failures", "bias_settle_pct", "preset_error_mv"],
    "quadrature": ["error_max_deg", "error_3sigma_deg", "duty_error_max_pct"],
    "detector": ["ip_spread_pct", "td_ps", "inner_slope_ua_per_ps", "inner_to_outer", "kpd_a_per_rad",
                 "power_uw", "leakage_with_preset_na", "leakage_with_preset_125c_na"],
    "model": ["bandwidth_min_mhz", "bandwidth_max_mhz", "phase_margin_min_deg", "supply_step_error_deg",
              "ip_spread_pct", "ringsrc_noise_dbc", "jitter_rms_ps", "lock_time_us",
              "monitor_alarm_windows", "monitor_false_alarms"],
}
JUDGED_AS = {("detector", "ip_spread_pct"): "model.ip_spread_pct"}

# limits of the plan for block figures that no row judges
PLAN = {
    ("ring", "fine_min_pct"): {"min": 12.0, "unit": "%"},
    ("ring", "df_dvctrl_sign"): {"min": 1},
    ("ring", "preset_error_mv"): {"max": 1.0, "unit": "mV", "magnitude": True},
    ("detector", "td_ps"): {"min": 0.0, "unit": "ps"},
    ("detector", "power_uw"): {"max": 100.0, "unit": "uW"},
    ("detector", "leakage_with_preset_na"): {"max": 14.0, "unit": "nA"},
    ("detector", "leakage_with_preset_125c_na"): {"max": 14.0, "unit": "nA"},
}

# CPU time that each bench prints
CPU_FIGURES = {"ring": "bench_cpu_s", "quadrature": "bench_cpu_s", "detector": "cpu_s", "model": "bench_cpu_s"}

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (.*)$")
FAILURE_LINE = re.compile(r"^(\w+) bench failed: (.*)$")


def crossing_corners():
    with open(spice.CROSSINGS, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def corners_of(bench):
    return list(BENCHES[bench].get("corners", crossing_corners()))


def runs(folder=FOLDER):
    """Every (bench, corner, log path) of the crossing runs, in table order."""
    return [(bench, corner, Path(folder) / corner / bench / "command.log")
            for bench in BENCHES for corner in corners_of(bench)]


def parse_log(text):
    """Figures and the failure message of one bench's log.

    A figure line whose value is not one finite number raises ValueError. A
    figure printed twice with different values is kept as None, because some
    benches print an unjudged figure of the same name in two places.
    """
    figures, failure = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        found = FAILURE_LINE.match(line)
        if found:
            failure = found.group(2).strip()
            continue
        found = FIGURE_LINE.match(line)
        if not found:
            continue
        name, value = found.groups()
        try:
            value = float(value)
        except ValueError:
            raise ValueError(f"line {number} is garbled: {line!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"line {number} is not a finite figure: {line!r}")
        figures[name] = None if name in figures and figures[name] != value else value

    # take a traceback's last line where the bench printed no failure line
    lines = [line for line in text.splitlines() if line.strip()]
    if failure is None and any(line.startswith("Traceback") for line in lines):
        failure = lines[-1].strip()
    return figures, failure


def spec_rows(paths=ROW_FILES):
    found = []
    for path in paths:
        with open(path, "rb") as handle:
            found += tomllib.load(handle).get("spec", [])
    return found


def row_applies(row, corner, corners):
    """True where a row judges a crossing: it names no corners, or the crossing
    shares process, supply and temperature with one it names."""
    if "corners" not in row:
        return True
    keys = ("process", "vdd", "temp")
    return any(all(corners[name][key] == corners[corner][key] for key in keys)
               for name in row["corners"] if name in corners)


def limits_of(bench, figure, corner, rows, corners):
    """Limits that judge a figure at a crossing: (source, min, max, unit, stretch, magnitude)."""
    judged_as = JUDGED_AS.get((bench, figure), f"{bench}.{figure}")
    found = [{"source": f"row {row['name']}", "min": row.get("min"), "max": row.get("max"),
              "unit": row.get("unit", ""), "stretch": bool(row.get("stretch")), "magnitude": False}
             for row in rows if row["figure"] == judged_as and row_applies(row, corner, corners)]
    plan = PLAN.get((bench, figure))
    if plan and not found:
        found.append({"source": "plan", "min": plan.get("min"), "max": plan.get("max"),
                      "unit": plan.get("unit", ""), "stretch": False, "magnitude": plan.get("magnitude", False)})
    return found


def limit_text(limit):
    unit = f" {limit['unit']}" if limit["unit"] else ""
    magnitude = "magnitude " if limit["magnitude"] else ""
    if limit["min"] is not None and limit["max"] is not None:
        text = f"{magnitude}{limit['min']} to {limit['max']}{unit}"
    elif limit["min"] is not None:
        text = f"{magnitude}at least {limit['min']}{unit}"
    else:
        text = f"{magnitude}at most {limit['max']}{unit}"
    return f"{text} ({limit['source']}{', stretch' if limit['stretch'] else ''})"


def meets(value, limit):
    value = abs(value) if limit["magnitude"] else value
    if limit["min"] is not None and value < limit["min"]:
        return False
    return not (limit["max"] is not None and value > limit["max"])


def verdict(value, limit):
    word = "met" if meets(value, limit) else "missed"
    return f"{word} (stretch)" if limit["stretch"] else word


def read_run(path):
    """Figures and failure of one run's log, or the reason it gave none."""
    try:
        return parse_log(Path(path).read_text()) + (None,)
    except FileNotFoundError:
        return {}, None, "no log"
    except ValueError as error:
        return {}, None, f"{path}: {error}"


def table(folder=FOLDER, rows=None, corners=None):
    """Lines of the table as lists of cells, the CPU seconds a run, and whether every figure was found."""
    rows = spec_rows() if rows is None else rows
    corners = spice.corners() if corners is None else corners
    lines, cpu, complete = [], {}, True
    for bench, corner, path in runs(folder):
        figures, failure, problem = read_run(path)
        cpu[bench, corner] = figures.get(CPU_FIGURES[bench])
        for figure in FIGURES[bench]:
            limits = limits_of(bench, figure, corner, rows, corners) or [None]
            for limit in limits:
                shown = limit_text(limit) if limit else "none"
                if figures.get(figure) is None:
                    complete = False
                    if problem or figure not in figures:
                        reason = problem or (f"bench failed: {failure}" if failure else "figure missing")
                    else:
                        reason = "printed twice with different values"
                    lines.append([bench, figure, corner, "no figure", shown, reason])
                    continue
                judged = verdict(figures[figure], limit) if limit else "reported"
                lines.append([bench, figure, corner, f"{figures[figure] or 0.0:.6g}", shown, judged])
    return lines, cpu, complete


HEADER = ["Bench", "Figure", "Corner", "Value", "Limit", "Judged"]


def text_table(lines):
    widths = [max(len(cells[k]) for cells in [HEADER, *lines]) for k in range(len(HEADER))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
            for cells in [HEADER, *lines]]


def rst_table(lines, title="Block benches at the crossing corners"):
    out = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [HEADER, *lines]:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return out
