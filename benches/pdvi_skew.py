"""PDVI skew sweep."""

import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lipsq import spice  # noqa: E402

DECK = ROOT / "benches" / "pdvi_skew.sp"
LEVELS = ("low", "mid", "high")
INNER_SKEWS_PS = tuple(range(-30, 31, 3))
OUTER_SKEWS_PS = (40, 60, 100, 160, 230, 300)
SKEWS_PS = tuple(sorted({*INNER_SKEWS_PS, *OUTER_SKEWS_PS, *(-skew for skew in OUTER_SKEWS_PS)}))
OUTER_FROM_PS = 40.0
DISABLED_SKEW_PS = 300
JOBS = 2
SETTLE_FC = 0.01
SETTLE_RELATIVE = 0.01
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def fit_line(x, y):
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def fit_characteristic(skews_ps, currents_ua, outer_from_ps=OUTER_FROM_PS):
    """Slopes in uA/ps and td in ps of a mean current against REF-to-I skew."""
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

    # fit the inner line within +/-td/2
    inner = np.abs(skews) <= td / 2
    if inner.sum() < 3:
        raise ValueError(f"need three or more skews within +/-{td / 2:.1f} ps")
    slope_inner, _ = fit_line(skews[inner], currents[inner])

    return {
        "slope_inner": slope_inner,
        "slope_outer": (slope_up + slope_dn) / 2,
        "slope_up": slope_up,
        "slope_dn": slope_dn,
        "td": td,
        "offset": (crossing_up + crossing_dn) / 2,
    }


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
        found = re.search(rf"^{name}\s*=\s*({NUMBER})(?:\s|$)", log_text, re.MULTILINE)
        if not found:
            raise spice.SpiceError(f"measurement {name} missing or failed")
        values[name] = float(found.group(1))
    return values


def deck_parameters(text):
    """Reference period in s and the three VCTRL levels in V from the deck."""
    period = re.search(r"^\.param period=(\S+) skew=\S+$", text, re.MULTILINE)
    levels = re.search(r"^\.param control_low=(\S+) control_mid=(\S+) control_high=(\S+)$", text, re.MULTILINE)
    if not period or not levels:
        raise spice.SpiceError(f"{DECK} lacks its period, skew or control parameters")
    scale = {"n": 1e-9, "p": 1e-12}
    value = period.group(1)
    seconds = float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)
    return seconds, dict(zip(LEVELS, (float(level) for level in levels.groups())))


def set_deck_values(body, skew_ps, enable):
    """Deck text with the skew and the enable set."""
    body, skews = re.subn(r"^(\.param period=\S+) skew=\S+$", rf"\1 skew={skew_ps}p", body, flags=re.MULTILINE)
    body, enables = re.subn(r"^(\.param start=\S+) enable=\S+$", rf"\1 enable={int(enable)}", body,
                            flags=re.MULTILINE)
    if skews != 1 or enables != 1:
        raise spice.SpiceError(f"{DECK} lacks its skew or enable parameter")
    return body


def run_skew(corner, skew_ps, folder, enable=True):
    """Mean currents in uA at the three levels and the VMID power for one skew."""
    title, _, body = DECK.read_text().partition("\n")
    period, _ = deck_parameters(body)
    body = set_deck_values(body, skew_ps, enable)
    text = "\n".join([title, spice.header(corner), spice.netlist(["pdvi"]), body])
    log = spice.run(text, folder, "pdvi_skew")

    # average the two measured cycles once they agree
    names = [f"charge_{level}_{cycle}" for level in LEVELS for cycle in (1, 2)]
    values = read_measures(log, names + ["power_mid_uw"])
    currents = {}
    for level in LEVELS:
        first, second = values[f"charge_{level}_1"] * 1e15, values[f"charge_{level}_2"] * 1e15
        if abs(first - second) > SETTLE_FC + SETTLE_RELATIVE * max(abs(first), abs(second)):
            raise spice.SpiceError(f"skew {skew_ps} ps at {level}: cycles differ, {first:.4f} and {second:.4f} fC")
        currents[level] = (first + second) / 2 / (period * 1e15) * 1e6
    return currents, values["power_mid_uw"]


def main(argv):
    if len(argv) != 1 or argv[0] not in spice.corners():
        print(f"usage: python3 benches/pdvi_skew.py CORNER, with CORNER one of {sorted(spice.corners())}",
              file=sys.stderr)
        return 2
    corner = argv[0]
    period, voltages = deck_parameters(DECK.read_text())
    folder = ROOT / "build" / "benches" / f"pdvi_skew.{corner}"

    # run the skews two at a time
    print(f"pdvi_skew {corner}: {len(SKEWS_PS)} skews from {SKEWS_PS[0]} to {SKEWS_PS[-1]} ps",
          file=sys.stderr, flush=True)
    results = {}
    with ProcessPoolExecutor(max_workers=JOBS) as pool:
        jobs = {skew: pool.submit(run_skew, corner, skew, folder / f"skew_{skew:+04d}") for skew in SKEWS_PS}
        disabled_job = pool.submit(run_skew, corner, DISABLED_SKEW_PS, folder / "disabled", False)
        for count, skew in enumerate(SKEWS_PS, 1):
            results[skew] = jobs[skew].result()
            print(f"pdvi_skew {corner}: skew {skew} ps done ({count}/{len(SKEWS_PS)})", file=sys.stderr, flush=True)
        disabled = disabled_job.result()[0]
        print(f"pdvi_skew {corner}: EN low at skew {DISABLED_SKEW_PS} ps done", file=sys.stderr, flush=True)

    # fit each level
    skews = np.array(SKEWS_PS, dtype=float)
    period_ps = period * 1e12
    fits = {}
    for level in LEVELS:
        currents = np.array([results[skew][0][level] for skew in SKEWS_PS])
        fits[level] = fit_characteristic(skews, currents)

    # print the figures
    mid = fits["mid"]
    print(f"slope_inner_ua_per_ps = {mid['slope_inner']:.6f}")
    print(f"slope_outer_ua_per_ps = {mid['slope_outer']:.6f}")
    print(f"td_ps = {mid['td']:.2f}")
    for level in LEVELS:
        fit = fits[level]
        print(f"vctrl_{level}_v = {voltages[level]:.3f}")
        print(f"ip_{level}_ua = {fit['slope_outer'] * period_ps:.3f}")
        print(f"ip_up_{level}_ua = {fit['slope_up'] * period_ps:.3f}")
        print(f"ip_dn_{level}_ua = {fit['slope_dn'] * period_ps:.3f}")
        print(f"slope_inner_{level}_ua_per_ps = {fit['slope_inner']:.6f}")
        print(f"td_{level}_ps = {fit['td']:.2f}")
        print(f"offset_{level}_ps = {fit['offset']:.2f}")
    ip_mid = mid["slope_outer"] * period_ps
    print(f"ip_spread_pct = {spread_percent([fits[level]['slope_outer'] * period_ps for level in LEVELS], ip_mid):.2f}")
    for branch in ("up", "dn"):
        values = [fits[level][f"slope_{branch}"] * period_ps for level in LEVELS]
        print(f"ip_{branch}_spread_pct = {spread_percent(values, fits['mid'][f'slope_{branch}'] * period_ps):.2f}")
    print(f"inner_to_outer = {mid['slope_inner'] / mid['slope_outer']:.3f}")
    for level in LEVELS:
        print(f"disabled_{level}_na = {disabled[level] * 1e3:.3f}")
    nearest = min(SKEWS_PS, key=abs)
    print(f"power_uw = {results[nearest][1]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
