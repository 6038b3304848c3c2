import math
import re
from pathlib import Path

import numpy as np
import pytest

from lipsq import noise, spice

CASES = Path(__file__).parent / "cases"
PERIOD = 200e-12


def taps(time, delay=None):
    """Eight sine taps 45 degrees apart, each later by delay(t) where given."""
    shift = np.zeros_like(time) if delay is None else delay
    wave = {"time": time}
    for index, tap in enumerate(noise.TAPS):
        wave[tap] = 0.22 + 0.2 * np.sin(2 * math.pi * (time - shift - index * PERIOD / 8) / PERIOD)
    return wave


def kicked_pair(delays, spacing=3):
    times = noise.kick_times(1e-9, PERIOD, kicks=len(delays), spacing=spacing)
    time = np.arange(0.0, times[-1] + spacing * PERIOD, 0.25e-12)
    delay = np.zeros_like(time)
    for start, step in zip(times, delays):
        delay += np.where(time > start + noise.KICK_WIDTH_S, step, 0.0)
    return times, taps(time), taps(time, delay)


def test_kick_delays_and_phases_are_recovered():
    print("kicks: eight known delays on sine taps")
    phases_expected = (np.arange(8) / 8 + noise.KICK_WIDTH_S / 2 / PERIOD) % 1.0
    delays = -300e-15 * np.cos(2 * math.pi * phases_expected)
    times, reference, kicked = kicked_pair(delays)
    phases, measured, scatter = noise.kick_shifts(reference, kicked, times, 2e-15, 0.5e-9)
    assert measured == pytest.approx(delays, abs=1e-16)
    assert phases == pytest.approx(phases_expected, abs=1e-3)
    assert np.max(scatter) < 1e-15


def test_kick_delay_sign_follows_the_later_run():
    delays = np.linspace(-200e-15, 400e-15, 6)
    times, reference, kicked = kicked_pair(delays)
    _, forward, _ = noise.kick_shifts(reference, kicked, times, 2e-15, 0.5e-9)
    _, backward, _ = noise.kick_shifts(kicked, reference, times, 2e-15, 0.5e-9)
    assert forward == pytest.approx(delays, abs=1e-16)
    assert backward == pytest.approx(-delays, abs=1e-16)


def test_runs_that_lost_step_fail():
    times, reference, kicked = kicked_pair(np.array([0.0, 60e-12, 0.0]))
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(reference, kicked, times, 2e-15, 0.5e-9)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(reference, reference, times, 0.0, 0.5e-9)


def test_kick_phases_step_evenly():
    times = noise.kick_times(2e-9, PERIOD, kicks=24, spacing=3)
    phases = (times / PERIOD) % 1.0
    steps = np.diff(phases) % 1.0
    assert steps == pytest.approx(np.full(23, 1 / 24))


def test_kick_source_carries_the_charge():
    line = noise.kick_source([1e-9, 2e-9], 2e-15)
    values = [float(word) for word in re.search(r"pwl\((.*)\)", line).group(1).split()]
    time, current = np.array(values[0::2]), np.array(values[1::2])
    assert np.trapezoid(current, time) == pytest.approx(4e-15, rel=1e-6)
    assert line.startswith("Ikick 0 p0")
    assert noise.kick_source([], 2e-15) == ""
    zero = noise.kick_source([1e-9], 0.0)
    assert "1.000000e-09" in zero


def test_white_noise_through_a_flat_isf():
    offsets = np.array([1e5, 1e6])
    phases = np.arange(24) / 24
    bias = np.arange(16) / 16
    white = np.full(16, 1e-22)
    flicker = np.zeros((16, 2))
    psd = noise.device_phase_psd(offsets, 5e9, phases, np.full(24, 100.0), bias, white, flicker)
    assert psd == pytest.approx(5e9 ** 2 * 100.0 ** 2 * 1e-22 / offsets ** 2, rel=1e-9)
    doubled = noise.device_phase_psd(offsets, 5e9, phases, np.full(24, 200.0), bias, white, flicker)
    assert 10 * np.log10(doubled / psd) == pytest.approx(np.full(2, 20 * math.log10(2)))


def test_flicker_needs_a_mean_isf():
    offsets = np.array([1e6])
    phases = np.arange(24) / 24
    bias = np.arange(16) / 16
    flicker = np.full((16, 1), 1e-20)
    odd = 100.0 * np.cos(2 * math.pi * phases)
    psd = noise.device_phase_psd(offsets, 5e9, phases, odd, bias, np.zeros(16), flicker)
    assert psd[0] < 1e-6 * 5e9 ** 2 * 100.0 ** 2 * 1e-20 / 1e12
    flat = noise.device_phase_psd(offsets, 5e9, phases, np.full(24, 100.0), bias, np.zeros(16), flicker)
    assert flat[0] == pytest.approx(5e9 ** 2 * 100.0 ** 2 * 1e-20 / 1e12, rel=1e-9)


@pytest.mark.parametrize("noisy_half, expected_fraction", [(0, 0.5), (1, 0.0)])
def test_noise_counts_only_where_the_isf_is(noisy_half, expected_fraction):
    points = 256
    phases = np.arange(points) / points
    isf = np.where(phases < 0.5, 100.0, 0.0)
    white = np.where((phases < 0.5) == (noisy_half == 0), 1e-22, 0.0)
    psd = noise.device_phase_psd(np.array([1e6]), 5e9, phases, isf, phases, white, np.zeros((points, 1)),
                                 points=4096)
    full = 5e9 ** 2 * 100.0 ** 2 * 1e-22 / 1e12
    assert psd[0] / full == pytest.approx(expected_fraction, abs=0.01)


def test_split_flicker_of_a_known_spectrum():
    freq = np.logspace(3, 10, 29)
    density = 1e-22 + 1e-16 / freq
    white, flicker = noise.split_flicker(freq, density)
    assert white == pytest.approx(1e-22 + 1e-26)
    at = np.argmin(np.abs(freq - 1e6))
    assert flicker[at] == pytest.approx(1e-22, rel=1e-3)
    with pytest.raises(noise.NoiseError):
        noise.split_flicker(freq[:-4], density[:-4])


def test_spectrum_of_the_ring_current():
    # written by lipsq.noise.source_noise_deck at ss, band 1, VCTRL 0.325 V
    freq, density = noise.read_spectrum(CASES / "iring_noise_ss.txt")
    at = np.argmin(np.abs(freq - 1e6))
    assert math.sqrt(density[at]) == pytest.approx(462e-12, rel=0.01)


@pytest.mark.parametrize("name", ["iring_noise_garbled.txt", "absent.txt"])
def test_garbled_or_missing_spectrum_fails(name):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(CASES / name)


def test_spectrum_with_another_vector_fails(tmp_path):
    path = tmp_path / "inoise.txt"
    path.write_text(" frequency inoise_spectrum\n 1e3 1e-9\n 1e4 1e-9\n 1e5 1e-9\n")
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(path)


def test_printed_values():
    log = "Note: op done\ni(vmeter) = 3.499684e-03\nv(vmid) = 3.049089e-01\n"
    assert noise.printed(log, "i(vmeter)") == pytest.approx(3.499684e-3)
    with pytest.raises(noise.NoiseError):
        noise.printed(log, "i(vdet_up)")
    with pytest.raises(noise.NoiseError):
        noise.printed("v(vmid) = failed\n", "v(vmid)")


RING = """* test ring
.subckt ring VRING VSS P0 P1
Npa0 P0 P1 VRING VRING pmos_slvt l=20n nfin=4
Nna0 P0 P1 VSS VSS nmos_slvt l=20n
+ nfin=4
Npa1 P1 P0 VRING VRING pmos_slvt l=20n nfin=4
Nna1 P1 P0 VSS VSS nmos_slvt l=20n nfin=4
EXTRA
.ends ring
"""


def test_tap_devices_of_equal_taps():
    devices = noise.tap_devices(RING.replace("EXTRA", ""), taps=["P0", "P1"])
    assert [device.name for device in devices] == ["Npa0", "Nna0"]
    assert devices[1].parameters == {"l": "20n", "nfin": "4"}
    assert devices[0].card("N1", "d", "g", "s", "b") == "N1 d g s b pmos_slvt l=20n nfin=4"


def test_unequal_taps_fail():
    with pytest.raises(noise.NoiseError):
        noise.tap_devices(RING.replace("EXTRA", "Nstart P1 VSS VSS VSS nmos_lvt l=20n nfin=2"), taps=["P0", "P1"])
    with pytest.raises(noise.NoiseError):
        noise.tap_devices(RING.replace("EXTRA", ""), cell="nokit", taps=["P0", "P1"])


def test_instance_maps_ports_by_name():
    text = ".subckt bias VDD VSS EN SETTLE VMID ICOARSE\n.ends bias\n"
    nodes = {"VDD": "vdd", "VSS": "0", "EN": "en", "SETTLE": "settle", "VMID": "vmid", "ICOARSE": "ic"}
    assert noise.instance("Xb", "bias", text, nodes) == "Xb vdd 0 en settle vmid ic bias"
    with pytest.raises(noise.NoiseError):
        noise.instance("Xb", "bias", text.replace("ICOARSE", "ITRIM"), nodes)


def test_ring_waveform_missing_or_garbled(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_ring(tmp_path)
    (tmp_path / "ring.txt").write_text(" time v(vring)\n" + "".join(f" {i}e-12 0.4\n" for i in range(200)))
    with pytest.raises(noise.NoiseError):
        noise.read_ring(tmp_path)


@pytest.mark.ngspice
def test_noise_deck_density_is_in_volts_per_root_hertz(tmp_path):
    print("ngspice: thermal noise of 500 ohm")
    deck = """resistor noise
.temp 26.85
V1 in 0 dc 0 ac 1
R1 in out 1k
R2 out 0 1k
.option sparse
.control
set wr_singlescale
set wr_vecnames
noise v(out) v1 dec 1 1e3 1e6
setplot noise1
wrdata spectrum.txt onoise_spectrum
.endc
.end
"""
    spice.run(deck, tmp_path, "resistor")
    _, density = noise.read_spectrum(tmp_path / "spectrum.txt")
    assert density == pytest.approx(np.full(4, 4 * 1.380649e-23 * 300.0 * 500.0), rel=1e-3)


def synthetic(tmp_path, iring_noise=485e-12, gain=0.58, refbuf_s=50e-15):
    freq = np.logspace(3, 9, 25)
    flat = np.ones(freq.size)
    return noise.Measurements(
        corner="ss", folder=tmp_path,
        gain={"gain": gain, "kvco": 2.7e9, "rload": 52.0, "period": 200e-12},
        isf={"isf": np.full(24, 300.0), "scatter_pct": 1.0, "carrier": 5.0e9},
        ring_psd=2e-9 * (1e6 / noise.NOISE_FREQUENCIES_HZ) ** 2,
        path={"freq": freq, "vmid": 0.305, "iring": 3.57e-3, "ip": 13e-6, "vmid_psd": 1e-16 * flat,
              "iring_psd": iring_noise ** 2 * flat, "up_psd": 1e-23 * flat, "dn_psd": 1e-23 * flat,
              "pole_hz": 1e9},
        refbuf={"sigma_s": refbuf_s}, celsius=125.0, rscale=1.2, cscale=1.2, cpu_s=0.0)


def test_budget_of_known_measurements(tmp_path):
    print("budget: 485 pA/rtHz on 3.57 mA through 0.58, ring at -90 dBc/Hz")
    result = noise.budget(synthetic(tmp_path))
    figures = result.figures
    assert figures["ringsrc_noise_dbc"] == pytest.approx(-71.1, abs=0.1)
    assert figures["ring_noise_dbc"] == pytest.approx(-90.0, abs=0.05)
    assert figures["ring_ringsrc_noise_dbc"] == pytest.approx(-71.05, abs=0.1)
    shares = result.budget.shares_ps
    assert figures["jitter_rms_ps"] == pytest.approx(math.sqrt(sum(value ** 2 for value in shares.values())))
    assert (tmp_path / "phase_noise.txt").is_file()


def test_budget_follows_the_current_noise(tmp_path):
    low = noise.budget(synthetic(tmp_path, 100e-12)).figures
    high = noise.budget(synthetic(tmp_path, 200e-12)).figures
    assert high["ringsrc_noise_dbc"] - low["ringsrc_noise_dbc"] == pytest.approx(20 * math.log10(2))
    assert high["jitter_ringsrc_ps"] == pytest.approx(2 * low["jitter_ringsrc_ps"], rel=1e-9)


def test_noise_abort_fails_the_run():
    with pytest.raises(spice.SpiceError):
        spice.check_log("doAnalyses: ac input not found\n\nnoise simulation(s) aborted\n")


def test_far_end_of_each_tap_device():
    devices = {device.name: device for device in noise.subckt_devices(RING.replace("EXTRA", ""), "ring")}
    assert noise.far_end_isf(devices["Npa0"], "P0", -168.0) == -168.0
    assert noise.far_end_isf(devices["Nna0"], "P0", -168.0) == 0.0
    with pytest.raises(noise.NoiseError):
        noise.far_end_isf(noise.Device("Npass", "P0", "G", "P1", "VSS", "nmos_lvt", {}), "P0", -168.0)


def test_header_values_on_one_or_several_lines():
    header = "* ss\n.temp 125\n.param vdd=0.665 rscale=1.2\n.param cscale = 1.2\n"
    assert noise.header_value(header, "temp") == 125.0
    assert noise.header_value(header, "rscale") == 1.2
    assert noise.header_value(header, "cscale") == 1.2
    with pytest.raises(noise.NoiseError):
        noise.header_value(header, "wire")
    with pytest.raises(noise.NoiseError):
        noise.header_value(header + ".param rscale=0.8\n", "rscale")


def test_budget_names_every_share_that_is_not_simulated(tmp_path):
    shares = noise.budget(synthetic(tmp_path)).budget.shares_ps
    assert {"reference_allowance", "dividers_allowance", "buffers_allowance", "refbuf"} <= set(shares)
    assert not {"reference", "dividers", "buffers"} & set(shares)
    assert shares["buffers_allowance"] == pytest.approx(noise.BUFFERS_PS)


def test_divider_edge_jitter_is_low_passed_by_the_loop(tmp_path):
    # white edge jitter at 312.5 MHz, times 16 in phase, passes only within the loop's bandwidth
    share = noise.budget(synthetic(tmp_path)).budget.shares_ps["dividers_allowance"]
    print(f"dividers: {noise.DIVIDER_EDGE_PS} ps an edge gives {share:.3f} ps at the output")
    assert 0.03 < share < 0.5 * noise.DIVIDER_EDGE_PS


def test_refbuf_share_follows_its_edge_jitter(tmp_path):
    low = noise.budget(synthetic(tmp_path, refbuf_s=50e-15)).budget.shares_ps["refbuf"]
    high = noise.budget(synthetic(tmp_path, refbuf_s=100e-15)).budget.shares_ps["refbuf"]
    assert high == pytest.approx(2 * low, rel=1e-9)
    dividers = noise.budget(synthetic(tmp_path)).budget.shares_ps["dividers_allowance"]
    assert low == pytest.approx(dividers * 50e-15 / (noise.DIVIDER_EDGE_PS * 1e-12), rel=1e-9)


@pytest.mark.parametrize("pushing", [1e9, -1e9])
def test_supply_noise_is_printed_beside_the_total(tmp_path, pushing):
    figures = noise.budget(synthetic(tmp_path), pushing_hz_per_v=pushing).figures
    doubled = noise.budget(synthetic(tmp_path), pushing_hz_per_v=2 * pushing).figures
    assert figures["supply_noise_nv_rthz"] == pytest.approx(10.0)
    assert doubled["jitter_supply_ps"] == pytest.approx(2 * figures["jitter_supply_ps"], rel=1e-9)
    assert figures["jitter_with_supply_noise_ps"] == pytest.approx(
        math.hypot(figures["jitter_rms_ps"], figures["jitter_supply_ps"]))
    assert figures["jitter_rms_ps"] == noise.budget(synthetic(tmp_path)).figures["jitter_rms_ps"]
    assert "jitter_supply_ps" not in noise.budget(synthetic(tmp_path)).figures


def test_measured_pole_moves_the_margin(tmp_path):
    fast = synthetic(tmp_path)
    slow = synthetic(tmp_path)
    slow.path["pole_hz"] = 0.3e9
    assert noise.budget(fast).figures["phase_margin_deg"] > noise.budget(slow).figures["phase_margin_deg"] + 0.3


@pytest.mark.parametrize("values", [(1e-3, 700.0, 2e10), (2e-3, 700.0, 2e10), (1e-3, 700.0, 4e10)])
def test_refbuf_edge_jitter_of_known_noise(values):
    noise_v, gain, slew = values
    assert noise.edge_jitter_s(noise_v, gain, slew) == pytest.approx(noise_v / gain / slew)


@pytest.mark.parametrize("values", [(0.0, 700.0, 2e10), (1e-3, 0.5, 2e10), (1e-3, 700.0, -2e10),
                                    (float("nan"), 700.0, 2e10)])
def test_garbled_refbuf_figures_fail(values):
    with pytest.raises(noise.NoiseError):
        noise.edge_jitter_s(*values)


def test_refbuf_noise_run(tmp_path):
    print("refbuf at its switching point at tt")
    runs = noise.Runs(tmp_path, print)
    values = noise.refbuf_jitter(runs, "tt")
    print(values)
    assert 0.2 < values["trip"] < 0.5
    assert values["gain"] > 10
    assert 1e-16 < values["sigma_s"] < 1e-12
