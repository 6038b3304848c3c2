* Ring current source
.subckt ringsrc VDD VSS VCTRL VMID ICOARSE EN VRING IPB INB

* enable inverter
Npen ENB EN VDD VDD pmos_lvt l=20n nfin=2
Nnen ENB EN VSS VSS nmos_lvt l=20n nfin=2

* coarse reference diode
* 0.2 pF filters its noise above about 100 MHz and still settles in a few ns after EN.
Npcd ICOARSE ICOARSE VDD VDD pmos_lvt l=40n nfin=24
Ccd ICOARSE VDD {0.2p*cscale}

* tails at 5x the reference and the follower bias at 0.75x
* Long channels keep these ratios within a few percent over corners, because the
* standing current of the VMID follower is their difference.
Npt1 S1 ICOARSE VDD VDD pmos_lvt l=40n nfin=120
Npt2 S2 ICOARSE VDD VDD pmos_lvt l=40n nfin=120
Npnb NB ICOARSE VDD VDD pmos_lvt l=40n nfin=24
Nnnb NB NB VSS VSS nmos_lvt l=40n nfin=16

* flipped followers copy VCTRL and VMID onto the ends of Rvi
* 384 slvt fins keep the inputs in weak inversion, so S1 stays 0.1 V below VDD at
* VCTRL = 0.45 V. The slvt shunts keep the follower drains low enough for VCTRL = 0.20 V.
Npi1 D1 VCTRL S1 VDD pmos_slvt l=20n nfin=384
Npi2 D2 VMID S2 VDD pmos_slvt l=20n nfin=384
Nnb1 D1 NB VSS VSS nmos_lvt l=40n nfin=12
Nnb2 D2 NB VSS VSS nmos_lvt l=40n nfin=12
Nns1 S1 D1 VSS VSS nmos_slvt l=20n nfin=72
Nns2 S2 D2 VSS VSS nmos_slvt l=20n nfin=72
Rvi S1 S2 {9.1k*rscale}

* VMID shunt current into the ring mirror, 1.33x
Nnm2 G D2 VSS VSS nmos_slvt l=20n nfin=96

* ring mirror, 34x
* 3060 long-channel fins hold the output resistance near 790 ohm at typical and 420 ohm
* at the slow corner, with 0.22 V of headroom, against the ring's own 40 to 50 ohm.
Npd G G VDD VDD pmos_lvt l=40n nfin=90
Npm VRING G VDD VDD pmos_lvt l=40n nfin=3060

* replica at 1/180 of the ring current, and the detector unit diodes
* The NMOS unit sits near the ring supply at Ip, so it loads the replica drain directly
* and the replica sees the same drain voltage as the ring mirror.
Npr INB G VDD VDD pmos_lvt l=40n nfin=17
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
