* Ring tuning bench
.param band=7
.param vctrl=0.325
.param bit0='band-2*floor(band/2)'
.param bit1='floor(band/2)-2*floor(band/4)'
.param bit2='floor(band/4)-2*floor(band/8)'
.param bit3='floor(band/8)-2*floor(band/16)'

* split the supply by block for power
Vsrc vdd_src 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vdrv vdd_drv 0 {vdd}

* drive the band bits and EN through inverters
Vb0 nb0 0 {vdd*(1-bit0)}
Vb1 nb1 0 {vdd*(1-bit1)}
Vb2 nb2 0 {vdd*(1-bit2)}
Vb3 nb3 0 {vdd*(1-bit3)}
Ven nen 0 pwl(0 {vdd} 200p {vdd} 220p 0)
Xdb0 vdd_drv 0 nb0 b0 drive_inv
Xdb1 vdd_drv 0 nb1 b1 drive_inv
Xdb2 vdd_drv 0 nb2 b2 drive_inv
Xdb3 vdd_drv 0 nb3 b3 drive_inv
Xden vdd_drv 0 nen en drive_inv
.subckt drive_inv VDD VSS IN OUT
Np OUT IN VDD VDD pmos_lvt l=20n nfin=4
Nn OUT IN VSS VSS nmos_lvt l=20n nfin=4
.ends drive_inv

* feed VCTRL through a small source resistance
Vctl vctl_src 0 {vctrl}
Rctl vctl_src vctrl 100

* enable the ring at 200 ps with the bias already on and every ring node at 0
Xbias vdd_bias 0 vdd_bias 0 vmid icoarse bias
Xsrc vdd_src 0 vctrl vmid icoarse en vring_src ipb inb ringsrc
Viring vring_src vring 0
Xring vring 0 b0 b1 b2 b3 p0 p1 p2 p3 p4 p5 p6 p7 ring

* load every tap with one buffer and 10 fF
Xbuf0 vdd_buf 0 p0 o0 clkbuf
Xbuf1 vdd_buf 0 p1 o1 clkbuf
Xbuf2 vdd_buf 0 p2 o2 clkbuf
Xbuf3 vdd_buf 0 p3 o3 clkbuf
Xbuf4 vdd_buf 0 p4 o4 clkbuf
Xbuf5 vdd_buf 0 p5 o5 clkbuf
Xbuf6 vdd_buf 0 p6 o6 clkbuf
Xbuf7 vdd_buf 0 p7 o7 clkbuf
Cl0 o0 0 10f
Cl1 o1 0 10f
Cl2 o2 0 10f
Cl3 o3 0 10f
Cl4 o4 0 10f
Cl5 o5 0 10f
Cl6 o6 0 10f
Cl7 o7 0 10f

* probe the detector bias with one unit device each, drain at the window centre
Vpp pdrain 0 0.325
Vpn ndrain 0 0.325
Npu pdrain ipb vdd_src vdd_src pmos_lvt l=40n nfin=4
Nnu ndrain inb 0 0 nmos_lvt l=40n nfin=4

.option method=trap
* shunt every node with 1 Tohm, or the AC-coupled buffer inputs stall the first gmin step
.option rshunt=1e12
.tran 1p 12n

* count 12 cycles after 4 ns of start-up, on the buffer and on the bare tap
.meas tran tfirst when v(o0)='vdd/2' rise=1 td=4n
.meas tran tlast when v(o0)='vdd/2' rise=13 td=4n
.meas tran f_ghz param='12/(tlast-tfirst)/1e9'
.meas tran tapfirst when v(p0)=0.24 rise=1 td=4n
.meas tran taplast when v(p0)=0.24 rise=13 td=4n
.meas tran f_tap_ghz param='12/(taplast-tapfirst)/1e9'

* measure the buffered tap phases against tap 0
.meas tran t2 when v(o2)='vdd/2' rise=1 td=4n
.meas tran t4 when v(o4)='vdd/2' rise=1 td=4n
.meas tran t6 when v(o6)='vdd/2' rise=1 td=4n
.meas tran ph2_deg param='360*((t2-tfirst)*f_ghz*1e9-floor((t2-tfirst)*f_ghz*1e9))'
.meas tran ph4_deg param='360*((t4-tfirst)*f_ghz*1e9-floor((t4-tfirst)*f_ghz*1e9))'
.meas tran ph6_deg param='360*((t6-tfirst)*f_ghz*1e9-floor((t6-tfirst)*f_ghz*1e9))'

* average currents, power and bias levels after start-up
.meas tran iring_ma avg par('i(Viring)*1e3') from=4n to=12n
.meas tran vring_v avg v(vring) from=4n to=12n
.meas tran isrc avg i(Vsrc) from=4n to=12n
.meas tran ibias avg i(Vbias) from=4n to=12n
.meas tran ibuf avg i(Vbuf) from=4n to=12n
.meas tran vmid_v avg v(vmid) from=4n to=12n
.meas tran ipb_ua avg par('i(Vpp)*1e6') from=4n to=12n
.meas tran inb_ua avg par('-i(Vpn)*1e6') from=4n to=12n
.meas tran p_ring_mw param='iring_ma*vring_v'
.meas tran p_ring_vdd_mw param='iring_ma*vdd'
.meas tran p_src_mw param='-isrc*vdd*1e3-p_ring_mw'
.meas tran p_src_own_mw param='-isrc*vdd*1e3-p_ring_vdd_mw'
.meas tran p_bias_mw param='-ibias*vdd*1e3'
.meas tran p_buf_mw param='-ibuf*vdd*1e3'
.end
