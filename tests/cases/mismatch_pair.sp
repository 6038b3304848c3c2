* Two small cells for the mismatch copy tests
.subckt pair A B VSS
*.PININFO A:I B:O VSS:B
* input device
Nn1 B A VSS VSS nmos_lvt l=20n
+ nfin=4
Np1 B A VSS VSS pmos_lvt l=20n nfin=16
Cw1 B VSS {0.15f*wire}
.ends pair

.subckt other IN OUT
Rload IN OUT 1k
.ends other
