* Ring current source
.subckt ringsrc VDD VSS VCTRL VMID ICOARSE EN VRING IPB INB
*.PININFO VDD:B VSS:B VCTRL:I VMID:I ICOARSE:I EN:I VRING:O IPB:O INB:O

* enable inverter
Npen ENB EN VDD VDD pmos_lvt l=20n nfin=2
Nnen ENB EN VSS VSS nmos_lvt l=20n nfin=2

* tails at 5x the bias block's diode and the follower bias at 0.75x
* The gate line comes filtered from the bias block. 80 nm channels keep these
* ratios within a few percent over corners and supply, because the standing
* current of the VMID follower is their difference.
Npt1 S1 ICOARSE VDD VDD pmos_lvt l=80n nfin=240
Npt2 S2 ICOARSE VDD VDD pmos_lvt l=80n nfin=240
Npnb NB ICOARSE VDD VDD pmos_lvt l=80n nfin=48
Nnnb NB NB VSS VSS nmos_lvt l=40n nfin=16

* flipped followers copy VCTRL and VMID onto the ends of Rvi
* 384 slvt fins keep the inputs in weak inversion, so S1 stays 0.1 V below VDD at
* VCTRL = 0.45 V. The shunts are long lvt devices, because S2 falls by 0.13 V
* from -40 to 125 C and short slvt shunts then moved the ring mirror's ratio.
Npi1 D1 VCTRL S1 VDD pmos_slvt l=20n nfin=384
Npi2 D2 VMID S2 VDD pmos_slvt l=20n nfin=384
Nnb1 D1 NB VSS VSS nmos_lvt l=40n nfin=12
Nnb2 D2 NB VSS VSS nmos_lvt l=40n nfin=12
Nns1 S1 D1 VSS VSS nmos_lvt l=40n nfin=144
Nns2 S2 D2 VSS VSS nmos_lvt l=40n nfin=144
* 5.9 kohm with the 1/278 replica keeps M*Rvi of the 9.1 kohm, 1/180 design
Rvi S1 S2 {5.9k*rscale}

* VMID shunt current into the ring mirror, 1.33x, long like its shunt
Nnm2 G D2 VSS VSS nmos_lvt l=40n nfin=192

* ring mirror, 34x
* 3060 long-channel fins hold the output resistance near 790 ohm at typical and 420 ohm
* at the slow corner, with 0.22 V of headroom, against the ring's own 40 to 50 ohm.
Npd G G VDD VDD pmos_lvt l=40n nfin=90
Npm VRING G VDD VDD pmos_lvt l=40n nfin=3060

* replica at 1/278 of the ring current for Ip = 13 uA, and the detector unit diodes
* The NMOS unit sits near the ring supply at Ip, so it loads the replica drain directly
* and the replica sees the same drain voltage as the ring mirror.
Npr INB G VDD VDD pmos_lvt l=40n nfin=11
Nnb INB INB VSS VSS nmos_lvt l=40n nfin=4
Nmb IPB INB VSS VSS nmos_lvt l=40n nfin=4
Npb IPB IPB VDD VDD pmos_lvt l=40n nfin=4

* disable, ring current and detector bias off
Npoc ICOARSE EN VDD VDD pmos_lvt l=20n nfin=2
Npog G EN VDD VDD pmos_lvt l=20n nfin=4
Npop IPB EN VDD VDD pmos_lvt l=20n nfin=2
Nnon INB ENB VSS VSS nmos_lvt l=20n nfin=2

* wire load
Cw1 ENB VSS {0.15f*wire}
Cw2 S1 VSS {0.15f*wire}
Cw3 S2 VSS {0.15f*wire}
Cw4 D1 VSS {0.15f*wire}
Cw5 D2 VSS {0.15f*wire}
Cw6 G VSS {0.15f*wire}
Cw7 IPB VSS {0.15f*wire}
Cw8 NB VSS {0.15f*wire}
Cw9 INB VSS {0.15f*wire}
.ends ringsrc
