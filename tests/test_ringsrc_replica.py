import re

import pytest

from lipsq import spice

DECK = """Detector bias against the ring current
{header}
{netlist}
Vsupply vdd 0 {{vdd}}
Vcontrol vctrl 0 0.325
Xbias vdd 0 vdd 0 vmid icoarse bias
Xsource vdd 0 vctrl vmid icoarse vdd vring ipb inb ringsrc
Rring vring vrest 40
Vmeter vrest vload 0
Vload vload 0 0.246
Vprobe probe 0 0.325
Nprobe probe inb 0 0 nmos_lvt l=40n nfin=4
.control
op
print i(vmeter) i(vprobe)
.endc
.end
"""


def ring_per_unit(temperature, folder):
    text = DECK.format(header=spice.header("tt", temperature=temperature), netlist=spice.netlist(["bias", "ringsrc"]))
    log = spice.run(text, folder, "replica")
    iring = float(re.search(r"i\(vmeter\) = (\S+)", log).group(1))
    unit = -float(re.search(r"i\(vprobe\) = (\S+)", log).group(1))
    assert iring > 1e-3 and unit > 1e-6
    return iring / unit


@pytest.mark.ngspice
def test_detector_share_of_ring_current_rises_with_temperature(tmp_path):
    print("ringsrc replica at -40, 25 and 125 C, tt")
    cold, room, hot = (ring_per_unit(temperature, tmp_path / str(temperature)) for temperature in (-40, 25, 125))
    assert 300 < room < 380
    assert 1.05 < room / hot < 1.15
    assert 0.88 < room / cold < 0.97
