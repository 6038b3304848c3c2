* Buffer with a resistor that lost a node
.subckt buffer VDD VSS IN OUT
*.PININFO VDD:B VSS:B IN:I OUT:O
Np1 mid IN VDD VDD pmos_lvt l=20n nfin=2
Nn1 mid IN VSS VSS nmos_lvt l=20n nfin=2
Rseries mid {1k*rscale}
Np2 OUT mid VDD VDD pmos_lvt l=20n nfin=4
Nn2 OUT mid VSS VSS nmos_lvt l=20n nfin=4

* wire load
Cw1 mid VSS {0.15f*wire}
.ends buffer
