import json
from pathlib import Path

import numpy as np
import pytest

from lipsq import mismatch, quadrature

CASES = Path(__file__).parent / "cases"


def test_subcircuit_copy_gives_each_device_its_offset():
    cells = mismatch.subcircuits((CASES / "mismatch_pair.sp").read_text())
    assert sorted(cells) == ["other", "pair"]
    pair = cells["pair"]
    assert pair.ports == ["A", "B", "VSS"]
    assert [fins for _, fins in pair.devices()] == [4, 16]
    text = pair.copy("pair_s1", [0.0075, -0.00375])
    assert text.startswith(".subckt pair_s1 A B VSS\n")
    assert "nfin=4 delvtrand=7.500000e-03" in text
    assert "nfin=16 delvtrand=-3.750000e-03" in text
    assert "Cw1 B VSS {0.15f*wire}\n" in text
    assert text.endswith(".ends pair_s1")
    with pytest.raises(ValueError):
        pair.copy("pair_s1", [0.001])


@pytest.mark.parametrize("line", [
    "Nn2 B A VSS VSS nmos_lvt l=20n",
    "Nn2 B A VSS VSS nmos_lvt l=20n nfin=2 delvtrand=0.01",
    "Xinner A B inv",
    "M1 B A VSS VSS nch",
])
def test_devices_without_their_own_draw_fail(line):
    cells = mismatch.subcircuits(f".subckt bad A B VSS\n{line}\n.ends bad\n")
    with pytest.raises(ValueError):
        cells["bad"].devices()


def test_garbled_netlists_fail():
    with pytest.raises(ValueError):
        mismatch.subcircuits(".subckt open A\nR1 A 0 1k\n")
    with pytest.raises(ValueError):
        mismatch.subcircuits("R1 A 0 1k\n.ends x\n")
    with pytest.raises(ValueError):
        mismatch.subcircuits("+ nfin=2\n")


def test_draw_keeps_only_the_scope_and_the_same_stream():
    cells = mismatch.subcircuits((CASES / "mismatch_cells.sp").read_text())
    instances = [("Xbias", "bias"), ("Xsrc", "ringsrc"), ("Xring", "ring")]
    every = mismatch.draw(5, cells, instances, ("bias", "ringsrc", "ring"))
    current = mismatch.draw(5, cells, instances[:2], ("bias", "ringsrc"))
    ring_only = mismatch.draw(5, cells, instances, ("ring",))
    assert np.array_equal(current["Xbias"], every["Xbias"]) and np.array_equal(current["Xsrc"], every["Xsrc"])
    assert np.array_equal(ring_only["Xring"], every["Xring"]) and np.all(ring_only["Xbias"] == 0)
    assert not np.array_equal(mismatch.draw(6, cells, instances, ("bias",))["Xbias"], every["Xbias"])


def test_ring_bench_draw_of_bias_and_ringsrc_is_the_quadrature_stream():
    # the offsets that the quadrature bench's draw computes for bias and ringsrc
    # before its scope zeroes them, recorded before the shared module
    cells = mismatch.subcircuits((CASES / "mismatch_cells.sp").read_text())
    recorded = json.loads((CASES / "quadrature_draws.json").read_text())["bias_ringsrc"]
    for seed, values in recorded.items():
        drawn = mismatch.draw(int(seed), cells, quadrature.INSTANCES[:2], ("bias", "ringsrc"))
        assert np.array_equal(drawn["Xbias"], values["Xbias"]) and np.array_equal(drawn["Xsrc"], values["Xsrc"])


def test_offsets_scale_with_one_over_root_fins():
    lines = "\n".join(f"Nd{index} D G VSS VSS nmos_lvt l=20n nfin={4 if index % 2 else 16}" for index in range(4000))
    cells = mismatch.subcircuits(f".subckt blk D G VSS\n{lines}\n.ends blk\n")
    values = mismatch.draw(11, cells, [("Xblk", "blk")], ("blk",))["Xblk"]
    assert np.std(values[1::2]) == pytest.approx(0.015 / 2, rel=0.05)
    assert np.std(values[0::2]) == pytest.approx(0.015 / 4, rel=0.05)


def test_local_cell_copies_only_a_cell_with_offsets():
    cells = mismatch.subcircuits((CASES / "mismatch_pair.sp").read_text())
    definition, name = mismatch.local_cell(cells, "pair", "pair_x", np.zeros(2))
    assert (definition, name) == ("", "pair")
    definition, name = mismatch.local_cell(cells, "pair", "pair_x", np.array([0.0, 0.001]))
    assert name == "pair_x" and definition.startswith(".subckt pair_x A B VSS")


def test_connect_follows_port_names_not_order():
    nets = {"A": "in", "B": "out", "VSS": "0"}
    assert mismatch.connect("pair", ["B", "VSS", "A"], nets, "test deck") == "out 0 in"
    with pytest.raises(ValueError):
        mismatch.connect("pair", ["A", "C"], nets, "test deck")
