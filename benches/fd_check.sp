FD check bench
.param period=3.2n start=1n
.param lag80=711.1p lag100=888.9p
.option method=trap

* supplies, the idle and the active detector apart
* Ramp the supplies from 0 V, because the operating point of six detectors fails to converge at ff.
Vsupply vdd 0 pulse(0 {vdd} 0 100p 100p 1 2)
Vsupplylock vddlock 0 pulse(0 {vdd} 0 100p 100p 1 2)
Vsupplylag100 vddlag100 0 pulse(0 {vdd} 0 100p 100p 1 2)

* enable
* Raise EN half a period before a REF edge, so that each PFD starts in the state that reads
* the phase within +/-180 deg. A PFD enabled at random may read -100 deg as +260 deg.
Venable en 0 pulse(0 {vdd} {start+1.5*period} 20p 20p 1 2)
Vdisable off 0 0

* unit bias diodes
Ibiasp ipb 0 13u
Nbiasp ipb ipb vdd vdd pmos_lvt l=40n nfin=4
Ibiasn vdd inb 13u
Nbiasn inb inb 0 0 nmos_lvt l=40n nfin=4

* filter midpoint and preset released before the first edge
Vvmid vmid 0 0.325
Vpreset preset 0 pulse({vdd} 0 0.3n 20p 20p 1 2)

* clock sources, inverted by the drivers, I lagging REF by the named phase
Vrefsource refsource 0 pulse({vdd} 0 {start} 20p 20p {period/2-20p} {period})
Vilock ilocksource 0 pulse({vdd} 0 {start} 20p 20p {period/2-20p} {period})
Vqlock qlocksource 0 pulse({vdd} 0 {start+period/4} 20p 20p {period/2-20p} {period})
Vilag80 ilag80source 0 pulse({vdd} 0 {start+lag80} 20p 20p {period/2-20p} {period})
Vqlag80 qlag80source 0 pulse({vdd} 0 {start+lag80+period/4} 20p 20p {period/2-20p} {period})
Vilead80 ilead80source 0 pulse({vdd} 0 {start-lag80} 20p 20p {period/2-20p} {period})
Vqlead80 qlead80source 0 pulse({vdd} 0 {start-lag80+period/4} 20p 20p {period/2-20p} {period})
Vilag100 ilag100source 0 pulse({vdd} 0 {start+lag100} 20p 20p {period/2-20p} {period})
Vqlag100 qlag100source 0 pulse({vdd} 0 {start+lag100+period/4} 20p 20p {period/2-20p} {period})
Vilead100 ilead100source 0 pulse({vdd} 0 {start-lag100} 20p 20p {period/2-20p} {period})
Vqlead100 qlead100source 0 pulse({vdd} 0 {start-lag100+period/4} 20p 20p {period/2-20p} {period})

.subckt driver VDD VSS IN OUT
Np OUT IN VDD VDD pmos_lvt l=20n nfin=4
Nn OUT IN VSS VSS nmos_lvt l=20n nfin=4
.ends driver

.subckt case VDD VSS DETVDD REFIN IIN QIN EN IPB INB VMID PRESET OOR
Xref VDD VSS REFIN ref driver
Xi VDD VSS IIN i driver
Xq VDD VSS QIN q driver
Xfd DETVDD VSS ref i q EN IPB INB vfd OOR fd
Vcurrent vfd vctrl 0
Xlpf vctrl VMID PRESET VSS lpf
* control logic input
Clogic OOR VSS 1f
.ends case

* in lock, inside +/-90 deg, and beyond it
Xlock vdd 0 vddlock refsource ilocksource qlocksource en ipb inb vmid preset oorlock case
Xlag80 vdd 0 vdd refsource ilag80source qlag80source en ipb inb vmid preset oorlag80 case
Xlead80 vdd 0 vdd refsource ilead80source qlead80source en ipb inb vmid preset oorlead80 case
Xlag100 vdd 0 vddlag100 refsource ilag100source qlag100source en ipb inb vmid preset oorlag100 case
Xlead100 vdd 0 vdd refsource ilead100source qlead100source en ipb inb vmid preset oorlead100 case

* beyond +/-90 deg with EN low
Xdisabled vdd 0 vdd refsource ilag100source qlag100source off ipb inb vmid preset oordisabled case

.tran 1p {start+4.5*period} 0 1p

* mean current into the filter over reference cycles 3 and 4, UP positive
.meas tran charge_lock integ i(v.xlock.vcurrent) from={start+2.5*period} to={start+4.5*period}
.meas tran charge_lag80 integ i(v.xlag80.vcurrent) from={start+2.5*period} to={start+4.5*period}
.meas tran charge_lead80 integ i(v.xlead80.vcurrent) from={start+2.5*period} to={start+4.5*period}
.meas tran charge_lag100 integ i(v.xlag100.vcurrent) from={start+2.5*period} to={start+4.5*period}
.meas tran charge_lead100 integ i(v.xlead100.vcurrent) from={start+2.5*period} to={start+4.5*period}
.meas tran charge_disabled integ i(v.xdisabled.vcurrent) from={start+2.5*period} to={start+4.5*period}
.meas tran current_lock_ua param='charge_lock/(2*period)*1e6'
.meas tran current_lag80_ua param='charge_lag80/(2*period)*1e6'
.meas tran current_lead80_ua param='charge_lead80/(2*period)*1e6'
.meas tran current_lag100_ua param='charge_lag100/(2*period)*1e6'
.meas tran current_lead100_ua param='charge_lead100/(2*period)*1e6'
.meas tran current_disabled_ua param='charge_disabled/(2*period)*1e6'

* OOR level averaged over the same cycles
.meas tran oor_lock_v avg v(oorlock) from={start+2.5*period} to={start+4.5*period}
.meas tran oor_lag80_v avg v(oorlag80) from={start+2.5*period} to={start+4.5*period}
.meas tran oor_lead80_v avg v(oorlead80) from={start+2.5*period} to={start+4.5*period}
.meas tran oor_lag100_v avg v(oorlag100) from={start+2.5*period} to={start+4.5*period}
.meas tran oor_lead100_v avg v(oorlead100) from={start+2.5*period} to={start+4.5*period}
.meas tran oor_disabled_v avg v(oordisabled) from={start+2.5*period} to={start+4.5*period}

* UP and DN pulse widths in lock, both nonzero when the PFD has no dead zone
.meas tran up_width_lock trig v(xlock.xfd.up) val={vdd/2} td={start+2.5*period} rise=1 targ v(xlock.xfd.up) val={vdd/2} td={start+2.5*period} fall=1
.meas tran dn_width_lock trig v(xlock.xfd.dn) val={vdd/2} td={start+2.5*period} rise=1 targ v(xlock.xfd.dn) val={vdd/2} td={start+2.5*period} fall=1
.meas tran up_width_lock_ps param='up_width_lock*1e12'
.meas tran dn_width_lock_ps param='dn_width_lock*1e12'

* detector power, idle in lock and active beyond +/-90 deg
.meas tran supply_lock avg i(Vsupplylock) from={start+2.5*period} to={start+4.5*period}
.meas tran supply_lag100 avg i(Vsupplylag100) from={start+2.5*period} to={start+4.5*period}
.meas tran power_lock_uw param='-supply_lock*vdd*1e6'
.meas tran power_lag100_uw param='-supply_lag100*vdd*1e6'
.end
