"""Decks and measurements of the oscillator's current path."""

import math
import re
from pathlib import Path

from lipsq import spice

BENCHES = spice.ROOT / "benches"
CELLS = ["bias", "ringsrc", "lpf", "ring", "clkbuf"]
VMID = 0.325
BIAS_STEP_S = 128e-9
ENABLE_AT_S = 1e-9
RING_LOAD_OHM = 38.0
RING_VOLTS = 0.42


def parse_measures(log, names):
    """Values of `name = value` lines of an ngspice log; a missing name raises."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE | re.IGNORECASE)
        if not found:
            raise spice.SpiceError(f"the run printed no {name}")
        values[name] = float(found[-1])
        if not math.isfinite(values[name]):
            raise spice.SpiceError(f"{name} is not finite")
    return values


def header(corner, temperature=None, vdd=None):
    """Corner header, with the supply and temperature moved where asked."""
    text = spice.header(corner, temperature=temperature)
    if vdd is not None:
        text, count = re.subn(r"^\.param\s+vdd\s*=\s*\S+$", f".param vdd={vdd}", text, flags=re.MULTILINE)
        if count != 1:
            raise spice.SpiceError("the corner header has no single vdd parameter")
    return text


def ring_deck(corner, band, vctrl, temperature=None, vdd=None):
    """The ring tuning bench at one band, control voltage, temperature and supply."""
    title, _, body = (BENCHES / "ring_tune.sp").read_text().partition("\n")
    body, count_band = re.subn(r"^\.param band=\S+$", f".param band={band}", body, flags=re.MULTILINE)
    body, count_vctrl = re.subn(r"^\.param vctrl=\S+$", f".param vctrl={vctrl}", body, flags=re.MULTILINE)
    if count_band != 1 or count_vctrl != 1:
        raise spice.SpiceError("the ring tuning bench lost its band or vctrl parameter")
    return "\n".join([title, header(corner, temperature, vdd), spice.netlist(CELLS), body])


RING_MEASURES = ["f_ghz", "iring_ma", "vmid_v", "p_src_own_mw", "p_bias_mw", "ipb_ua"]


def ring_run(corner, folder, band, vctrl, temperature=None, vdd=None):
    log = spice.run(ring_deck(corner, band, vctrl, temperature, vdd), folder, "ring")
    values = parse_measures(log, RING_MEASURES)
    if not 1.0 < values["f_ghz"] < 12.0:
        raise spice.SpiceError(f"the ring ran at {values['f_ghz']:.3f} GHz")
    return values


def drift_pct(frequencies):
    """Span of the frequencies in percent of their mean."""
    frequencies = list(frequencies)
    if len(frequencies) < 2 or min(frequencies) <= 0:
        raise ValueError("drift needs two or more positive frequencies")
    mean = sum(frequencies) / len(frequencies)
    return 100 * (max(frequencies) - min(frequencies)) / mean


def current_gain(f_low, f_high, i_low, i_high):
    """G = d ln f / d ln IRING between two points of one band."""
    if min(f_low, f_high, i_low, i_high) <= 0:
        raise ValueError("gain needs positive frequencies and currents")
    if i_low == i_high:
        raise ValueError("gain needs two different currents")
    return math.log(f_high / f_low) / math.log(i_high / i_low)


def phase_noise_dbc(f0, gain, noise_a, current_a, offset_hz):
    """L(fm) of a relative current noise through the ring's current gain."""
    if min(f0, current_a, offset_hz) <= 0 or noise_a < 0:
        raise ValueError("phase noise needs positive frequency, current and offset")
    deviation = f0 * gain * noise_a / current_a
    if deviation == 0:
        raise ValueError("zero current noise")
    return 10 * math.log10(0.5 * (deviation / offset_hz) ** 2)


def settle_error_pct(value, settled):
    if settled == 0:
        raise ValueError("settled value is zero")
    return 100 * abs(value - settled) / abs(settled)


SOURCE = """* ring current path with the ring as its load resistance
Vdd vdd 0 {vdd}
Vsrc vdd_src vdd 0
Vbias vdd_bias vdd 0
Xbias vdd_bias 0 en settle vmid icoarse bias
Xsrc vdd_src 0 vctrl vmid icoarse en vring ipb inb ringsrc
Rload vring vring_meter {RLOAD}
Vmeter vring_meter vring_rest 0
Vload vring_rest 0 {VREST}
Hsense isense 0 Vmeter 1
* one detector unit on the replica bias
Vpp pdrain 0 0.325
Npu pdrain ipb vdd_src vdd_src pmos_lvt l=40n nfin=4
"""


def _source(vdd_expression="{vdd}"):
    text = SOURCE.replace("{RLOAD}", f"{RING_LOAD_OHM}")
    text = text.replace("{VREST}", f"{RING_VOLTS - 3.7e-3 * RING_LOAD_OHM:.4f}")
    return text.replace("Vdd vdd 0 {vdd}", f"Vdd vdd 0 {vdd_expression}")


def noise_deck(corner, vctrl=VMID):
    """.noise of IRING at a fixed VCTRL, with EN high and SETTLE low."""
    return "\n".join([
        "Lipsq ring current noise",
        header(corner),
        spice.netlist(["bias", "ringsrc"]),
        _source(),
        "Ven en 0 {vdd}",
        "Vset settle 0 0",
        f"Vctl vctrl 0 dc {vctrl} ac 1",
        ".control",
        "op",
        "let iring_a = i(Vmeter)",
        "let src_w = -i(Vsrc)*v(vdd) - i(Vmeter)*v(vdd)",
        "let bias_w = -i(Vbias)*v(vdd)",
        "let ipb_a = i(Vpp)",
        "print iring_a src_w bias_w ipb_a",
        "noise v(isense) Vctl dec 10 10k 100meg",
        "setplot noise1",
        "print onoise_spectrum",
        "noise v(isense) Vctl dec 1 1meg 1meg 1",
        "print all",
        ".endc",
        ".end",
    ])


def spectrum_at(log, frequency):
    """Value of the printed onoise spectrum at the listed frequency nearest to the one asked."""
    rows = re.findall(r"^\d+\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    points = [(float(f), float(v)) for f, v in rows]
    if not points:
        raise spice.SpiceError("the noise run printed no spectrum")
    nearest = min(points, key=lambda point: abs(math.log(point[0] / frequency)))
    if abs(math.log(nearest[0] / frequency)) > 0.05:
        raise spice.SpiceError(f"the noise spectrum has no point near {frequency:g} Hz")
    return nearest[1]


NOISE_MEASURES = ["iring_a", "src_w", "bias_w", "ipb_a"]


VMID_SOURCES = ("r.xbias.rmf", "r.xbias.rtop", "r.xbias.rbot", "n.xbias.npsw", "n.xbias.nnsw")


def noise_contributions(log):
    """Output noise at 1 MHz by device, from the summary of the one-point noise run."""
    found = re.findall(r"^onoise_([a-z0-9_.]+)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE | re.IGNORECASE)
    shares = {}
    for name, value in found:
        name = name.lower()
        if name in ("spectrum", "total") or name.endswith(("_id", "_1overf", "_thermal", "_rd", "_rs", "_igs", "_igd", "_igb")):
            continue
        shares[name] = float(value)
    if not shares:
        raise spice.SpiceError("the noise run printed no contributions")
    return shares


def group_noise(shares):
    """Root-sum-square of the contributions of VMID, the rest of bias, and ringsrc."""
    groups = {"vmid": 0.0, "bias": 0.0, "ringsrc": 0.0}
    for name, value in shares.items():
        if name in VMID_SOURCES:
            key = "vmid"
        elif ".xbias." in name:
            key = "bias"
        elif ".xsrc." in name:
            key = "ringsrc"
        else:
            continue
        groups[key] += value ** 2
    return {key: math.sqrt(value) for key, value in groups.items()}


def noise_run(corner, folder):
    log = spice.run(noise_deck(corner), folder, "noise")
    values = parse_measures(log, NOISE_MEASURES)
    for name, frequency in (("onoise_100k", 1e5), ("onoise_1meg", 1e6), ("onoise_10meg", 1e7)):
        values[name] = spectrum_at(log, frequency)
    values.update({f"group_{key}": value for key, value in group_noise(noise_contributions(log)).items()})
    return values


def settle_deck(corner, settled=False, step_s=BIAS_STEP_S, method="trap", rise=20e-12, max_step_s=5e-12):
    """Power-up from BIAS_EN rising, SETTLE high for the Bias step, PRESET high.

    The loop filter starts at 0 V, from the operating point with EN low. With
    settled, the deck is the operating point with EN high and SETTLE low.
    """
    vdd = spice.corners_vdd(corner)
    end = ENABLE_AT_S + step_s
    stop = end + 2e-9
    if settled:
        enable, settle = f"{vdd}", "0"
    else:
        enable = f"pwl(0 0 {ENABLE_AT_S:.4e} 0 {ENABLE_AT_S + rise:.4e} {vdd})"
        settle = f"pwl(0 0 {ENABLE_AT_S:.4e} 0 {ENABLE_AT_S + rise:.4e} {vdd} {end:.4e} {vdd} {end + rise:.4e} 0)"
    lines = [
        "Lipsq bias step",
        header(corner),
        spice.netlist(["bias", "ringsrc", "lpf"]),
        _source(),
        "* drive EN, SETTLE and PRESET through two inverters each",
        f"Vnen nen 0 {enable}",
        f"Vnset nset 0 {settle}",
        "Xien vdd 0 nen enb drive_inv",
        "Xien2 vdd 0 enb en drive_inv",
        "Xiset vdd 0 nset setb drive_inv",
        "Xiset2 vdd 0 setb settle drive_inv",
        "Xpre vdd 0 0 preset drive_inv",
        ".subckt drive_inv VDD VSS IN OUT",
        "Np OUT IN VDD VDD pmos_lvt l=20n nfin=4",
        "Nn OUT IN VSS VSS nmos_lvt l=20n nfin=4",
        ".ends drive_inv",
        "Xlpf vctrl vmid preset 0 lpf",
        f".option method={method} rshunt=1e12",
        ".control",
    ]
    if settled:
        lines += ["op", "let settled_iring_a = i(Vmeter)", "let settled_vmid_v = v(vmid)",
                  "print settled_iring_a settled_vmid_v"]
    else:
        lines += [
            f"tran {max_step_s:.4e} {stop:.4e} 0 {max_step_s:.4e}",
            f"meas tran end_iring_a find i(Vmeter) at={end:.4e}",
            f"meas tran end_vctrl_v find v(vctrl) at={end:.4e}",
            f"meas tran end_vmid_v find v(vmid) at={end:.4e}",
            f"meas tran late_iring_a find i(Vmeter) at={stop:.4e}",
        ]
    return "\n".join(lines + [".endc", ".end"])


SETTLED_MEASURES = ["settled_iring_a", "settled_vmid_v"]
STEP_MEASURES = ["end_iring_a", "end_vctrl_v", "end_vmid_v", "late_iring_a"]


# The power-up step collapses the time step at some corners, at the EN edge where
# the boost legs, the fast divider and the core all start at once. Each attempt
# below changes only the integration method or the 20 ps edge of the drivers.
SETTLE_ATTEMPTS = (("trap", 20e-12), ("gear", 20e-12), ("trap", 50e-12), ("gear", 50e-12))


def settle_run(corner, folder, max_step_s=5e-12):
    values = parse_measures(spice.run(settle_deck(corner, settled=True), folder, "settled"), SETTLED_MEASURES)
    errors = []
    for method, rise in SETTLE_ATTEMPTS:
        try:
            log = spice.run(settle_deck(corner, method=method, rise=rise, max_step_s=max_step_s), folder, "step")
        except spice.SpiceError as error:
            if "timestep too small" not in str(error).lower():
                raise
            errors.append(f"{method} {rise * 1e12:.0f} ps")
            continue
        values.update(parse_measures(log, STEP_MEASURES))
        values["attempt"] = f"{method}, {rise * 1e12:.0f} ps edges"
        return values
    raise spice.SpiceError("the Bias step collapsed its time step with " + ", ".join(errors))


def supply_step_deck(corner, step_v=0.02, stop_s=60e-9):
    """A supply step of step_v with a 100 ps edge at 2 ns, EN high, SETTLE low, VCTRL held.

    The excursion is taken from 3 ns on, which leaves out the coupling spike of
    the edge itself, shorter than one reference cycle.
    """
    vdd = spice.corners_vdd(corner)
    return "\n".join([
        "Lipsq supply step",
        header(corner),
        spice.netlist(["bias", "ringsrc"]),
        _source(f"pwl(0 {vdd} 2n {vdd} 2.1n {vdd + step_v})"),
        "Ven en 0 {vdd}",
        "Vset settle 0 0",
        f"Vctl vctrl 0 {VMID}",
        ".option method=trap",
        ".control",
        f"tran 10p {stop_s:.4e} 0 20p",
        "meas tran before_iring_a find i(Vmeter) at=1.9n",
        f"meas tran max_iring_a max i(Vmeter) from=3n to={stop_s:.4e}",
        f"meas tran min_iring_a min i(Vmeter) from=3n to={stop_s:.4e}",
        f"meas tran after_iring_a find i(Vmeter) at={stop_s - 1e-10:.4e}",
        ".endc",
        ".end",
    ])


SUPPLY_STEP_MEASURES = ["before_iring_a", "max_iring_a", "min_iring_a", "after_iring_a"]


def supply_step_run(corner, folder, step_v=0.02):
    return parse_measures(spice.run(supply_step_deck(corner, step_v), folder, "supply_step"), SUPPLY_STEP_MEASURES)


def peak_step_pct(before, largest, smallest):
    """Largest excursion of a trace from its value before a step, in percent of that value."""
    if before == 0:
        raise ValueError("value before the step is zero")
    return 100 * max(abs(largest - before), abs(smallest - before)) / abs(before)


def leakage_deck(corner, temperature=125):
    """Current into VCTRL from the open preset switch and the ringsrc input, at both window ends."""
    return "\n".join([
        "Lipsq control leakage",
        header(corner, temperature=temperature),
        spice.netlist(["bias", "ringsrc", "lpf"]),
        _source(),
        "Ven en 0 {vdd}",
        "Vset settle 0 0",
        "Vpre preset 0 0",
        "Xlpf vctrl_f vmid preset 0 lpf",
        "* hold each end of the window on the filter node and on the ringsrc input",
        "Vfilter vctrl_f 0 0.2",
        "Vin vctrl 0 0.2",
        ".control",
        "op",
        "let low_switch_a = i(Vfilter)",
        "let low_input_a = i(Vin)",
        "print low_switch_a low_input_a",
        "alter Vfilter dc = 0.45",
        "alter Vin dc = 0.45",
        "op",
        "let high_switch_a = i(Vfilter)",
        "let high_input_a = i(Vin)",
        "print high_switch_a high_input_a",
        ".endc",
        ".end",
    ])


LEAKAGE_MEASURES = ["low_switch_a", "low_input_a", "high_switch_a", "high_input_a"]


def leakage_run(corner, folder, temperature=125):
    return parse_measures(spice.run(leakage_deck(corner, temperature), folder, "leakage"), LEAKAGE_MEASURES)


def worst_abs(values):
    """Largest magnitude of a set of signed values."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(abs(value) for value in values)
