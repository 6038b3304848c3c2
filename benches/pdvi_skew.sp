PDVI skew bench
.param period=3.2n skew=0
.param control_low=0.2 control_mid=0.325 control_high=0.45
.param start=0.5n enable=1
.option method=trap

* supplies and enable, the VMID detector apart
Vsupply vdd 0 {vdd}
Vsupplymid vddmid 0 {vdd}
Venable en 0 {enable*vdd}

* unit bias diodes
Ibiasp ipb 0 20u
Nbiasp ipb ipb vdd vdd pmos_lvt l=40n nfin=4
Ibiasn vdd inb 20u
Nbiasn inb inb 0 0 nmos_lvt l=40n nfin=4

* clock sources, inverted by the drivers
Vrefsource refsource 0 pulse({vdd} 0 {start} 20p 20p {period/2-20p} {period})
Visource isource 0 pulse({vdd} 0 {start+skew} 20p 20p {period/2-20p} {period})
Vqsource qsource 0 pulse({vdd} 0 {start+skew+period/4} 20p 20p {period/2-20p} {period})

.subckt driver VDD VSS IN OUT
Np OUT IN VDD VDD pmos_lvt l=20n nfin=4
Nn OUT IN VSS VSS nmos_lvt l=20n nfin=4
.ends driver

* detector at the low end of the window
Xreflow vdd 0 refsource reflow driver
Xilow vdd 0 isource ilow driver
Xqlow vdd 0 qsource qlow driver
Xpdvilow vdd 0 reflow ilow qlow en ipb inb vlow pdvi
Vlow vlow 0 {control_low}

* detector at VMID
Xrefmid vdd 0 refsource refmid driver
Ximid vdd 0 isource imid driver
Xqmid vdd 0 qsource qmid driver
Xpdvimid vddmid 0 refmid imid qmid en ipb inb vmid pdvi
Vmid vmid 0 {control_mid}

* detector at the high end of the window
Xrefhigh vdd 0 refsource refhigh driver
Xihigh vdd 0 isource ihigh driver
Xqhigh vdd 0 qsource qhigh driver
Xpdvihigh vdd 0 refhigh ihigh qhigh en ipb inb vhigh pdvi
Vhigh vhigh 0 {control_high}

.tran 1p {start+3.5*period} 0 1p

* charge into VCTRL in reference cycles 2 and 3
.meas tran charge_low_1 integ i(Vlow) from={start+1.5*period} to={start+2.5*period}
.meas tran charge_low_2 integ i(Vlow) from={start+2.5*period} to={start+3.5*period}
.meas tran charge_mid_1 integ i(Vmid) from={start+1.5*period} to={start+2.5*period}
.meas tran charge_mid_2 integ i(Vmid) from={start+2.5*period} to={start+3.5*period}
.meas tran charge_high_1 integ i(Vhigh) from={start+1.5*period} to={start+2.5*period}
.meas tran charge_high_2 integ i(Vhigh) from={start+2.5*period} to={start+3.5*period}

* power of the VMID detector
.meas tran supply_mid avg i(Vsupplymid) from={start+1.5*period} to={start+3.5*period}
.meas tran power_mid_uw param='-supply_mid*vdd*1e6'
.end
