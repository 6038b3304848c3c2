import numpy as np
import pytest

from lipsq import fallback


def test_reference_edges_and_step():
    text = fallback.reference_pwl(1e-9, 3, 0.7, period=3.2e-9, step_cycle=2, step_s=100e-12)
    values = [float(item) for item in text.split()]
    times, levels = values[0::2], values[1::2]
    rising = [time for time, level, before in zip(times[1:], levels[1:], levels[:-1]) if level > before]
    starts = [time - fallback.EDGE_S for time in rising]
    assert starts == pytest.approx([1e-9, 4.2e-9, 7.4e-9 - 100e-12])
    assert max(levels) == pytest.approx(0.7)


def test_reference_rejects_bad_input():
    with pytest.raises(ValueError):
        fallback.reference_pwl(-1e-9, 3, 0.7)
    with pytest.raises(ValueError):
        fallback.reference_pwl(1e-9, 3, 0.7, period=3.2e-9, step_cycle=1, step_s=2e-9)


def test_count_edges_half_open_window():
    edges = np.arange(0, 10) * 1e-9
    assert fallback.count_edges(edges, 0.0, 5e-9) == 5
    assert fallback.count_edges(edges, 0.5e-9, 5.5e-9) == 5
    with pytest.raises(ValueError):
        fallback.count_edges(edges, 5e-9, 1e-9)


def test_correction_sign():
    before = np.zeros(5)
    after = 30e-12 * np.exp(-np.arange(10) / 3)
    assert fallback.correction_sign(before, after, 0.30, 0.31) == 1
    assert fallback.correction_sign(before, after, 0.31, 0.30) == 0
    assert fallback.correction_sign(before, 30e-12 * np.ones(10), 0.30, 0.31) == 0
    with pytest.raises(ValueError):
        fallback.correction_sign(before, -after, 0.30, 0.31)
    with pytest.raises(ValueError):
        fallback.correction_sign(before, after[:2], 0.30, 0.31)


def test_agreement_error():
    transistor = np.sin(np.linspace(0, 3, 20))
    assert fallback.agreement_error_pct(transistor, transistor) == pytest.approx(0.0)
    assert fallback.agreement_error_pct(transistor, 2 * transistor) == pytest.approx(100.0)
    assert fallback.agreement_error_pct(transistor, -transistor) == pytest.approx(200.0)
    assert fallback.agreement_error_pct(transistor, 0.9 * transistor) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        fallback.agreement_error_pct(transistor, transistor[:-1])
    with pytest.raises(ValueError):
        fallback.agreement_error_pct(np.zeros(8), np.zeros(8))


def ring_points(ni=3.0, nf=1.8):
    return [{"vring_v": vring, "iring_a": 3.77e-3 * (vring / 0.423) ** ni, "f_hz": 5.05e9 * (vring / 0.423) ** nf}
            for vring in (0.418, 0.423, 0.428)]


def test_ring_fit_returns_the_power_laws():
    fit = fallback.fit_ring(ring_points())
    assert fit["v0"] == pytest.approx(0.423)
    assert fit["i0"] == pytest.approx(3.77e-3, rel=1e-9)
    assert fit["ni"] == pytest.approx(3.0, rel=1e-9)
    assert fit["nf"] == pytest.approx(1.8, rel=1e-9)
    assert fallback.fitted_frequency(fit, 0.428) == pytest.approx(5.05e9 * (0.428 / 0.423) ** 1.8)


def test_ring_fit_rejects_bad_points():
    with pytest.raises(ValueError):
        fallback.fit_ring(ring_points()[:2])
    with pytest.raises(ValueError):
        fallback.fit_ring(ring_points(nf=-1.8))
    garbled = ring_points()
    garbled[1]["f_hz"] = float("nan")
    with pytest.raises(ValueError):
        fallback.fit_ring(garbled)


def test_preset_and_gain_from_linear_points():
    points = [{"vctrl_v": v, "f_hz": 5.0e9 + 3.5e9 * (v - 0.30)} for v in (0.27, 0.30, 0.33)]
    preset, gain = fallback.solve_preset(points, 5.07e9)
    assert preset == pytest.approx(0.32)
    assert gain == pytest.approx(3.5e9)
    falling = [{"vctrl_v": v, "f_hz": 5.0e9 - 3.5e9 * (v - 0.30)} for v in (0.27, 0.30, 0.33)]
    with pytest.raises(ValueError):
        fallback.solve_preset(falling, 5.07e9)
    with pytest.raises(ValueError):
        fallback.solve_preset(points, 9e9)


def test_settling_top_replaces_the_ring_and_dividers():
    fit = fallback.fit_ring(ring_points())
    text = fallback.settling_top(fit, 0.7)
    assert "Nring vring VSS divi divq DIV8 ring_fit" in text
    assert ".model ring_fit lipsq_ring" in text
    for removed in ("Xring ", "Xdivider ", "Xbuf0 ", "Cwdivck "):
        assert removed not in text
    assert "Xringsrc " in text and "Xpdvi " in text


def test_settling_top_bounds_the_step_at_every_edge():
    text = fallback.settling_top(fallback.fit_ring(ring_points()), 0.7)
    assert "edge_step=1.5p edge_after=0.3" in text.split(".model ring_fit", 1)[1].splitlines()[0]
    assert ".model step_guard lipsq_step_guard edge_step=1.5p tau=45p" in text
    body = text.split(".subckt lipsq_pll", 1)[1]
    assert "Nguardrefclk REFCLK VSS step_guard" in body
    assert "Nguardref ref VSS step_guard" in body
    assert "Nguardpd_en PD_EN VSS step_guard" in body


def test_resolution_floor():
    assert fallback.resolution_floor(0.3) == pytest.approx(301e-6)
    assert fallback.resolution_floor(-0.3) == pytest.approx(301e-6)


def test_initial_state_holds_the_divider_and_filter():
    line = fallback.initial_state(0.31, 0.30, 0.7, "transistor")
    assert "v(xpll.vctrl)=0.310000" in line
    assert "v(xpll.xlpf.nz)=0.300000" in line
    assert "v(xpll.divib)=0.700000" in line
    assert "divib" not in fallback.initial_state(0.31, 0.30, 0.7, "settling")


def test_garbled_waveform_fails(tmp_path):
    with pytest.raises(fallback.spice.SpiceError):
        fallback.read_wave(tmp_path)
    (tmp_path / "wave.txt").write_text("time a b\n" + "0 1 2\n" * 200)
    with pytest.raises(fallback.spice.SpiceError):
        fallback.read_wave(tmp_path)


def test_resolution_floor_follows_the_tolerance():
    assert fallback.resolution_floor(0.3, reltol=1e-4) == pytest.approx(31e-6)


def test_loop_deck_takes_method_and_options():
    reference = fallback.reference_pwl(1e-9, 3, 0.7)
    text = fallback.loop_deck("tt", "transistor", 3, 0.3, 0.3, 10e-9, reference, max_step="2p",
                              method="gear", options="reltol=0.0001")
    assert ".option method=gear rshunt=1e9 reltol=0.0001" in text
    assert ".tran 1p 1.000000e-08 0 2p" in text
    plain = fallback.loop_deck("tt", "transistor", 3, 0.3, 0.3, 10e-9, reference)
    assert ".option method=trap rshunt=1e9\n" in plain


def test_division_counts_per_output_period():
    clock = np.arange(0, 100) * 0.2e-9 + 0.05e-9
    output = clock[::16][:5] + 0.07e-9
    assert list(fallback.division_counts(clock, output)) == [16, 16, 16, 16]
    skipped = np.delete(clock, 5)
    assert list(fallback.division_counts(skipped, output)) == [15, 16, 16, 16]
    assert list(fallback.division_counts(clock, clock[::8][:5] + 0.07e-9)) == [8, 8, 8, 8]


def test_division_counts_reject_bad_edges():
    clock = np.arange(0, 100) * 0.2e-9
    with pytest.raises(ValueError):
        fallback.division_counts(clock, [1e-9])
    with pytest.raises(ValueError):
        fallback.division_counts(clock, [2e-9, 1e-9])
    with pytest.raises(ValueError):
        fallback.division_counts(clock, [1e-9, 30e-9])
    with pytest.raises(ValueError):
        fallback.division_counts([], [1e-9, 2e-9])


def test_transistor_deck_writes_the_divider_clock():
    reference = fallback.reference_pwl(1e-9, 3, 0.7)
    text = fallback.loop_deck("tt", "transistor", 3, 0.3, 0.3, 10e-9, reference)
    assert "v(xpll.xlpf.nz) v(xpll.divck)\n" in text


def test_wave_with_the_wrong_columns_fails(tmp_path):
    rows = np.column_stack([np.arange(200) * 1e-12] + [np.zeros(200)] * len(fallback.WAVE_COLUMNS))
    np.savetxt(tmp_path / "wave.txt", rows, header="time columns")
    assert set(fallback.read_wave(tmp_path)) >= {"time", "ref", "vc1"}
    with pytest.raises(fallback.spice.SpiceError):
        fallback.read_wave(tmp_path, fallback.TRANSISTOR_COLUMNS)


def plan_loop():
    from lipsq import model
    return model.Loop(fref_hz=312.5e6, kvco_hz_per_v=6e9, ip_a=11e-6, td_s=14e-12, kpd_a_per_rad=4e-6,
                      r_ohm=4.6e3, c1_f=36e-12, c2_f=1.2e-12, vlock_v=0.32)


def square_wave(freq, stop, vctrl):
    time = np.linspace(0, stop, int(stop / 2e-12) + 1)
    return {"time": time, "ck0": 0.7 * (np.sin(2 * np.pi * freq * time) > 0), "vctrl": np.full_like(time, vctrl)}


def test_open_loop_offset_from_a_known_ring():
    import dataclasses
    loop = dataclasses.replace(plan_loop(), vlock_v=0.30)
    anchor = square_wave(5.004e9, 12e-9, 0.30)
    offset, frequency, vctrl = fallback.open_loop_offset_hz(anchor, 0.7, loop, 2e-9)
    assert frequency == pytest.approx(5.004e9, rel=2e-5)
    assert offset == pytest.approx(4e6, abs=0.1e6)
    assert vctrl == pytest.approx(0.30)
    # a ring that sits 1 mV above the lock voltage owes 6 MHz of that to Kvco
    higher = square_wave(5.004e9, 12e-9, 0.301)
    assert fallback.open_loop_offset_hz(higher, 0.7, loop, 2e-9)[0] == pytest.approx(-2e6, abs=0.1e6)


def test_open_loop_offset_needs_edges():
    loop = plan_loop()
    with pytest.raises(fallback.spice.SpiceError):
        fallback.open_loop_offset_hz(square_wave(5e9, 12e-9, 0.3), 0.7, loop, 11e-9)
