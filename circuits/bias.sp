* Ring bias
.subckt bias VDD VSS EN SETTLE VMID ICOARSE
*.PININFO VDD:B VSS:B EN:I SETTLE:I VMID:O ICOARSE:O

* enable and settle inverters
Npen ENB EN VDD VDD pmos_lvt l=20n nfin=2
Nnen ENB EN VSS VSS nmos_lvt l=20n nfin=2
Npst SETB SETTLE VDD VDD pmos_lvt l=20n nfin=8
Nnst SETB SETTLE VSS VSS nmos_lvt l=20n nfin=8

* threshold-step reference, I = (VGS lvt - VGS slvt)/Rref
* The lvt to slvt step is about 62 mV at every process and flat in temperature.
* Five slvt fins against eight lvt fins tilt it so that IRING rises about 7 %
* from -40 to 125 C, against the ring, which slows by 3 to 6 % at a fixed current.
Nnr1 A A VSS VSS nmos_lvt l=40n nfin=8
Nnr2 B A S VSS nmos_slvt l=40n nfin=5
Rref S VSS {1.6k*rscale}
* Rsup pulls the reference down as the supply rises, about as much as the VMID
* divider and the mirrors' output conductance push IRING up at a fixed VCTRL.
Rsup TS S {52k*rscale}
Npsup TS ENB VDD VDD pmos_lvt l=20n nfin=16
* 80 nm mirror, long for its output resistance at 0.33 V of drain swing
Npr1 A B VDD VDD pmos_lvt l=80n nfin=8
Npr2 B B VDD VDD pmos_lvt l=80n nfin=8

* start-up, pulls B down while A is low
Npsu1 K1 VSS VDD VDD pmos_rvt l=20n nfin=1
Npsu2 K2 VSS K1 VDD pmos_rvt l=20n nfin=1
Npsu3 X VSS K2 VDD pmos_rvt l=20n nfin=1
Nnsx X A VSS VSS nmos_lvt l=20n nfin=8
Nnsu B X J VSS nmos_lvt l=20n nfin=2
Nnsue J EN VSS VSS nmos_lvt l=20n nfin=2

* disable
Nndr A ENB VSS VSS nmos_lvt l=20n nfin=2
Npdr B EN VDD VDD pmos_lvt l=20n nfin=2

* coarse gate line, one fifth of a ringsrc tail at the same density
Nnc D A VSS VSS nmos_lvt l=40n nfin=12
Npd D D VDD VDD pmos_lvt l=80n nfin=48

* ten more diodes and sinks during the Bias step, for slew and settling into the filter
Nnc2 E2 A VSS VSS nmos_lvt l=40n nfin=120
Nnc2s D SETTLE E2 VSS nmos_lvt l=20n nfin=128
Npd2 E1 D VDD VDD pmos_lvt l=80n nfin=480
Npd2s E1 SETB D VDD pmos_slvt l=20n nfin=128

* coarse filter, pole near 8 kHz, shorted during the Bias step
* Its resistor noise on the tail gates falls as 1/(2 pi f C sqrt(R)), so the
* resistor is large and the capacitor sits on VDD beside the tails' sources.
Rcf D ICOARSE {1M*rscale}
Ccf ICOARSE VDD {20p*cscale}
Nncs D SETTLE ICOARSE VSS nmos_slvt l=20n nfin=8
Npcs D SETB ICOARSE VDD pmos_slvt l=20n nfin=8

* window centre divider, with a switch at each end
Npsw T ENB VDD VDD pmos_lvt l=20n nfin=8
Rtop T M {10.4k*rscale}
Rbot M U {8.44k*rscale}
Nnsw U EN VSS VSS nmos_lvt l=20n nfin=4
* hold VMID low while disabled, against the leakage of the fast divider's top switch
Nnmd M ENB VSS VSS nmos_lvt l=20n nfin=4

* VMID filter, pole near 100 kHz, shorted during the Bias step
Rmf M VMID {400k*rscale}
Cmid VMID VSS {4p*cscale}
Nnms M SETTLE VMID VSS nmos_slvt l=20n nfin=64
Npms M SETB VMID VDD pmos_slvt l=20n nfin=64

* divider at 1/40 of the resistance during the Bias step
* It charges the loop filter through the preset switch. Its resistors and
* switches are 40 copies of the main divider's, so both ratios hold alike over
* corners. It sits on M, not on VMID, so its off leakage never flows through Rmf.
Npfs TF SETB VDD VDD pmos_lvt l=20n nfin=320
Rtopf TF M {260*rscale}
Rbotf M BF {211*rscale}
Nnfs BF SETTLE VSS VSS nmos_lvt l=20n nfin=160

* wire load
Cw1 ENB VSS {0.15f*wire}
Cw2 SETB VSS {0.15f*wire}
Cw3 A VSS {0.15f*wire}
Cw4 B VSS {0.15f*wire}
Cw5 S VSS {0.15f*wire}
Cw6 K1 VSS {0.15f*wire}
Cw7 K2 VSS {0.15f*wire}
Cw8 X VSS {0.15f*wire}
Cw9 J VSS {0.15f*wire}
Cw10 D VSS {0.15f*wire}
Cw11 T VSS {0.15f*wire}
Cw12 M VSS {0.15f*wire}
Cw13 TF VSS {0.15f*wire}
Cw14 BF VSS {0.15f*wire}
Cw15 U VSS {0.15f*wire}
Cw16 TS VSS {0.15f*wire}
Cw17 E1 VSS {0.15f*wire}
Cw18 E2 VSS {0.15f*wire}
.ends bias
