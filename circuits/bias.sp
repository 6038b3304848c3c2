* Ring bias
.subckt bias VDD VSS EN SETTLE VMID ICOARSE
*.PININFO VDD:B VSS:B EN:I SETTLE:I VMID:O ICOARSE:O

* enable and settle inverters
Npen ENB EN VDD VDD pmos_lvt l=20n nfin=2
Nnen ENB EN VSS VSS nmos_lvt l=20n nfin=2
Npst SETB SETTLE VDD VDD pmos_lvt l=20n nfin=8
Nnst SETB SETTLE VSS VSS nmos_lvt l=20n nfin=8

* filter switch control, closed during the Bias step and while disabled
Npo1 OB1 ENB VDD VDD pmos_lvt l=20n nfin=8
Npo2 SHB SETTLE OB1 VDD pmos_lvt l=20n nfin=8
Nno1 SHB SETTLE VSS VSS nmos_lvt l=20n nfin=4
Nno2 SHB ENB VSS VSS nmos_lvt l=20n nfin=4
Npsh SH SHB VDD VDD pmos_lvt l=20n nfin=8
Nnsh SH SHB VSS VSS nmos_lvt l=20n nfin=8

* boost control, two stages after the filter switch
* The boost legs must let go only after the filter switch has opened, because
* their release kicks D by 0.2 V through the gate capacitance of Npd2.
Npbs1 BSB SH VDD VDD pmos_lvt l=20n nfin=4
Nnbs1 BSB SH VSS VSS nmos_lvt l=20n nfin=4
Npbs2 BST BSB VDD VDD pmos_lvt l=20n nfin=8
Nnbs2 BST BSB VSS VSS nmos_lvt l=20n nfin=8

* threshold-step reference, I = (VGS lvt - VGS slvt)/Rref
* The lvt to slvt step is about 62 mV at every process and flat in temperature.
* Fourteen slvt fins against eight lvt fins add a PTAT part, so that IRING rises
* 4 to 5 % from -40 to 125 C at a fixed VCTRL, about what the ring loses in
* frequency at a fixed current.
* The cascode holds the slvt drain still, because its DIBL moved the current with VDD.
Nnr1 A A VSS VSS nmos_lvt l=40n nfin=8
Nnr2 BK A S VSS nmos_slvt l=40n nfin=14
Nnr2k B A BK VSS nmos_slvt l=20n nfin=16
Rref S VSS {3.62k*rscale}
* Rsup and the diode pair pull the reference down as the supply rises, about as
* much as the mirrors' output conductance pushes IRING up at a fixed VCTRL.
Rsup TS S {250k*rscale}
Npsup TS ENB VDD VDD pmos_lvt l=20n nfin=16
* The threshold step alone tilted IRING 2 to 4 % more at fast process and high
* supply than at slow process and low supply, while the ring slows most at slow
* process. The two sram diodes across VDD - VS sit below their threshold, so the
* current they add into Rref, which lowers the reference, grows with temperature,
* supply and a low threshold: 0.1 to 1.4 uA from -40 to 125 C at tt, 0.03 to
* 0.8 uA at ss and 0.25 to 2.4 uA at ff, against about 15 uA in the reference.
Npj0 J0 J0 TS VDD pmos_sram l=20n nfin=1
Npj1 S S J0 VDD pmos_sram l=20n nfin=2
* hold J0 low while disabled
* With no current in the pair, J0 floated and the operating point with EN low
* failed at ff. The switch moves IRING by under 0.01 % when EN is high.
Nnj0 J0 ENB VSS VSS nmos_sram l=20n nfin=1
* Off-state current into Rref, which lowers the reference hot. It takes over
* the tilt that the off current of a p-channel boost switch used to give by
* leaking into D, 3.5 % of IRING at 125 C, but it scales both the coarse diode
* and the boost sink alike, so the Bias step ends where the loop settles.
Nplk S VDD VDD VDD pmos_lvt l=20n nfin=104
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

* coarse gate line diode, at the density of the ringsrc tails and coarse share
* The slvt cascode keeps the sink's drain at a fixed voltage below A, so its copy
* of the reference does not follow VDD through D.
Nnc DC A VSS VSS nmos_lvt l=40n nfin=15
Nncd D A DC VSS nmos_slvt l=20n nfin=24
Npd D D VDD VDD pmos_lvt l=80n nfin=10

* eighty more diode legs during the Bias step, for slew and settling into the filter
* The extra diode and its cascoded sink balance each other, so the switch to D
* carries current only while D moves and never shifts the settled gate voltage.
* The sink is exactly eighty copies of Nnc and Nncd. Its series switch is wide
* enough to drop only a few tens of mV, because at 160 fins it dropped 0.1 V,
* pushed the cascode out of saturation and left IRING 2 to 3 % short at ss and
* ff_hot_low.
Nnc2 EC A VSS VSS nmos_lvt l=40n nfin=1200
Nnc2k EK A EC VSS nmos_slvt l=20n nfin=1920
Nnc2d E BST EK VSS nmos_lvt l=20n nfin=640
Npd2 E D VDD VDD pmos_lvt l=80n nfin=800
* An n-channel switch alone joins E to D. While the boost is off, Npd2 holds E
* at VDD and the switch's gate sits 0.27 to 0.36 V below its source D, so it
* leaks nothing into D. A p-channel switch beside it sees no gate drive when
* off and leaked enough into D at 125 C to drop IRING 3.7 % at ff_hot. The
* n-channel switch still pulls D down from VDD at the start of the step, because
* the sink takes E down first and E is then its source.
Nnes E BST D VSS nmos_lvt l=20n nfin=192

* coarse filter, pole near 13 kHz, shorted during the Bias step and while disabled
* Its noise at 1 MHz falls as 1/(C sqrt(R)), but the gate leakage of the coarse
* devices, about 2 nA hot, must drop under 0.3 mV across it, so the resistor
* stays at 150 kohm and the capacitor carries the filtering. It sits on VDD
* beside the sources of the devices it drives.
Rcf D ICOARSE {150k*rscale}
Ccf ICOARSE VDD {80p*cscale}
Nncs D SH ICOARSE VSS nmos_slvt l=20n nfin=96
Npcs D SHB ICOARSE VDD pmos_slvt l=20n nfin=32
* lift the gate line while disabled, on the diode side where its leakage does no harm
Npdd D EN VDD VDD pmos_lvt l=20n nfin=2

* window centre divider, with a switch at each end
Npsw T ENB VDD VDD pmos_rvt l=20n nfin=16
Rtop T M {10.4k*rscale}
Rbot M U {8.8k*rscale}
Nnsw U EN VSS VSS nmos_lvt l=20n nfin=8
* hold VMID low while disabled, against the leakage of the fast divider's top switch
Nnmd M ENB VSS VSS nmos_lvt l=20n nfin=4

* VMID filter, pole near 20 kHz, shorted during the Bias step
* VMID enters IRING through the fine path's 7.7 mS, so 400 kohm on 4 pF was the
* largest noise source at 1 MHz. A third of the capacitor sits on VDD, so that a
* fast supply step moves VMID by about a third of the step. That cancels the
* output conductance of the ringsrc devices, which the divider's DC share and
* Rsup only cancel slowly.
Rmf M VMID {400k*rscale}
Cmid VMID VSS {13.6p*cscale}
Cmid2 VMID VDD {6.4p*cscale}
Nnms M SETTLE VMID VSS nmos_slvt l=20n nfin=192
Npms M SETB VMID VDD pmos_slvt l=20n nfin=192

* divider at 1/40 of the resistance during the Bias step
* It charges the loop filter through the preset switch. Its resistors and
* switches are 40 copies of the main divider's, so both ratios hold alike over
* corners. It sits on M, not on VMID, so its off leakage never flows through Rmf.
* The top switches are rvt and the bottom ones lvt, so that the off leakage of
* the two large switches balances at M when hot.
Npfs TF SETB VDD VDD pmos_rvt l=20n nfin=640
Rtopf TF M {260*rscale}
Rbotf M BF {220*rscale}
Nnfs BF SETTLE VSS VSS nmos_lvt l=20n nfin=320

* wire load
Cw1 ENB VSS {0.15f*wire}
Cw2 SETB VSS {0.15f*wire}
Cw3 A VSS {0.15f*wire}
Cw4 B VSS {0.15f*wire}
Cw5 S VSS {0.15f*wire}
Cw25 BK VSS {0.15f*wire}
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
Cw28 J0 VSS {0.15f*wire}
Cw17 E VSS {0.15f*wire}
Cw18 EC VSS {0.15f*wire}
Cw23 EK VSS {0.15f*wire}
Cw22 DC VSS {0.15f*wire}
Cw19 OB1 VSS {0.15f*wire}
Cw20 SHB VSS {0.15f*wire}
Cw21 SH VSS {0.15f*wire}
Cw26 BSB VSS {0.15f*wire}
Cw27 BST VSS {0.15f*wire}
.ends bias
