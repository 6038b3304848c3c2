import importlib
from pathlib import Path

import pytest

BENCHES = sorted(path.stem for path in (Path(__file__).resolve().parent.parent / "benches").glob("*.py")
                 if path.stem != "__init__")


@pytest.mark.parametrize("name", BENCHES)
def test_bench_script_imports_and_has_main(name):
    module = importlib.import_module(f"benches.{name}")
    assert callable(getattr(module, "main", None))


def test_bench_scripts_are_found():
    assert {"loop", "model", "ring", "quadrature", "logic"} <= set(BENCHES)


def test_loop_bench_refuses_a_looser_spur_tolerance(tmp_path):
    loop = importlib.import_module("benches.loop")
    with pytest.raises(ValueError):
        loop.main(["--corner", "tt", "--folder", str(tmp_path), "--spur-reltol", "1e-2"])
    with pytest.raises(ValueError):
        loop.main(["--corner", "tt", "--folder", str(tmp_path), "--spur-reltol", "0"])


class AnchorRunner:
    """Stands in for the loop bench's runner and keeps the deck arguments of one run."""

    vdd = 0.7

    def loop(self, name, kind, **deck):
        self.deck = deck
        return {}


@pytest.mark.parametrize("kind, start_s", [("transistor", 1e-9 + 3.2e-9), ("settling", 1e-9)])
def test_anchor_run_ends_one_period_after_its_start(kind, start_s):
    loop = importlib.import_module("benches.loop")
    runner = AnchorRunner()
    wave = loop.anchor_run(runner, "anchor", kind, 4, 0.34, 0.34)
    assert wave["start"] == pytest.approx(start_s)
    assert runner.deck["stop_s"] == pytest.approx(start_s + 3.2e-9 + loop.ANCHOR_TAIL_S)
    assert runner.deck["enable_at"] > runner.deck["stop_s"]
    rising = [float(time) for time in runner.deck["reference"].split()[0::2]][1::4]
    assert rising[0] == pytest.approx(1e-9)
    assert rising[-1] >= runner.deck["stop_s"] - 3.2e-9


def test_blocks_take_the_filter_and_scale_the_detector():
    model_bench = importlib.import_module("benches.model")
    ring = {"unit_up_a": 26e-6, "unit_dn_a": 13e-6}
    detection = {"ip_up_ua": 13.0, "ip_dn_ua": 12.0, "td_ps": 15.0, "kpd_a_per_rad": 4e-6}
    blocks = model_bench.assemble_blocks("tt", ring, detection)
    assert blocks["detector"]["ip_ua"] == pytest.approx((26.0 + 12.0) / 2)
    assert (blocks["r_ohm"], blocks["c1_f"], blocks["c2_f"]) == pytest.approx((4.6e3, 36e-12, 1.2e-12))
    with pytest.raises(ValueError):
        model_bench.assemble_blocks("tt", ring, {key: value for key, value in detection.items() if key != "td_ps"})


def fake_runs(monkeypatch, loop, failures):
    """ngspice stand-in that fails with each message in turn, then passes; keeps every deck's text."""
    decks, messages = [], list(failures)

    def run_timed(text, folder, name, osdi):
        decks.append(text)
        if messages:
            raise loop.spice.SpiceError(messages.pop(0))
        return "", 1.0

    monkeypatch.setattr(loop.spice, "run_timed", run_timed)
    monkeypatch.setattr(loop.fallback, "loop_deck", lambda corner, kind, max_step, method, options, **deck:
                        f"{kind} {max_step} {method} [{options}]")
    monkeypatch.setattr(loop.fallback, "read_wave", lambda folder, columns: {})
    return decks


OPERATING_POINT = ("ngspice reported: Error: Transient op failed, timestep too small | "
                   "Error: The operating point could not be simulated successfully.")


def test_failed_operating_point_reruns_the_same_step_with_shunts(monkeypatch, tmp_path):
    loop = importlib.import_module("benches.loop")
    decks = fake_runs(monkeypatch, loop, [OPERATING_POINT])
    runner = loop.Runner("tt", tmp_path)
    runner.loop("settling_anchor", "settling")
    assert decks == ["settling 20p gear []", "settling 20p gear [rshunt=1e9]"]
    runner.loop("settling", "settling")
    assert decks[-1] == "settling 20p gear [rshunt=1e9]"


def test_operating_point_that_fails_with_shunts_falls_back_a_step(monkeypatch, tmp_path):
    loop = importlib.import_module("benches.loop")
    decks = fake_runs(monkeypatch, loop, [OPERATING_POINT, OPERATING_POINT])
    runner = loop.Runner("tt", tmp_path)
    runner.loop("settling_anchor", "settling")
    assert decks == ["settling 20p gear []", "settling 20p gear [rshunt=1e9]", "settling 10p gear [rshunt=1e9]"]


def test_transistor_deck_has_its_shunts_and_other_errors_stop(monkeypatch, tmp_path):
    loop = importlib.import_module("benches.loop")
    decks = fake_runs(monkeypatch, loop, [OPERATING_POINT])
    runner = loop.Runner("tt", tmp_path)
    runner.loop("anchor", "transistor")
    assert decks == ["transistor 2p trap []", "transistor 1.5p trap []"]
    fake_runs(monkeypatch, loop, ["ngspice reported: Error: unknown subckt ring"])
    with pytest.raises(loop.spice.SpiceError, match="unknown subckt"):
        loop.Runner("tt", tmp_path).loop("settling", "settling")
