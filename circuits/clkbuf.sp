* Tap buffer
.subckt clkbuf VDD VSS IN OUT
*.PININFO VDD:B VSS:B IN:I OUT:O

* couple the tap in AC
* The tap only reaches the ring supply, so the first inverter is biased at its own threshold
* through Rb: the duty then holds near 50 % over VRING and corner, and no PMOS is left half on.
* 20 fF keeps about 85 % of the tap swing on the gate; 100 kohm settles the bias within 10 ns
Cc IN gate {20f*cscale}
Rb gate inverted {100k*rscale}

* square at the threshold
* 24 and 32 fins hold the rising-edge delay sigma near 0.13 ps for 3.4 fF on the tap
Nn1 inverted gate VSS VSS nmos_lvt l=20n nfin=24
Np1 inverted gate VDD VDD pmos_lvt l=20n nfin=32

* drive the load
* 24 and 32 fins drive 10 fF with a buffer delay near 11 ps and little delay spread
Nn2 OUT inverted VSS VSS nmos_lvt l=20n nfin=24
Np2 OUT inverted VDD VDD pmos_lvt l=20n nfin=32

Cw1 gate VSS {0.15f*wire}
Cw2 inverted VSS {0.15f*wire}
.ends clkbuf
