"""Temperature tilt of the coarse reference: IRING and the 5.0 GHz band at both temperature ends."""

import argparse
import concurrent.futures
import json
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lipsq import current, ring, spice, tuning  # noqa: E402

CORNERS = ("tt", "ss", "ff")
# Band for 5.0 GHz at VMID as the ring bench chose it; pass --band after a re-centred bank.
BANDS = {"tt": 3, "ss": 0, "ff": 9}


def variant(text, changes):
    """Bias netlist with devices changed.

    Keys are "Device.parameter" (nfin, l, or model for the model name),
    "Device" with either a whole new line or a new value of a resistor, and
    "extra" for lines added before .ends.
    """
    for key, value in changes.items():
        if key == "extra":
            if text.count(".ends bias") != 1:
                raise ValueError("bias has no single .ends line")
            text = text.replace(".ends bias", value + "\n.ends bias")
            continue
        device, _, parameter = key.partition(".")
        found = re.findall(rf"^({re.escape(device)}\s.*)$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"bias has no single device {device}")
        line = found[0]
        fields = line.split()
        if parameter == "model":
            new = " ".join(fields[:5] + [value] + fields[6:])
        elif parameter:
            new, count = re.subn(rf"\b{re.escape(parameter)}=\S+", f"{parameter}={value}", line)
            if count != 1:
                raise ValueError(f"{device} has no parameter {parameter}")
        elif value.split()[0] == device:
            new = value
        else:
            new = " ".join(fields[:3] + [value])
        text = re.sub(rf"^{re.escape(line)}$", lambda _: new, text, flags=re.MULTILINE)
    return text


def bias_text(changes):
    return variant((spice.ROOT / "circuits" / "bias.sp").read_text(), changes)


# DC runs with the ring as a resistor

def dc_deck(corner, bias, temperature=None, vdd=None):
    """IRING and VMID at VCTRL = 0.325 V, EN high and SETTLE low."""
    return "\n".join([
        "Lipsq coarse tilt",
        current.header(corner, temperature, vdd),
        bias,
        (spice.ROOT / "circuits" / "ringsrc.sp").read_text(),
        current._source(),
        "Ven en 0 {vdd}",
        "Vset settle 0 0",
        f"Vctl vctrl 0 {ring.VMID}",
        ".control",
        "op",
        "let iring_a = i(Vmeter)",
        "let vmid_v = v(vmid)",
        "print iring_a vmid_v",
        ".endc",
        ".end",
    ])


def dc_run(corner, bias, folder, temperature=None, vdd=None):
    log = spice.run(dc_deck(corner, bias, temperature, vdd), folder, "dc")
    return current.parse_measures(log, ["iring_a", "vmid_v"])


def dc_figures(corner, bias, folder):
    """IRING at the corner, its rise from -40 to 125 C and its slope over the supply range."""
    runs = {}
    for name, temperature, vdd in (("nominal", None, None), ("cold", -40, None), ("hot", 125, None),
                                   ("low", None, ring.SUPPLY_ENDS[0]), ("high", None, ring.SUPPLY_ENDS[1])):
        print(f"  bias tilt {corner}: DC {name}", flush=True)
        runs[name] = dc_run(corner, bias, folder / name, temperature, vdd)
    span_mv = 1e3 * (ring.SUPPLY_ENDS[1] - ring.SUPPLY_ENDS[0])
    return {
        "iring_ma": 1e3 * runs["nominal"]["iring_a"],
        "iring_rise_pct": 100 * (runs["hot"]["iring_a"] / runs["cold"]["iring_a"] - 1),
        "iring_supply_pct_per_10mv": 1e3 * (runs["high"]["iring_a"] / runs["low"]["iring_a"] - 1) / span_mv,
        "vmid_mv": 1e3 * runs["nominal"]["vmid_v"],
    }


# ring runs of the ring bench at the band

def ring_point(runner, band, temperature=None, vdd=None):
    """Frequency and mean ring current of one band at VCTRL = 0.325 V."""
    name = f"b{band:02d}_" + runner.label(temperature, vdd).replace(" C, ", "c_").replace(" V", "v")
    temperature, vdd = runner.condition(temperature, vdd)
    print(f"  bias tilt {runner.corner}: band {band} at VMID, {runner.label(temperature, vdd)}", flush=True)
    wave = runner._run(name, band, "frequency", ring.VMID, temperature, vdd, ring.nominal_period(band, runner.cscale))
    frequency = ring.tap_frequency(wave["time"], wave["p0"])
    stop = wave["time"][-1]
    iring = ring.cycle_mean(wave["time"], wave["iring"], wave["p0"], stop - ring.MEASURE_CYCLES / frequency, stop)
    return frequency, iring


def ring_figures(corner, band, folder):
    """Drift over -40, 25 and 125 C and pushing over the corner's supply +/- 10 mV."""
    runner = ring.Runner(corner, folder, jobs=1)
    supply = spice.corners_vdd(corner)
    points = {"cold": (-40, None), "room": (25, None), "hot": (125, None),
              "down": (None, round(supply - 0.01, 4)), "up": (None, round(supply + 0.01, 4))}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(ring_point, runner, band, *point) for name, point in points.items()}
        values = {name: job.result() for name, job in jobs.items()}
    runner.close()
    frequencies = [values[name][0] for name in ("cold", "room", "hot")]
    return {
        "f_cold_ghz": values["cold"][0] / 1e9,
        "f_room_ghz": values["room"][0] / 1e9,
        "f_hot_ghz": values["hot"][0] / 1e9,
        "iring_cold_ma": values["cold"][1] * 1e3,
        "iring_hot_ma": values["hot"][1] * 1e3,
        "temperature_drift_pct": tuning.drift_pct(frequencies),
        "pushing_ghz_per_v": (values["up"][0] - values["down"][0]) / 0.02 / 1e9,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--band", type=int, help="band at VMID; by default the one the ring bench chose")
    parser.add_argument("--changes", default="{}", help="JSON map of bias changes, see variant()")
    parser.add_argument("--dc-only", action="store_true", help="skip the ring runs")
    args = parser.parse_args(argv)
    corner = args.corner
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner}")
    band = BANDS[corner] if args.band is None else args.band
    folder = Path(args.folder or spice.ROOT / "build" / "bias_tilt" / corner)
    folder.mkdir(parents=True, exist_ok=True)
    bias = bias_text(json.loads(args.changes))

    # IRING with the ring as a resistor
    print(f"bias tilt {corner}: DC runs", flush=True)
    for name, value in dc_figures(corner, bias, folder / "dc").items():
        print(f"{name} = {value:.4f}")
    if args.dc_only:
        return 0

    # the band at both temperature ends, through the ring bench's frequency runs
    # The runs read the changed bias through SIGNOFF_NETLIST, as under the sign-off.
    netlist = folder / "cells.spice"
    others = [cell for cell in ring.CELLS if cell != "bias"]
    netlist.write_text("\n".join([bias] + [(spice.ROOT / "circuits" / f"{cell}.sp").read_text() for cell in others]))
    os.environ["SIGNOFF_NETLIST"] = str(netlist)
    print(f"bias tilt {corner}: ring runs at band {band}", flush=True)
    for name, value in ring_figures(corner, band, folder / "ring").items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, ValueError) as error:
        print(f"bias tilt bench failed: {error}", file=sys.stderr)
        sys.exit(1)
