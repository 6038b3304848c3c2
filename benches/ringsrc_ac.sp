* Ring current source gain and bandwidth
.param rring=38

Vsrc vdd_src 0 {vdd}
Vbias vdd_bias 0 {vdd}
Ven en 0 {vdd}

* drive VCTRL with an AC source
Vctl vctrl 0 dc 0.325 ac 1

Xbias vdd_bias 0 en 0 vmid icoarse bias
Xsrc vdd_src 0 vctrl vmid icoarse en vring ipb inb ringsrc

* replace the ring by its small-signal resistance to its operating point
Rload vring vring_meter {rring}
Vmeter vring_meter vring_rest 0
Vload vring_rest 0 {0.42-3.7m*rring}

* sense the ring current as a voltage, 1 V per A
Hsense isense 0 Vmeter 1

.control
* find the gain and -3 dB point of the ring current
ac dec 20 1meg 100g
meas ac gain_low find vm(isense) at=1meg
let gain_3db = gain_low/sqrt(2)
meas ac pole_hz when vm(isense)=$&gain_3db fall=1
let gm_ms = gain_low*1e3
let pole_mhz = pole_hz/1e6
print gm_ms pole_mhz

* measure the copy of VCTRL onto Rvi, 10 mV either side of the window centre
dc vctl 0.315 0.335 0.02
meas dc s1_low find v(xsrc.s1) at=0.315
meas dc s1_high find v(xsrc.s1) at=0.335
meas dc s2_low find v(xsrc.s2) at=0.315
meas dc s2_high find v(xsrc.s2) at=0.335
let copy_gain = ((s1_high-s2_high)-(s1_low-s2_low))/0.02
let gm_rvi = copy_gain/(1-copy_gain)
print copy_gain gm_rvi
.endc
.end
