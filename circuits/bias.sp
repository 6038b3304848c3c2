* Ring bias
.subckt bias VDD VSS EN SETTLE VMID ICOARSE
*.PININFO VDD:B VSS:B EN:I SETTLE:I VMID:O ICOARSE:B

* enable inverter
Npen ENB EN VDD VDD pmos_lvt l=20n nfin=2
Nnen ENB EN VSS VSS nmos_lvt l=20n nfin=2

* window centre divider
* About 5 kohm of source resistance with 2 pF gives a 10 ns filter and 9 nV/rtHz of VMID noise.
Npsw T ENB VDD VDD pmos_lvt l=20n nfin=16
Rtop T VMID {10.4k*rscale}
Rbot VMID VSS {9.3k*rscale}
Cmid VMID VSS {2p*cscale}

* coarse reference sunk from the ringsrc diode, about 20 uA at typical
Rc ICOARSE X {20k*rscale}
Nnsw X EN VSS VSS nmos_lvt l=20n nfin=8

* wire load
Cw1 ENB VSS {0.15f*wire}
Cw2 T VSS {0.15f*wire}
Cw3 X VSS {0.15f*wire}
.ends bias
