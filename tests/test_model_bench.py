"""Model bench assembly tests."""

import math

import pytest

from types import SimpleNamespace

from benches import model as bench
from lipsq import cosim, fit, model, noise, spice


def blocks(fine_per_v=0.7, ip_ua=13.0):
    f_top, step = 7.5e9, 0.1
    bands = {band: f_top / (1 + step * band) for band in (0, 3, 5, 15)}
    return {
        "ring": {"band": 5, "f_band_hz": bands[5], "bands_hz": bands, "f_top_hz": f_top, "band_step": step,
                 "kvco_hz_per_v": fine_per_v * bands[5], "fine_per_v": fine_per_v, "pushing_hz_per_v": 1e9},
        "detector": {"ip_ua": ip_ua, "td_ps": 15.0, "kpd_a_per_rad": ip_ua * 1e-6 / math.pi, "ip_spread_pct": 3.0},
        "r_ohm": 4.6e3, "c1_f": 36e-12, "c2_f": 1.2e-12,
    }


def test_reference_ends_use_their_own_bands():
    fitted = blocks()
    band_high, f_high, vlock_high = bench.band_at(fitted, 312.5e6)
    band_low, f_low, vlock_low = bench.band_at(fitted, 250e6)
    assert band_high == 5
    assert band_low == fit.nearest_band(7.5e9, 0.1, 4.0e9)
    assert f_low == pytest.approx(7.5e9 / (1 + 0.1 * band_low))
    assert vlock_high == pytest.approx(fit.VMID + (5.0e9 / f_high - 1) / 0.7)
    assert fit.VMID - 0.125 < vlock_low < fit.VMID + 0.125


def test_low_reference_takes_its_chosen_band_and_its_own_run():
    fitted = blocks()
    # band 7 ran 1 % faster than the law, and the search chose it for 4.0 GHz
    measured = 1.01 * 7.5e9 / (1 + 0.1 * 7)
    fitted["ring"]["bands_hz"][7] = measured
    fitted["ring"]["chosen"] = {5.0e9: 5, 4.0e9: 7}
    band, f_band, vlock = bench.band_at(fitted, 250e6)
    assert (band, f_band) == (7, measured)
    assert vlock == pytest.approx(fit.VMID + (4.0e9 / measured - 1) / 0.7)
    assert bench.band_at(fitted, 312.5e6)[:2] == (5, fitted["ring"]["f_band_hz"])


def test_loop_takes_the_gain_of_its_band():
    fitted = blocks()
    high, low = bench.build_loop(fitted, 312.5e6), bench.build_loop(fitted, 250e6)
    assert high.kvco_hz_per_v == pytest.approx(fitted["ring"]["kvco_hz_per_v"])
    assert low.kvco_hz_per_v / high.kvco_hz_per_v == pytest.approx(bench.band_at(fitted, 250e6)[1] / 5.0e9, rel=0.06)
    assert high.kpd_a_per_rad == pytest.approx(13e-6 / math.pi)
    assert high.ip_a == pytest.approx(13e-6)
    assert high.td_s == pytest.approx(15e-12)


def test_doubled_detector_current_raises_the_bandwidth():
    nominal = model.bandwidth_hz(bench.build_loop(blocks(), 312.5e6))
    doubled = model.bandwidth_hz(bench.build_loop(blocks(ip_ua=26.0), 312.5e6))
    assert doubled / nominal > 1.5


def test_parameters_of_the_behavioural_loop():
    parameters = bench.model_parameters(blocks(), 250e6)
    assert set(parameters) == {"fref_hz", "f_top_hz", "band_step", "fine_per_v", "vmid_v", "ip_a", "td_s",
                               "kpd_a_per_rad", "sharpness", "method", "r_ohm", "c1_f", "c2_f"}
    assert parameters["fref_hz"] == 250e6
    assert parameters["ip_a"] == pytest.approx(13e-6)
    assert parameters["td_s"] == pytest.approx(15e-12)
    assert parameters["kpd_a_per_rad"] == pytest.approx(13e-6 / math.pi)
    assert parameters["c1_f"] == pytest.approx(36e-12)
    start = {"vmid_v": 0.3081, "vctrl_start_v": 0.3090, "search_offset": 0.002}
    measured = bench.model_parameters(blocks(), 250e6, start)
    assert (measured["vmid_v"], measured["vctrl_start_v"], measured["search_offset"]) == (0.3081, 0.3090, 0.002)
    cosim.merged(measured)


SETTLE = {"settled_vmid_v": 0.3251, "settled_iring_a": 3.848e-3, "end_vctrl_v": 0.3252, "end_iring_a": 3.886e-3}


def test_start_of_a_known_bias_step():
    start = bench.start_figures(SETTLE, 0.64)
    assert start["vmid_v"] == 0.3251
    assert start["vctrl_start_v"] == 0.3252
    assert start["preset_error_mv"] == pytest.approx(0.1)
    assert start["bias_end_pct"] == pytest.approx(100 * (3.886 / 3.848 - 1))
    assert start["search_offset"] == pytest.approx((3.886 / 3.848) ** 0.64 - 1)


def test_start_offset_follows_the_sign_and_the_gain():
    low = bench.start_figures(dict(SETTLE, end_iring_a=3.810e-3), 0.64)
    assert low["search_offset"] < 0 < bench.start_figures(SETTLE, 0.64)["search_offset"]
    doubled = bench.start_figures(SETTLE, 1.28)["search_offset"]
    assert doubled == pytest.approx(2 * bench.start_figures(SETTLE, 0.64)["search_offset"], rel=0.02)


@pytest.mark.parametrize("settle, gain", [({k: v for k, v in SETTLE.items() if k != "end_iring_a"}, 0.64),
                                          (dict(SETTLE, settled_iring_a=-1e-3), 0.64), (SETTLE, 64.0)])
def test_garbled_bias_step_fails(settle, gain):
    with pytest.raises(ValueError):
        bench.start_figures(settle, gain)


def patch_bench(monkeypatch, logic):
    """The model bench with every block measurement stood in for, and the behavioural loop as given."""
    fitted = blocks()
    fitted["ring"].update(cpu_s=1.0)
    fitted["detector"].update(ip_up_ua=13.0, ip_dn_ua=13.0, replica_up_scale=1.0, replica_dn_scale=1.0,
                              leakage_na=0.1, cpu_s=2.0)
    monkeypatch.setattr(bench, "measure_blocks", lambda corner, folder: fitted)
    budget = SimpleNamespace(notes={"ring": "kicks"}, shares_ps={"ring": 1.5}, percent=lambda name: 100.0)
    estimate = SimpleNamespace(notes=[], budget=budget, cpu_s=3.0,
                               figures={"jitter_rms_ps": 1.5, "ringsrc_noise_dbc": -91.0, "dlnf_dlni": 0.64})
    measured = SimpleNamespace(path={"pole_hz": 1e9})
    monkeypatch.setattr(noise, "measure_sources", lambda *args, **kwargs: measured)
    monkeypatch.setattr(noise, "budget", lambda *args, **kwargs: estimate)
    monkeypatch.setattr(bench.current, "settle_run", lambda corner, folder, max_step_s: SETTLE)
    monkeypatch.setattr(cosim, "loop_figures", logic)


def test_bench_prints_every_figure(monkeypatch, capsys, tmp_path):
    patch_bench(monkeypatch, lambda params, folder, report: {"lock_time_us": 1.8, "monitor_alarm_windows": 1.45,
                                                               "monitor_false_alarms": 0, "cpu_s": 4.0})
    assert bench.main(["--corner", "tt", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    for name in ("bandwidth_min_mhz", "bandwidth_max_mhz", "phase_margin_min_deg", "supply_step_error_deg",
                 "ip_spread_pct", "band", "kvco_ghz_per_v", "kpd_ua_per_rad", "ip_ua", "td_ps",
                 "pushing_ghz_per_v", "bench_cpu_s", "jitter_rms_ps", "ringsrc_noise_dbc", "lock_time_us",
                 "monitor_alarm_windows", "monitor_false_alarms", "jitter_cpu_s", "logic_cpu_s", "start_vmid_v",
                 "start_search_offset_pct", "start_cpu_s", "cosim_kpd_ua_per_rad", "cosim_td_ps"):
        assert float(printed[name]) == float(printed[name])
    assert float(printed["lock_time_us"]) == pytest.approx(1.8)
    assert float(printed["cosim_kpd_ua_per_rad"]) == pytest.approx(13 / math.pi, rel=1e-3)
    assert float(printed["bandwidth_min_mhz"]) < float(printed["bandwidth_max_mhz"])


def test_bench_refuses_a_falling_tuning_curve(monkeypatch, tmp_path):
    fitted = blocks()
    fitted["ring"]["kvco_hz_per_v"] = -3e9
    monkeypatch.setattr(bench, "measure_blocks", lambda corner, folder: fitted)
    with pytest.raises(ValueError, match="falls"):
        bench.main(["--corner", "tt", "--folder", str(tmp_path)])


def test_bias_step_falls_back_to_a_smaller_step(monkeypatch, tmp_path):
    tried = []

    def settle_run(corner, folder, max_step_s):
        tried.append(max_step_s)
        if max_step_s > 6e-12:
            raise bench.spice.SpiceError("the Bias step collapsed its time step with trap 20 ps")
        return SETTLE

    monkeypatch.setattr(bench.current, "settle_run", settle_run)
    assert bench.bias_step("ff", tmp_path) == SETTLE
    assert tried == [10e-12, 8e-12, 5e-12]


def test_bias_step_that_collapses_at_every_step_fails(monkeypatch, tmp_path):
    def settle_run(corner, folder, max_step_s):
        raise bench.spice.SpiceError("the Bias step collapsed its time step with trap 20 ps")

    monkeypatch.setattr(bench.current, "settle_run", settle_run)
    with pytest.raises(bench.spice.SpiceError, match="collapsed"):
        bench.bias_step("ff", tmp_path)


def test_a_loop_that_never_settles_leaves_only_its_own_rows_without_a_figure(monkeypatch, capsys, tmp_path):
    def never_settles(params, folder, report):
        raise cosim.CosimError("phase error not within 10 ps for the last 64 cycles")

    patch_bench(monkeypatch, never_settles)
    assert bench.main(["--corner", "tt", "--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert "lock and monitor figures not measured: phase error not within 10 ps" in out
    for name in ("lock_time_us", "monitor_alarm_windows", "monitor_false_alarms"):
        assert name not in printed
    assert float(printed["bandwidth_min_mhz"]) > 0


def test_a_simulator_failure_in_the_behavioural_loop_still_stops_the_bench(monkeypatch, tmp_path):
    def fails(params, folder, report):
        raise spice.SpiceError("ngspice reported: Error: no such vector")

    patch_bench(monkeypatch, fails)
    with pytest.raises(spice.SpiceError):
        bench.main(["--corner", "tt", "--folder", str(tmp_path)])
