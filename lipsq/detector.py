"""Detector measurements."""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lipsq import spice

# IPB and INB come from unit diodes (l=40n, 4 fins, as in ringsrc) fed at the
# replica current Ip = IRING/M, not from ringsrc itself, so the figures belong
# to the detectors alone.
IP_UA = 13.0
LEVELS = {"low": 0.20, "mid": 0.325, "high": 0.45}
INNER_SKEWS_PS = (-6, -4, -2, 0, 2, 4, 6)
OUTER_SKEWS_PS = (40, 200)
END_SKEWS_PS = (40, 200)
# The charge of a window does not depend on the cycle, so the sweeps run at a
# 1 ns cycle to cut their cost, and their charges are still divided by the
# reference period. The last lock cycle of the VMID sweep runs at the reference
# period and checks this. A 0.5 ns cycle moves td by 1 %, so it is not used.
SWEEP_CYCLE_PS = 1000.0
OUTER_FROM_PS = 40.0
WARM_CYCLES = 1
SETTLE_FC = 0.02
SETTLE_RELATIVE = 0.01
MAX_STEP = "1p"
LEAKAGE_TEMPERATURE = 125
BLOCKS = ("pd", "fd")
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
    if fit["td"] <= 0:
        raise ValueError(f"outer lines give td = {fit['td']:.2f} ps, a dead zone")
    skews = np.asarray(skews_ps, dtype=float)
    currents = np.asarray(currents_ua, dtype=float)

    # fit the inner line within +/-td/2
    # A narrow td leaves too few skews there, so the three nearest zero are taken
    # instead, as long as they lie within +/-td.
    inner = np.abs(skews) <= fit["td"] / 2
    if inner.sum() < 3:
        inner = np.zeros(len(skews), dtype=bool)
        inner[np.argsort(np.abs(skews), kind="stable")[:3]] = True
        if np.any(np.abs(skews[inner]) > fit["td"]):
            raise ValueError(f"need three or more skews within +/-{fit['td']:.1f} ps")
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


def cycle_windows(starts_ps, lengths_ps):
    """Integration windows in ps, one a cycle, from half the cycle before each REF edge to half its own after."""
    halves = [lengths_ps[0] / 2] + [length / 2 for length in lengths_ps[:-1]]
    return [(start - half, start + length / 2) for start, half, length in zip(starts_ps, halves, lengths_ps)]


def shortest_cycle(skew_ps):
    """Shortest cycle in ps around a skew: I must lead or lag REF by at most a quarter cycle less 50 ps."""
    return 4 * (abs(skew_ps) + 50)


def skew_deck(corner, levels, skews_ps, cycle_ps, cells_text, lengths_ps=None):
    """Deck with one pdvi at each named VCTRL level, I moved by one skew a cycle.

    Every cycle lasts cycle_ps unless lengths_ps gives each measured cycle its
    own, and the warm cycle lasts cycle_ps.
    """
    lengths = [cycle_ps] * len(skews_ps) if lengths_ps is None else list(lengths_ps)
    if len(lengths) != len(skews_ps):
        raise ValueError("every skew needs one cycle length")
    lengths = [cycle_ps] * WARM_CYCLES + lengths
    skews = [0] * WARM_CYCLES + list(skews_ps)
    for index, (skew, length) in enumerate(zip(skews, lengths)):
        before = lengths[index - 1] if index and skew < 0 else length
        if shortest_cycle(skew) > min(length, before):
            raise ValueError(f"a skew of {skew:g} ps needs a longer cycle than {min(length, before):g} ps")

    # REF, I and Q edges of every cycle
    starts = list(np.cumsum([lengths[0] / 2 + 100] + lengths[:-1]))
    ref_edges = [(start, start + length / 2) for start, length in zip(starts, lengths)]
    i_edges = [(start + skew, start + skew + length / 2) for start, skew, length in zip(starts, skews, lengths)]
    q_edges = [(fall + length / 4, rise + length / 4) for (fall, rise), length in zip(i_edges, lengths)]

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
        "* bias line routing, without which the time step collapses on ipb at -40 C",
        "Cipb ipb 0 20f",
        "Cinb inb 0 20f",
        "",
        "* clock sources, inverted by the drivers",
        clock_pwl("Vrefsource", "refsource", ref_edges),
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
    windows = cycle_windows(starts, lengths)
    lines += ["", f".tran {MAX_STEP} {windows[-1][1] + 20:g}p 0 {MAX_STEP}"]
    for level in levels:
        for k, (begin, end) in enumerate(windows[WARM_CYCLES:], WARM_CYCLES):
            lines.append(f".meas tran charge_{level}_{k} integ i(V{level}) from={begin:g}p to={end:g}p")
        begin, end = windows[-1]
        lines.append(f".meas tran supply_{level} avg i(Vsupply{level}) from={begin:g}p to={end:g}p")
        lines.append(f".meas tran power_{level}_uw param='-supply_{level}*vdd*1e6'")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run_skews(corner, folder, levels, skews, cycle_ps, period_ps, cells_text, lengths_ps=None):
    """Mean currents in uA at the reference period a level and skew, and the supply power in uW."""
    deck = skew_deck(corner, levels, skews, cycle_ps, cells_text, lengths_ps)
    log, cpu = spice.run_timed(deck, folder, "pdvi_skew")
    cycles = range(WARM_CYCLES, WARM_CYCLES + len(skews))
    names = [f"charge_{level}_{k}" for level in levels for k in cycles]
    values = read_measures(log, names + [f"power_{level}_uw" for level in levels])

    # convert each cycle's charge to a mean current
    currents = {}
    for level in levels:
        charges = [values[f"charge_{level}_{k}"] * 1e15 for k in cycles]
        currents[level] = settled_currents(skews, charges, period_ps, level)
    power = {level: values[f"power_{level}_uw"] for level in levels}
    return currents, power, cpu


def settled_currents(skews, charges_fc, period_ps, label):
    """Mean currents in uA a skew from charges a cycle, the repeated lock cycle last."""
    if len(skews) != len(charges_fc) or skews[-1] != 0 or skews[:-1].count(0) != 1:
        raise ValueError(f"{label}: the cycles must end on a second lock cycle")
    first = charges_fc[skews.index(0)]
    last = charges_fc[-1]
    if abs(first - last) > SETTLE_FC + SETTLE_RELATIVE * max(abs(first), abs(last)):
        raise spice.SpiceError(f"{label}: lock cycles differ, {first:.4f} and {last:.4f} fC, "
                               "so one cycle leaks into the next or the sweep cycle is too short")
    return {skew: charge / period_ps * 1e3 for skew, charge in zip(skews[:-1], charges_fc[:-1])}


LEAKAGE_STATES = {
    "disabled": "EN low, clocks low",
    "idle_low": "EN high, clocks low",
    "idle_high": "EN high, clocks high",
}


def leakage_deck(corner, temperature, cells_text):
    """Deck holding pdvi, fd and the filter at each VCTRL level through the three idle states."""
    header = spice.header(corner, temperature=temperature)
    lines = [
        "Detector leakage",
        header,
        cells_text,
        ".option method=trap",
        "",
        "* supply ramped from 0 V, because the operating point of six detectors fails to converge at ff",
        "Vsupply vdd 0 pulse(0 {vdd} 0 100p 100p 1 2)",
        "",
        "* unit bias diodes",
        f"Ibiasp ipb 0 {IP_UA}u",
        "Nbiasp ipb ipb vdd vdd pmos_lvt l=40n nfin=4",
        f"Ibiasn vdd inb {IP_UA}u",
        "Nbiasn inb inb 0 0 nmos_lvt l=40n nfin=4",
        "* bias line routing, without which the time step collapses on ipb at -40 C",
        "Cipb ipb 0 20f",
        "Cinb inb 0 20f",
        "",
        "* EN rises at 0.6 ns, REF and I rise together at 1.2 ns, Q stays low",
        "Venable en 0 pulse(0 {vdd} 0.6n 20p 20p 1 2)",
        "Vclocksource clocksource 0 pulse({vdd} 0 1.2n 20p 20p 1 2)",
        "Vqsource qsource 0 {vdd}",
        "Xclock vdd 0 clocksource clock driver",
        "Xq vdd 0 qsource q driver",
        "",
        "* filter midpoint, the preset switch open",
        "Vvmid vmid 0 0.325",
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
            f"Xlpf{level} vpreset{level} vmid 0 0 lpf",
            f"Vpreset{level} vpreset{level} 0 {volts}",
        ]
    lines += ["", ".tran 2p 1.8n 0 2p"]

    # average the last 0.2 ns of each state
    spans = {"disabled": (0.4, 0.6), "idle_low": (1.0, 1.2), "idle_high": (1.6, 1.8)}
    for state, (begin, end) in spans.items():
        for level in LEVELS:
            for block in (*BLOCKS, "preset"):
                lines.append(f".meas tran leak_{block}_{level}_{state} avg i(V{block}{level}) from={begin}n to={end}n")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run_leakage(corner, folder, temperature, cells_text):
    """Current into VCTRL in nA from pdvi, fd and the filter's preset switch, a state and level."""
    log, cpu = spice.run_timed(leakage_deck(corner, temperature, cells_text), folder, "leakage")
    blocks = (*BLOCKS, "preset")
    names = [f"leak_{block}_{level}_{state}" for state in LEAKAGE_STATES for level in LEVELS for block in blocks]
    values = read_measures(log, names)
    leakage = {state: {level: {block: values[f"leak_{block}_{level}_{state}"] * 1e9 for block in blocks}
                           for level in LEVELS}
               for state in LEAKAGE_STATES}
    return leakage, cpu


def corner_temperature(header_text):
    """Temperature in C of a corner header."""
    found = re.findall(rf"^\.temp\s+({NUMBER})\s*$", header_text, re.MULTILINE)
    if len(found) != 1:
        raise spice.SpiceError("the corner header has no single .temp line")
    return float(found[0])


def worst_leakage(leakage, blocks=BLOCKS):
    """Largest magnitude of the summed current of the blocks over states and levels, and where."""
    worst = None
    for state, levels in leakage.items():
        for level, currents in levels.items():
            total = sum(currents[block] for block in blocks)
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


def sweep(corner, folder, reference_hz=312.5e6, jobs=2, hot=True):
    """Figures, fits, mean currents and leakage of pdvi and fd at one corner, and at 125 C if hot."""
    folder = Path(folder)
    cells_text = spice.netlist(["pdvi", "fd", "lpf"])
    period_ps = 1e12 / reference_hz

    # run the skew decks and the leakage decks, two at a time
    # The VMID sweep ends on a lock cycle at the reference period, so its
    # settling check also compares the sweep cycle with a reference cycle.
    cycle_ps = min(SWEEP_CYCLE_PS, period_ps)
    mid_skews = sweep_skews(INNER_SKEWS_PS, OUTER_SKEWS_PS)
    end_skews = sweep_skews((), END_SKEWS_PS)
    mid_lengths = [cycle_ps] * (len(mid_skews) - 1) + [period_ps]
    hot_apart = hot and corner_temperature(spice.header(corner)) != LEAKAGE_TEMPERATURE
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        mid = pool.submit(run_skews, corner, folder / "skew_mid", ["mid"], mid_skews, cycle_ps, period_ps,
                          cells_text, mid_lengths)
        ends = pool.submit(run_skews, corner, folder / "skew_ends", ["low", "high"], end_skews, cycle_ps,
                           period_ps, cells_text)
        at_corner = pool.submit(run_leakage, corner, folder / "leakage", None, cells_text)
        if hot_apart:
            at_hot = pool.submit(run_leakage, corner, folder / "leakage_hot", LEAKAGE_TEMPERATURE, cells_text)
        currents, power, cpu_mid = mid.result()
        end_currents, _, cpu_ends = ends.result()
        leakage, cpu_leakage = at_corner.result()
        leakage_hot, cpu_hot = at_hot.result() if hot_apart else (leakage if hot else None, 0.0)
    currents.update(end_currents)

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
        "cpu_s": cpu_mid + cpu_ends + cpu_leakage + cpu_hot,
    })
    with_preset = (*BLOCKS, "preset")
    for state in LEAKAGE_STATES:
        figures[f"leakage_{state}_na"] = abs(worst_leakage({state: leakage[state]})[0])
    figures["leakage_na"] = abs(worst_leakage(leakage)[0])
    figures["leakage_with_preset_na"] = abs(worst_leakage(leakage, with_preset)[0])
    if leakage_hot is not None:
        for state in LEAKAGE_STATES:
            figures[f"leakage_{state}_{LEAKAGE_TEMPERATURE}c_na"] = abs(worst_leakage({state: leakage_hot[state]})[0])
        figures[f"leakage_{LEAKAGE_TEMPERATURE}c_na"] = abs(worst_leakage(leakage_hot)[0])
        figures[f"leakage_with_preset_{LEAKAGE_TEMPERATURE}c_na"] = abs(worst_leakage(leakage_hot, with_preset)[0])
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
    return {"figures": figures, "fits": fits, "currents": currents, "leakage": leakage, "leakage_hot": leakage_hot}


def measure(corner, folder, reference_hz=312.5e6, hot=False):
    """Detector figures at one corner, each a float, from transistor runs of pdvi and fd.

    The leakage at 125 C is left out unless hot is set, because the loop model
    takes only the leakage at the corner.
    """
    return sweep(corner, folder, reference_hz, hot=hot)["figures"]


def near_lock_figures(by_skew, reference_hz):
    """Ip of each branch, td and the near-lock gain from the mean currents of the VMID sweep."""
    period_ps = 1e12 / reference_hz
    skews = sorted(by_skew)
    mid = fit_characteristic(skews, [by_skew[skew] for skew in skews])
    figures = {
        "ip_up_ua": mid["slope_up"] * period_ps,
        "ip_dn_ua": mid["slope_dn"] * period_ps,
        "td_ps": mid["td"],
        "kpd_a_per_rad": gain_per_radian(mid["slope_inner"], reference_hz),
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
    return figures


def near_lock(corner, folder, reference_hz=312.5e6):
    """Detector figures that the loop model takes, from the VMID sweep alone.

    The sweeps at the window's ends and the leakage runs are left out, because
    only the model bench's rows use them.
    """
    cells_text = spice.netlist(["pdvi", "fd", "lpf"])
    period_ps = 1e12 / reference_hz
    cycle_ps = min(SWEEP_CYCLE_PS, period_ps)
    skews = sweep_skews(INNER_SKEWS_PS, OUTER_SKEWS_PS)
    lengths = [cycle_ps] * (len(skews) - 1) + [period_ps]
    currents, _, cpu = run_skews(corner, Path(folder) / "skew_mid", ["mid"], skews, cycle_ps, period_ps,
                                 cells_text, lengths)
    figures = near_lock_figures(currents["mid"], reference_hz)
    figures["cpu_s"] = cpu
    return figures
