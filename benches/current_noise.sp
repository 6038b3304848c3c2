* Ring current noise
* Run with: python3 -m lipsq.spice benches/current_noise.sp CORNER bias ringsrc

Vdd vdd 0 {vdd}
Vsrc vdd_src vdd 0
Vbias vdd_bias vdd 0
Ven en 0 {vdd}
Vset settle 0 0
Vctl vctrl 0 dc 0.325 ac 1

Xbias vdd_bias 0 en settle vmid icoarse bias
Xsrc vdd_src 0 vctrl vmid icoarse en vring ipb inb ringsrc

* replace the ring by its small-signal resistance to its operating point
Rload vring vring_meter 38
Vmeter vring_meter vring_rest 0
Vload vring_rest 0 0.2794

* sense the ring current as a voltage, 1 V per A
Hsense isense 0 Vmeter 1

.control
op
let iring_a = i(Vmeter)
print iring_a
noise v(isense) Vctl dec 1 1meg 1meg 1
setplot noise1
let noise_1meg = onoise_spectrum
let relative_1meg = noise_1meg/op1.iring_a
print noise_1meg relative_1meg
.endc
.end
