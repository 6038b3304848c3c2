* Ring start-up bench
.param band=0
.param tramp=1n
.param bit0='band-2*floor(band/2)'
.param bit1='floor(band/2)-2*floor(band/4)'
.param bit2='floor(band/4)-2*floor(band/8)'
.param bit3='floor(band/8)-2*floor(band/16)'

* ramp every supply from 0 with every node at 0
Vsup vsup 0 pwl(0 0 {tramp} {vdd})
Vsrc vdd_src vsup 0
Vbias vdd_bias vsup 0
Vbuf vdd_buf vsup 0
Vdrv vdd_drv vsup 0

* drive the band bits, and hold EN high through its driver so it rises with the supply
Eb0 nb0 0 vol='v(vsup)*(1-bit0)'
Eb1 nb1 0 vol='v(vsup)*(1-bit1)'
Eb2 nb2 0 vol='v(vsup)*(1-bit2)'
Eb3 nb3 0 vol='v(vsup)*(1-bit3)'
Xdb0 vdd_drv 0 nb0 b0 drive_inv
Xdb1 vdd_drv 0 nb1 b1 drive_inv
Xdb2 vdd_drv 0 nb2 b2 drive_inv
Xdb3 vdd_drv 0 nb3 b3 drive_inv
Xden vdd_drv 0 0 en drive_inv
.subckt drive_inv VDD VSS IN OUT
Np OUT IN VDD VDD pmos_lvt l=20n nfin=4
Nn OUT IN VSS VSS nmos_lvt l=20n nfin=4
.ends drive_inv

* hold VCTRL at the window centre through a small source resistance
Vctl vctl_src 0 0.325
Rctl vctl_src vctrl 100

Xbias vdd_bias 0 en en vmid icoarse bias
Xsrc vdd_src 0 vctrl vmid icoarse en vring ipb inb ringsrc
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

* load the detector bias
Vpp pdrain 0 0.325
Vpn ndrain 0 0.325
Npu pdrain ipb vdd_src vdd_src pmos_lvt l=40n nfin=4
Nnu ndrain inb 0 0 nmos_lvt l=40n nfin=4

.option method=trap
* shunt every node with 1 Tohm, or the AC-coupled buffer inputs stall the first gmin step
.option rshunt=1e12
.tran 1p 30n uic

* measure after the supply and the 10 ns window-centre filter have settled
.meas tran tfirst when v(o0)='vdd/2' rise=1 td=24n
.meas tran tlast when v(o0)='vdd/2' rise=11 td=24n
.meas tran f_ghz param='10/(tlast-tfirst)/1e9'
.meas tran t4 when v(o4)='vdd/2' rise=1 td=24n
.meas tran ph4_deg param='360*((t4-tfirst)*f_ghz*1e9-floor((t4-tfirst)*f_ghz*1e9))'
.meas tran t2 when v(o2)='vdd/2' rise=1 td=24n
.meas tran ph2_deg param='360*((t2-tfirst)*f_ghz*1e9-floor((t2-tfirst)*f_ghz*1e9))'
.meas tran first_edge_ns when v(o0)='vdd/2' rise=1
.meas tran vmid_v avg v(vmid) from=24n to=30n
.end
