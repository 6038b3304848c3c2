* Two-inverter buffer and a level above it
.subckt buffer VDD VSS IN OUT
*.PININFO VDD:B VSS:B IN:I OUT:O
Np1 mid IN VDD VDD pmos_lvt l=20n nfin=2
Nn1 mid IN VSS VSS nmos_lvt
+ l=20n nfin=2
Np2 OUT mid VDD VDD pmos_lvt l=20n nfin=4 $ drives the level's load
Nn2 OUT mid VSS VSS nmos_lvt l=20n nfin=4

* wire load
Cw1 mid VSS {0.15f*wire}
* The output runs across the block, so it carries two unit loads.
Cwout OUT 0 {0.3f*wire}
.ends buffer

.subckt pair VDD VSS IN OUT
*.PININFO VDD:B VSS:B IN:I OUT:O
Xfirst VDD VSS IN between buffer
Xsecond VDD VSS between OUT buffer
Rbleed between tap {10k*rscale}
Ctap tap VSS {2f*cscale}
Cwtap tap VSS {0.15f*wire}
.ends pair
