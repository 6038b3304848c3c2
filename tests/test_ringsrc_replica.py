import re

import pytest

from lipsq import spice

SOURCE = """{header}
{netlist}
Vsupply vdd 0 {{vdd}}
Vcontrol vctrl 0 0.325
Xbias vdd 0 vdd 0 vmid icoarse bias
Xsource vdd 0 vctrl vmid icoarse vdd vring ipb inb ringsrc
"""

DECK = "Detector bias against the ring current\n" + SOURCE + """Rring vring vrest 40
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


GAIN_DECK = "Fine gain of the ring current source over the control window\n" + SOURCE + """Vring vring 0 0.40
.control
foreach volts 0.2 0.205 0.32 0.33 0.445 0.45
  alter Vcontrol dc=$volts
  op
  print i(vring)
end
.endc
.end
"""


def ring_currents(folder):
    text = GAIN_DECK.format(header=spice.header("tt"), netlist=spice.netlist(["bias", "ringsrc"]))
    log = spice.run(text, folder, "gain")
    currents = [float(value) for value in re.findall(r"^i\(vring\) = (\S+)", log, re.MULTILINE)]
    assert len(currents) == 6
    return currents


@pytest.mark.ngspice
def test_fine_gain_holds_at_the_window_ends(tmp_path):
    print("ringsrc fine gain at VCTRL 0.20, 0.325 and 0.45 V, tt")
    low, _, below, above, _, high = currents = ring_currents(tmp_path)
    centre_gain = (above - below) / 0.01
    low_gain = (currents[1] - low) / 0.005
    high_gain = (high - currents[4]) / 0.005
    print(f"  {low_gain * 1e3:.3f}, {centre_gain * 1e3:.3f} and {high_gain * 1e3:.3f} mS")
    assert 6.4e-3 < centre_gain < 7.1e-3
    assert 3.6e-3 < (below + above) / 2 < 4.0e-3
    assert low_gain > 0.9 * centre_gain
    assert high_gain > 0.9 * centre_gain
