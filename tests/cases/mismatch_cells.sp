* Small stand-ins of the blocks that the mismatch draws cover
.subckt bias VDD VSS EN SETTLE VMID ICOARSE
Nn1 A A VSS VSS nmos_lvt l=40n nfin=8
Nn2 B A S VSS nmos_slvt l=40n
+ nfin=14
Rref S VSS {3.62k*rscale}
Np1 A B VDD VDD pmos_lvt l=80n nfin=8
Np2 B B VDD VDD pmos_lvt l=80n nfin=8
Npd ICOARSE ICOARSE VDD VDD pmos_lvt l=80n nfin=10
Rmid VDD VMID 10k
Rlow VMID VSS 10k
Nen EN SETTLE VSS VSS nmos_lvt l=20n nfin=2
.ends bias

.subckt ringsrc VDD VSS VCTRL VMID ICOARSE EN VRING IPB INB
Npmc VRING ICOARSE VDD VDD pmos_lvt l=80n nfin=1108
Npi1 D1 VCTRL S1 VDD pmos_slvt l=40n nfin=384
Npi2 D2 VMID S2 VDD pmos_slvt l=40n nfin=384
Rvi S1 S2 {785*rscale}
Nmb IPB INB VSS VSS nmos_lvt l=40n nfin=4
Npb IPB IPB VDD VDD pmos_lvt l=40n nfin=4
Nnon INB EN VSS VSS nmos_lvt l=20n nfin=2
.ends ringsrc

.subckt ring VRING VSS B0 B1 B2 B3 P0 P1 P2 P3 P4 P5 P6 P7
Nn0 P1 P0 VSS VSS nmos_slvt l=20n nfin=192
Np0 P1 P0 VRING VRING pmos_slvt l=20n nfin=192
Nc0 P0 B0 VSS VSS nmos_lvt l=20n nfin=64
.ends ring

.subckt clkbuf VDD VSS IN OUT
Nn1 OUT IN VSS VSS nmos_lvt l=20n nfin=32
Np1 OUT IN VDD VDD pmos_rvt l=20n nfin=8
.ends clkbuf

.subckt lpf VCTRL VMID PRESET VSS
Rz VCTRL nz {4.6k*rscale}
C1 nz VSS {36p*cscale}
Npre VCTRL PRESET VMID VSS nmos_lvt l=20n nfin=32
.ends lpf
