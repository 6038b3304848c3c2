"""Detector measurements."""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lipsq import spice

# IPB and INB come from unit diodes (l=40n, 4 fins, as in ringsrc) fed at the
# replica current, not from ringsrc itself, so the figures belong to the
# detectors alone. Ip = IRING/M is 13 uA in the plan.
IP_UA = 13.0
LEVELS = {"low": 0.20, "mid": 0.325, "high": 0.45}
INNER_SKEWS_PS = (-6, -3, 0, 3, 6)
OUTER_SKEWS_PS = (40, 300, 700)
END_SKEWS_PS = (40, 300)
OUTER_FROM_PS = 40.0
WARM_CYCLES = 1
SETTLE_FC = 0.02
SETTLE_RELATIVE = 0.01
MAX_STEP = "1p"
LEAKAGE_TEMPERATURE = 125
LEAKAGE_LIMIT_NA = 10.0
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def sweep_skews(inner, outer):
    """Skews of the measured cycles in run order, a lock cycle last."""
    return sorted({0, *inner, *outer, *(-skew for skew in outer)}) + [0]


def fit_line(x, y):
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def fit_outer(skews_ps, currents_ua, outer_from_ps=OUTER_FROM_PS):
    """Branch slopes in uA/ps, td and offset in ps from the skews beyond +/-outer_from_ps."""
    skews = np.asarray(skews_ps, dtype=float)
    currents = np.asarray(currents_ua, dtype=float)
    if skews.ndim != 1 or skews.shape != currents.shape:
        raise ValueError("skews and currents must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(currents))):
        raise ValueError("skews and currents must be finite")
    if len(np.unique(skews)) != len(skews):
        raise ValueError("skews must not repeat")

    # fit each outer branch
    lagging = skews >= outer_from_ps
    leading = skews <= -outer_from_ps
    if lagging.sum() < 2 or leading.sum() < 2:
        raise ValueError(f"need two or more skews beyond +/-{outer_from_ps} ps on each side")
    slope_up, intercept_up = fit_line(skews[lagging], currents[lagging])
    slope_dn, intercept_dn = fit_line(skews[leading], currents[leading])
    if slope_up <= 0 or slope_dn <= 0:
        raise ValueError("outer slopes are not positive, so UP and DN are swapped or missing")

    # take td from where the outer lines cross zero
    crossing_up = -intercept_up / slope_up
    crossing_dn = -intercept_dn / slope_dn
    td = (crossing_dn - crossing_up) / 2
    if td <= 0:
        raise ValueError(f"outer lines give td = {td:.2f} ps, a dead zone")
    return {
        "slope_outer": (slope_up + slope_dn) / 2,
        "slope_up": slope_up,
        "slope_dn": slope_dn,
        "td": td,
        "offset": (crossing_up + crossing_dn) / 2,
    }


def fit_characteristic(skews_ps, currents_ua, outer_from_ps=OUTER_FROM_PS):
    """Slopes in uA/ps and td in ps of a mean current against REF-to-I skew."""
    fit = fit_outer(skews_ps, currents_ua, outer_from_ps)
    skews = np.asarray(skews_ps, dtype=float)
    currents = np.asarray(currents_ua, dtype=float)

    # fit the inner line within +/-td/2
    inner = np.abs(skews) <= fit["td"] / 2
    if inner.sum() < 3:
        raise ValueError(f"need three or more skews within +/-{fit['td'] / 2:.1f} ps")
    fit["slope_inner"], _ = fit_line(skews[inner], currents[inner])
    return fit


def spread_percent(values, reference):
    """Peak-to-peak spread of values in percent of the reference."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("need two or more finite values")
    if not np.isfinite(reference) or reference == 0:
        raise ValueError("reference must be finite and nonzero")
    return float(100 * (values.max() - values.min()) / abs(reference))


def read_measures(log_text, names):
    """Values of the named .meas results in an ngspice log."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*({NUMBER})(?:\s|$)", log_text, re.MULTILINE)
        if len(found) != 1:
            raise spice.SpiceError(f"measurement {name} missing, failed or repeated")
        values[name] = float(found[0])
    return values


def gain_per_radian(slope_ua_per_ps, reference_hz):
    """Mean current per radian of reference phase, in A/rad, from a slope in uA/ps."""
    if not (math.isfinite(slope_ua_per_ps) and reference_hz > 0):
        raise ValueError("slope must be finite and the reference positive")
    return slope_ua_per_ps * 1e-6 / 1e-12 / (2 * math.pi * reference_hz)


def clock_pwl(name, node, edges, vdd="{vdd}", edge_ps=20):
    """PWL source falling at each (fall, rise) pair of times in ps, high at rest."""
    points = [(0.0, vdd)]
    last = 0.0
    for fall, rise in edges:
        if fall - edge_ps <= last or rise <= fall + edge_ps:
            raise ValueError(f"{name} edges overlap or run backwards near {fall} ps")
        points += [(fall - edge_ps, vdd), (fall, "0"), (rise - edge_ps, "0"), (rise, vdd)]
        last = rise
    text = " ".join(f"{time:g}p {value}" for time, value in points)
    return f"{name} {node} 0 pwl({text})"


def cycle_windows(period_ps, count, start_ps):
    """Integration windows in ps, one a reference cycle, each centred on its REF edge."""
    return [(start_ps + k * period_ps - period_ps / 2, start_ps + k * period_ps + period_ps / 2)
            for k in range(count)]


def skew_deck(corner, levels, skews_ps, reference_hz, cells_text):
    """Deck with one pdvi at each named VCTRL level, I moved by one skew a cycle."""
    period_ps = 1e12 / reference_hz
    start_ps = period_ps / 2 + 100
    skews = [0] * WARM_CYCLES + list(skews_ps)
    count = len(skews)

    # I and Q edges of every cycle
    i_edges = [(start_ps + k * period_ps + skew, start_ps + k * period_ps + skew + period_ps / 2)
               for k, skew in enumerate(skews)]
    q_edges = [(fall + period_ps / 4, rise + period_ps / 4) for fall, rise in i_edges]
    stop_ps = start_ps + count * period_ps

    lines = [
        "PDVI skew sweep",
        spice.header(corner),
        cells_text,
        ".option method=trap",
        "Vsupply vdd 0 {vdd}",
        "Venable en 0 {vdd}",
        "",
        "* unit bias diodes",
        f"Ibiasp ipb 0 {IP_UA}u",
        "Nbiasp ipb ipb vdd vdd pmos_lvt l=40n nfin=4",
        f"Ibiasn vdd inb {IP_UA}u",
        "Nbiasn inb inb 0 0 nmos_lvt l=40n nfin=4",
        "",
        "* clock sources, inverted by the drivers",
        f"Vrefsource refsource 0 pulse({{vdd}} 0 {start_ps - 20:g}p 20p 20p {period_ps / 2 - 20:g}p {period_ps:g}p)",
        clock_pwl("Visource", "isource", i_edges),
        clock_pwl("Vqsource", "qsource", q_edges),
        "",
        ".subckt driver VDD VSS IN OUT",
        "Np OUT IN VDD VDD pmos_lvt l=20n nfin=4",
        "Nn OUT IN VSS VSS nmos_lvt l=20n nfin=4",
        ".ends driver",
    ]

    # one detector, its drivers and its own supply at each level
    for level in levels:
        volts = LEVELS[level]
        lines += [
            "",
            f"* detector at VCTRL {volts} V",
            f"Vsupply{level} vdd{level} 0 {{vdd}}",
            f"Xref{level} vdd 0 refsource ref{level} driver",
            f"Xi{level} vdd 0 isource i{level} driver",
            f"Xq{level} vdd 0 qsource q{level} driver",
            f"Xpdvi{level} vdd{level} 0 ref{level} i{level} q{level} en ipb inb v{level} pdvi",
            f"V{level} v{level} 0 {volts}",
        ]

    # charge of every cycle and the supply current of the last
    lines += ["", f".tran {MAX_STEP} {stop_ps + period_ps / 2:g}p 0 {MAX_STEP}"]
    windows = cycle_windows(period_ps, count, start_ps)
    for level in levels:
        for k, (begin, end) in enumerate(windows[WARM_CYCLES:], WARM_CYCLES):
            lines.append(f".meas tran charge_{level}_{k} integ i(V{level}) from={begin:g}p to={end:g}p")
        begin, end = windows[-1]
        lines.append(f".meas tran supply_{level} avg i(Vsupply{level}) from={begin:g}p to={end:g}p")
        lines.append(f".meas tran power_{level}_uw param='-supply_{level}*vdd*1e6'")
    lines.append(".end")
    return "\n".join(lines) + "\n", period_ps


def run_skews(corner, folder, levels, skews, reference_hz, cells_text):
    """Mean currents in uA a level and skew, and the supply power in uW at lock."""
    deck, period_ps = skew_deck(corner, levels, skews, reference_hz, cells_text)
    log = spice.run(deck, folder, "pdvi_skew")
    cycles = range(WARM_CYCLES, WARM_CYCLES + len(skews))
    names = [f"charge_{level}_{k}" for level in levels for k in cycles]
    values = read_measures(log, names + [f"power_{level}_uw" for level in levels])

    # convert each cycle's charge to a mean current
    currents = {}
    for level in levels:
        charges = [values[f"charge_{level}_{k}"] * 1e15 for k in cycles]
        currents[level] = settled_currents(skews, charges, period_ps, level)
    power = {level: values[f"power_{level}_uw"] for level in levels}
    return currents, power


def settled_currents(skews, charges_fc, period_ps, label):
    """Mean currents in uA a skew from charges a cycle, the repeated lock cycle last."""
    if len(skews) != len(charges_fc) or skews[-1] != 0 or skews[:-1].count(0) != 1:
        raise ValueError(f"{label}: the cycles must end on a second lock cycle")
    first = charges_fc[skews.index(0)]
    last = charges_fc[-1]
    if abs(first - last) > SETTLE_FC + SETTLE_RELATIVE * max(abs(first), abs(last)):
        raise spice.SpiceError(f"{label}: lock cycles differ, {first:.4f} and {last:.4f} fC, "
                               "so one cycle leaks into the next")
    return {skew: charge / period_ps * 1e3 for skew, charge in zip(skews[:-1], charges_fc[:-1])}


LEAKAGE_STATES = {
    "disabled": "EN low, clocks low",
    "idle_low": "EN high, clocks low",
    "idle_high": "EN high, clocks high",
}


def leakage_deck(corner, temperature, cells_text):
    """Deck holding pdvi and fd at each VCTRL level through the three idle states."""
    header = spice.header(corner, temperature=temperature)
    lines = [
        "Detector leakage",
        header,
        cells_text,
        ".option method=trap",
        "Vsupply vdd 0 {vdd}",
        "",
        "* unit bias diodes",
        f"Ibiasp ipb 0 {IP_UA}u",
        "Nbiasp ipb ipb vdd vdd pmos_lvt l=40n nfin=4",
        f"Ibiasn vdd inb {IP_UA}u",
        "Nbiasn inb inb 0 0 nmos_lvt l=40n nfin=4",
        "",
        "* EN rises at 2 ns, REF and I rise together at 5 ns, Q stays low",
        "Venable en 0 pulse(0 {vdd} 2n 20p 20p 1 2)",
        "Vclocksource clocksource 0 pulse({vdd} 0 5n 20p 20p 1 2)",
        "Vqsource qsource 0 {vdd}",
        "Xclock vdd 0 clocksource clock driver",
        "Xq vdd 0 qsource q driver",
        "",
        ".subckt driver VDD VSS IN OUT",
        "Np OUT IN VDD VDD pmos_lvt l=20n nfin=4",
        "Nn OUT IN VSS VSS nmos_lvt l=20n nfin=4",
        ".ends driver",
    ]
    for level, volts in LEVELS.items():
        lines += [
            "",
            f"* detectors at VCTRL {volts} V",
            f"Xpdvi{level} vdd 0 clock clock q en ipb inb vpd{level} pdvi",
            f"Vpd{level} vpd{level} 0 {volts}",
            f"Xfd{level} vdd 0 clock clock q en ipb inb vfd{level} oor{level} fd",
            f"Vfd{level} vfd{level} 0 {volts}",
            f"Coor{level} oor{level} 0 1f",
        ]
    lines += ["", ".tran 5p 8n 0 5p"]

    # average the last nanosecond of each state
    spans = {"disabled": (1.0, 2.0), "idle_low": (4.0, 5.0), "idle_high": (7.0, 8.0)}
    for state, (begin, end) in spans.items():
        for level in LEVELS:
            for block in ("pd", "fd"):
                lines.append(f".meas tran leak_{block}_{level}_{state} avg i(V{block}{level}) from={begin}n to={end}n")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run_leakage(corner, folder, temperature, cells_text):
    """Current into VCTRL in nA from pdvi and fd, a state and level."""
    log = spice.run(leakage_deck(corner, temperature, cells_text), folder, "leakage")
    names = [f"leak_{block}_{level}_{state}" for state in LEAKAGE_STATES for level in LEVELS for block in ("pd", "fd")]
    values = read_measures(log, names)
    return {state: {level: {block: values[f"leak_{block}_{level}_{state}"] * 1e9 for block in ("pd", "fd")}
                    for level in LEVELS}
            for state in LEAKAGE_STATES}


def worst_leakage(leakage):
    """Largest magnitude of the summed pdvi and fd current over states and levels, and where."""
    worst = None
    for state, levels in leakage.items():
        for level, blocks in levels.items():
            total = sum(blocks.values())
            if not math.isfinite(total):
                raise ValueError(f"leakage at {state}, {level} is not finite")
            if worst is None or abs(total) > abs(worst[0]):
                worst = (total, state, level)
    if worst is None:
        raise ValueError("no leakage values")
    return worst


def level_tag(volts):
    return f"{round(volts * 1000):d}mv"


def characterize(currents, period_ps):
    """Fits of each level and the branch currents in uA from the mean currents."""
    fits = {}
    for level, by_skew in currents.items():
        skews = sorted(by_skew)
        fit = fit_characteristic if level == "mid" else fit_outer
        fits[level] = fit(skews, [by_skew[skew] for skew in skews])
    if set(fits) != set(LEVELS):
        raise ValueError(f"levels {sorted(fits)} measured, {sorted(LEVELS)} needed")
    figures = {}
    for level, volts in LEVELS.items():
        figures[f"ip_up_{level_tag(volts)}_ua"] = fits[level]["slope_up"] * period_ps
        figures[f"ip_dn_{level_tag(volts)}_ua"] = fits[level]["slope_dn"] * period_ps
    figures["ip_up_ua"] = fits["mid"]["slope_up"] * period_ps
    figures["ip_dn_ua"] = fits["mid"]["slope_dn"] * period_ps
    up = [fits[level]["slope_up"] for level in LEVELS]
    dn = [fits[level]["slope_dn"] for level in LEVELS]
    figures["ip_up_spread_pct"] = spread_percent(up, fits["mid"]["slope_up"])
    figures["ip_dn_spread_pct"] = spread_percent(dn, fits["mid"]["slope_dn"])
    figures["ip_spread_pct"] = max(figures["ip_up_spread_pct"], figures["ip_dn_spread_pct"])
    return fits, figures


def sweep(corner, folder, reference_hz=312.5e6, jobs=2):
    """Figures, fits, mean currents and leakage of pdvi and fd at one corner."""
    folder = Path(folder)
    cells_text = spice.netlist(["pdvi", "fd"])
    period_ps = 1e12 / reference_hz

    # run the skew decks and both leakage decks, two at a time
    mid_skews = sweep_skews(INNER_SKEWS_PS, OUTER_SKEWS_PS)
    end_skews = sweep_skews((), END_SKEWS_PS)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        mid = pool.submit(run_skews, corner, folder / "skew_mid", ["mid"], mid_skews, reference_hz, cells_text)
        ends = pool.submit(run_skews, corner, folder / "skew_ends", ["low", "high"], end_skews, reference_hz,
                           cells_text)
        at_corner = pool.submit(run_leakage, corner, folder / "leakage", None, cells_text)
        at_hot = pool.submit(run_leakage, corner, folder / "leakage_hot", LEAKAGE_TEMPERATURE, cells_text)
        currents, power = mid.result()
        end_currents, _ = ends.result()
        currents.update(end_currents)
        leakage, leakage_hot = at_corner.result(), at_hot.result()

    # gather the figures
    fits, figures = characterize(currents, period_ps)
    mid = fits["mid"]
    figures.update({
        "td_ps": mid["td"],
        "offset_ps": mid["offset"],
        "inner_slope_ua_per_ps": mid["slope_inner"],
        "outer_slope_ua_per_ps": mid["slope_outer"],
        "inner_to_outer": mid["slope_inner"] / mid["slope_outer"],
        "kpd_a_per_rad": gain_per_radian(mid["slope_inner"], reference_hz),
        "power_uw": power["mid"],
    })
    for state in LEAKAGE_STATES:
        figures[f"leakage_{state}_na"] = abs(worst_leakage({state: leakage[state]})[0])
        figures[f"leakage_{state}_{LEAKAGE_TEMPERATURE}c_na"] = abs(worst_leakage({state: leakage_hot[state]})[0])
    figures["leakage_na"] = abs(worst_leakage(leakage)[0])
    figures[f"leakage_{LEAKAGE_TEMPERATURE}c_na"] = abs(worst_leakage(leakage_hot)[0])
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
    return {"figures": figures, "fits": fits, "currents": currents, "leakage": leakage, "leakage_hot": leakage_hot}


def measure(corner, folder, reference_hz=312.5e6):
    """Detector figures at one corner, each a float, from transistor runs of pdvi and fd."""
    return sweep(corner, folder, reference_hz)["figures"]
