Ring start-up from a stated state
.param band=8
.param control=0.325
.param supply_from=1
.param ramp=1n
.param enable_from=1
.param enable_at=100p
.param settling=1
.param bit0='band-2*floor(band/2)'
.param bit1='floor(band/2)-2*floor(band/4)'
.param bit2='floor(band/4)-2*floor(band/8)'
.param bit3='floor(band/8)-2*floor(band/16)'

* supply, on from the start or ramped from 0
Vdd vdd 0 pwl(0 {vdd*supply_from} {ramp} {vdd})

* band bits and enables from drivers on the same supply
* SETTLE rises with BIAS_EN, as in the Bias step of the sequencer, or stays low as in lock.
Eb0 nb0 0 vol='v(vdd)*(1-bit0)'
Eb1 nb1 0 vol='v(vdd)*(1-bit1)'
Eb2 nb2 0 vol='v(vdd)*(1-bit2)'
Eb3 nb3 0 vol='v(vdd)*(1-bit3)'
Ven nen_time 0 pwl(0 {1-enable_from} {enable_at} {1-enable_from} {enable_at+20p} 0)
Een nen 0 vol='v(vdd)*v(nen_time)'
Eset nset 0 vol='v(vdd)*(1-settling*(1-v(nen_time)))'
Xdb0 vdd 0 nb0 b0 drive_inv
Xdb1 vdd 0 nb1 b1 drive_inv
Xdb2 vdd 0 nb2 b2 drive_inv
Xdb3 vdd 0 nb3 b3 drive_inv
Xden vdd 0 nen bias_en drive_inv
Xdset vdd 0 nset settle drive_inv
.subckt drive_inv VDD VSS IN OUT
Np OUT IN VDD VDD pmos_lvt l=20n nfin=4
Nn OUT IN VSS VSS nmos_lvt l=20n nfin=4
.ends drive_inv

* VCTRL through a small source resistance, rising in proportion with the supply
Ectl vctl_src 0 vol='control*v(vdd)/vdd'
Rctl vctl_src vctrl 100

* bias, current source and ring
Xbias vdd 0 bias_en settle vmid icoarse bias
Xsrc vdd 0 vctrl vmid icoarse bias_en vring_src ipb inb ringsrc
Viring vring_src vring 0
Xring vring 0 b0 b1 b2 b3 p0 p1 p2 p3 p4 p5 p6 p7 ring

* load every tap with one buffer and 10 fF
Xbuf0 vdd 0 p0 o0 clkbuf
Xbuf1 vdd 0 p1 o1 clkbuf
Xbuf2 vdd 0 p2 o2 clkbuf
Xbuf3 vdd 0 p3 o3 clkbuf
Xbuf4 vdd 0 p4 o4 clkbuf
Xbuf5 vdd 0 p5 o5 clkbuf
Xbuf6 vdd 0 p6 o6 clkbuf
Xbuf7 vdd 0 p7 o7 clkbuf
Cl0 o0 0 10f
Cl1 o1 0 10f
Cl2 o2 0 10f
Cl3 o3 0 10f
Cl4 o4 0 10f
Cl5 o5 0 10f
Cl6 o6 0 10f
Cl7 o7 0 10f

* load the detector bias with one unit device each
Epp pdrain 0 vol='control*v(vdd)/vdd'
Epn ndrain 0 vol='control*v(vdd)/vdd'
Npu pdrain ipb vdd vdd pmos_lvt l=40n nfin=4
Nnu ndrain inb 0 0 nmos_lvt l=40n nfin=4

.option method=trap
* shunt every node with 1 Tohm, or the AC-coupled buffer inputs stall the first gmin step
.option rshunt=1e12
