import importlib

import pytest

bias_tilt = importlib.import_module("benches.bias_tilt")

NETLIST = """* Ring bias
.subckt bias VDD VSS
Nnr1 A A VSS VSS nmos_lvt l=40n nfin=8
Nnr2 BK A S VSS nmos_slvt l=40n nfin=11
Rref S VSS {3.15k*rscale}
.ends bias
"""


def test_parameter_and_model_change_only_their_device():
    text = bias_tilt.variant(NETLIST, {"Nnr2.nfin": "13", "Nnr1.model": "nmos_rvt"})
    assert "Nnr2 BK A S VSS nmos_slvt l=40n nfin=13" in text
    assert "Nnr1 A A VSS VSS nmos_rvt l=40n nfin=8" in text
    assert text.count("nfin=8") == 1


def test_resistor_value_whole_line_and_extra_lines():
    text = bias_tilt.variant(NETLIST, {"Rref": "{3.72k*rscale}",
                                       "Nnr1": "Nnr1 A A VSS VSS nmos_lvt l=20n nfin=4",
                                       "extra": "Rx A S {1k*rscale}"})
    assert "Rref S VSS {3.72k*rscale}" in text
    assert "Nnr1 A A VSS VSS nmos_lvt l=20n nfin=4" in text
    assert text.index("Rx A S") < text.index(".ends bias")


def test_missing_device_or_parameter_fails():
    with pytest.raises(ValueError):
        bias_tilt.variant(NETLIST, {"Nnr9.nfin": "2"})
    with pytest.raises(ValueError):
        bias_tilt.variant(NETLIST, {"Nnr1.w": "2"})
    with pytest.raises(ValueError):
        bias_tilt.variant(NETLIST.replace(".ends bias", ""), {"extra": "Rx A S 1k"})


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(ValueError):
        bias_tilt.main(["--corner", "nokit", "--folder", str(tmp_path)])
