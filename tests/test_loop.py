import numpy as np
import pytest

from benches import loop
from lipsq import spice


def bank(band):
    return 6.5e9 / (1 + 0.09 * band)


@pytest.mark.parametrize("target", [6.5e9, 5.0e9, 4.4e9, 3.1e9])
def test_band_search_finds_the_nearest_band(target):
    best, seen = loop.choose_band(bank, target)
    nearest = min(range(16), key=lambda band: abs(bank(band) - target))
    assert best == nearest
    assert len(seen) <= 6


def test_band_search_reaches_both_ends():
    assert loop.choose_band(bank, 9e9)[0] == 0
    assert loop.choose_band(bank, 1e9)[0] == 15


def test_initial_state_holds_the_divider_and_filter():
    line = loop.initial_state(0.31, 0.7, behavioural=False)
    assert "v(xpll.vctrl)=0.310000" in line
    assert "v(xpll.xlpf.nz)=0.310000" in line
    assert "v(xpll.divib)=0.700000" in line
    assert loop.initial_state(0.31, 0.7, behavioural=True) == ".ic v(xpll.vctrl)=0.310000"


def test_garbled_waveform_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        loop.read_wave(tmp_path)
    (tmp_path / "wave.txt").write_text("time a b\n" + "0 1 2\n" * 200)
    with pytest.raises(spice.SpiceError):
        loop.read_wave(tmp_path)


def test_waveform_columns_and_supply_sign(tmp_path):
    rows = np.column_stack([np.arange(200) * 1e-12] + [np.full(200, value) for value in (1, 2, 3, 4, -5e-3)])
    np.savetxt(tmp_path / "wave.txt", rows, header="names", comments="")
    wave = loop.read_wave(tmp_path)
    assert wave["ref"][0] == 1 and wave["divi"][0] == 2 and wave["vctrl"][0] == 3 and wave["ck0"][0] == 4
    assert wave["supply"][0] == pytest.approx(5e-3)


def fake_runner(monkeypatch, tmp_path, failures):
    calls = []

    def run_timed(text, folder, name, osdi=()):
        step = text.split(".tran 1p ")[1].split()[2]
        calls.append(step)
        if failures:
            raise spice.SpiceError(failures.pop(0))
        rows = np.column_stack([np.arange(200) * 1e-12] + [np.zeros(200)] * 4 + [np.full(200, -1e-3)])
        np.savetxt(folder / "wave.txt", rows, header="names", comments="")
        return "", 1.0

    monkeypatch.setattr(loop, "settled_vmid", lambda *args: 0.325)
    monkeypatch.setattr(spice, "run_timed", run_timed)
    (tmp_path / "run").mkdir(exist_ok=True)
    return loop.Runner("ff", tmp_path), calls


def test_collapsed_step_reruns_finer_and_stays_finer(monkeypatch, tmp_path):
    runner, calls = fake_runner(monkeypatch, tmp_path, ["ngspice reported: Timestep too small; time = 1e-9"])
    runner.simulate("run", 5, 0.3, 1.0)
    runner.simulate("run", 5, 0.3, 1.0)
    assert calls == ["2p", "1p", "1p"]


def test_other_errors_and_the_last_step_fail(monkeypatch, tmp_path):
    runner, _ = fake_runner(monkeypatch, tmp_path, ["ngspice reported: Error: unknown subckt"])
    with pytest.raises(spice.SpiceError):
        runner.simulate("run", 5, 0.3, 1.0)
    runner, _ = fake_runner(monkeypatch, tmp_path, ["Timestep too small"] * 3)
    with pytest.raises(spice.SpiceError):
        runner.simulate("run", 5, 0.3, 1.0)
