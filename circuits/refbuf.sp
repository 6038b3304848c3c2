* Reference buffer
.subckt refbuf VDD VSS IN OUT
*.PININFO VDD:B VSS:B IN:I OUT:O
* first inverter small, to load the source lightly
Np1 mid IN VDD VDD pmos_lvt l=20n nfin=2
Nn1 mid IN VSS VSS nmos_lvt l=20n nfin=2
* second inverter drives pdvi and fd inputs
Np2 OUT mid VDD VDD pmos_lvt l=20n nfin=4
Nn2 OUT mid VSS VSS nmos_lvt l=20n nfin=4

Cw1 mid VSS {0.15f*wire}
.ends refbuf
