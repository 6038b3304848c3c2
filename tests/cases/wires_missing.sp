* Buffer with one net unloaded
.subckt buffer VDD VSS IN OUT
*.PININFO VDD:B VSS:B IN:I OUT:O
Np1 mid IN VDD VDD pmos_lvt l=20n nfin=2
Nn1 mid IN VSS VSS nmos_lvt l=20n nfin=2
Np2 inner mid VDD VDD pmos_lvt l=20n nfin=2
Nn2 inner mid VSS VSS nmos_lvt l=20n nfin=2
Np3 OUT inner VDD VDD pmos_lvt l=20n nfin=4
Nn3 OUT inner VSS VSS nmos_lvt l=20n nfin=4
Cplain inner VSS {1f*cscale}

* wire load
Cw1 mid VSS {0.15f*wire}
.ends buffer
