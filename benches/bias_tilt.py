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

# band for 5.0 GHz at VMID in the last sign-off of the ring bench
BANDS = {"tt": 3, "ss": 0, "ff": 9}
CORNERS = ("tt", "ss", "ff")


def variant(text, changes):
    """Bias netlist with device parameters replaced, e.g. {"Nnr2.nfin": "12", "Rref": "{3.3k*rscale}"}."""
    for key, value in changes.items():
        if key == "extra":
            text = text.replace(".ends bias", value + "\n.ends bias")
            continue
        device, _, parameter = key.partition(".")
        pattern = rf"^({re.escape(device)}\s.*)$"
        found = re.findall(pattern, text, flags=re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"bias has no single device {device}")
        line = found[0]
        if parameter == "model":
            fields = line.split()
            new = " ".join(fields[:5] + [value] + fields[6:])
        elif parameter:
            new, count = re.subn(rf"\b{parameter}=\S+", f"{parameter}={value}", line)
            if count != 1:
                raise ValueError(f"{device} has no parameter {parameter}")
        elif value.split()[0] == device:
            new = value
        else:
            fields = line.split()
            new = " ".join(fields[:3] + [value])
        text = text.replace(line, new)
    return text


def bias_text(changes, base=None):
    return variant(base or (spice.ROOT / "circuits" / "bias.sp").read_text(), changes)


def dc_deck(corner, bias, temperature, vdd=None):
    """IRING, VMID and the reference current at VCTRL = 0.325 V with the ring as a resistor."""
    cells = bias + "\n" + (spice.ROOT / "circuits" / "ringsrc.sp").read_text()
    return "\n".join([
        "Lipsq coarse tilt",
        current.header(corner, temperature, vdd),
        cells,
        current._source(),
        "Ven en 0 {vdd}",
        "Vset settle 0 0",
        "Vctl vctrl 0 0.325",
        ".control",
        "op",
        "let iring_a = i(Vmeter)",
        "let vmid_v = v(vmid)",
        "let vs_v = v(xbias.s)",
        "print iring_a vmid_v vs_v",
        ".endc",
        ".end",
    ])


def dc_run(corner, bias, temperature, folder, vdd=None):
    log = spice.run(dc_deck(corner, bias, temperature, vdd), folder, "dc")
    return current.parse_measures(log, ["iring_a", "vmid_v", "vs_v"])


def dc_table(bias, folder, corners=CORNERS):
    """IRING at -40 and 125 C and its rise in percent, at each corner."""
    rows = {}
    for corner in corners:
        cold = dc_run(corner, bias, -40, folder / f"{corner}_cold")
        hot = dc_run(corner, bias, 125, folder / f"{corner}_hot")
        low = dc_run(corner, bias, None, folder / f"{corner}_low", vdd=0.665)
        high = dc_run(corner, bias, None, folder / f"{corner}_high", vdd=0.735)
        nominal = dc_run(corner, bias, None, folder / f"{corner}_nominal")
        rows[corner] = {
            "iring_ma": 1e3 * nominal["iring_a"],
            "rise_pct": 100 * (hot["iring_a"] / cold["iring_a"] - 1),
            "supply_pct_per_10mv": 100 * (high["iring_a"] / low["iring_a"] - 1) / 7,
            "vmid_mv": 1e3 * nominal["vmid_v"],
            "vmid_span_mv": 1e3 * (max(hot["vmid_v"], cold["vmid_v"]) - min(hot["vmid_v"], cold["vmid_v"])),
        }
    return rows


def ring_point(runner, band, temperature):
    """Frequency and mean ring current of one band at VMID."""
    wave = runner._run(f"b{band:02d}_{temperature}c", band, "frequency", ring.VMID, temperature, None,
                       ring.nominal_period(band, runner.cscale))
    frequency = ring.tap_frequency(wave["time"], wave["p0"])
    stop = wave["time"][-1]
    iring = ring.cycle_mean(wave["time"], wave["iring"], wave["p0"], stop - ring.MEASURE_CYCLES / frequency, stop)
    return frequency, iring


def ring_table(bias, folder, corners=CORNERS):
    """The band at VMID at -40 and 125 C, through the ring bench's frequency runs."""
    netlist = folder / "cells.spice"
    folder.mkdir(parents=True, exist_ok=True)
    others = [cell for cell in ring.CELLS if cell != "bias"]
    netlist.write_text(bias + "\n" + "\n".join((spice.ROOT / "circuits" / f"{cell}.sp").read_text() for cell in others))
    os.environ["SIGNOFF_NETLIST"] = str(netlist)
    rows = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {}
        for corner in corners:
            runner = ring.Runner(corner, folder / corner, jobs=1)
            for temperature in ring.TEMPERATURE_ENDS:
                print(f"  ring {corner}: band {BANDS[corner]} at VMID, {temperature} C", flush=True)
                jobs[corner, temperature] = pool.submit(ring_point, runner, BANDS[corner], temperature)
        for corner in corners:
            (f_cold, i_cold), (f_hot, i_hot) = (jobs[corner, t].result() for t in ring.TEMPERATURE_ENDS)
            rows[corner] = {
                "f_cold_ghz": f_cold / 1e9, "f_hot_ghz": f_hot / 1e9,
                "i_cold_ma": i_cold * 1e3, "i_hot_ma": i_hot * 1e3,
                "drift_pct": tuning.drift_pct([f_cold, f_hot]),
                "signed_pct": 100 * (f_hot / f_cold - 1),
            }
    del os.environ["SIGNOFF_NETLIST"]
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--changes", default="{}", help="JSON map of bias device changes")
    parser.add_argument("--name", default="base")
    parser.add_argument("--ring", action="store_true", help="add the ring runs")
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    bias = bias_text(json.loads(args.changes))
    folder = spice.ROOT / "build" / "bias_tilt" / args.name

    print(f"bias tilt {args.name}: DC runs", flush=True)
    for corner, row in dc_table(bias, folder / "dc", corners).items():
        print(f"{corner}: iring {row['iring_ma']:.3f} mA, rise {row['rise_pct']:+.2f} %, "
              f"supply {row['supply_pct_per_10mv']:+.3f} %/10 mV, vmid {row['vmid_mv']:.1f} mV "
              f"(span {row['vmid_span_mv']:.1f} mV)", flush=True)
    if args.ring:
        print(f"bias tilt {args.name}: ring runs", flush=True)
        for corner, row in ring_table(bias, folder / "ring", corners).items():
            print(f"{corner}: band {BANDS[corner]} {row['f_cold_ghz']:.4f} / {row['f_hot_ghz']:.4f} GHz, "
                  f"{row['i_cold_ma']:.3f} / {row['i_hot_ma']:.3f} mA, drift {row['drift_pct']:.2f} % "
                  f"({row['signed_pct']:+.2f} %)", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, ValueError) as error:
        print(f"bias tilt bench failed: {error}", file=sys.stderr)
        sys.exit(1)
