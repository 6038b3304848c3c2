* Ring current source
.subckt ringsrc VDD VSS VCTRL VMID ICOARSE EN VRING IPB INB
*.PININFO VDD:B VSS:B VCTRL:I VMID:I ICOARSE:I EN:I VRING:O IPB:O INB:O

* enable inverter
Npen ENB EN VDD VDD pmos_lvt l=20n nfin=2
Nnen ENB EN VSS VSS nmos_lvt l=20n nfin=2

* coarse share of IRING straight from the filtered gate line, 2/3 at the window centre
* It copies the bias block's diode at the same density and length, so no mirror
* stage adds noise after the filter.
Npmc VRING ICOARSE VDD VDD pmos_lvt l=80n nfin=1108

* tails at 11.5x the bias diode and the follower bias at 2.8x
* 80 nm channels keep these ratios within a few percent over corners and supply,
* because the standing current of the VMID follower is their difference.
Npt1 S1 ICOARSE VDD VDD pmos_lvt l=80n nfin=115
Npt2 S2 ICOARSE VDD VDD pmos_lvt l=80n nfin=115
Npnb NB ICOARSE VDD VDD pmos_lvt l=80n nfin=28
Nnnb NB NB VSS VSS nmos_lvt l=80n nfin=16

* flipped followers copy VCTRL and VMID onto the ends of Rvi
* 384 slvt fins keep the inputs in weak inversion, so S1 stays 0.1 V below VDD at
* VCTRL = 0.45 V. With Rvi at 785 ohm the followers need about 13 mS, so the
* inputs run at 60 uA on 40 nm and their drains see 80 nm sinks. The shunts are
* long lvt devices, because S2 falls by 0.13 V from -40 to 125 C and short slvt
* shunts then moved the fine mirror's ratio.
Npi1 D1 VCTRL S1 VDD pmos_slvt l=40n nfin=384
Npi2 D2 VMID S2 VDD pmos_slvt l=40n nfin=384
Nnb1 D1 NB VSS VSS nmos_lvt l=80n nfin=16
Nnb2 D2 NB VSS VSS nmos_lvt l=80n nfin=16
Nns1 S1 D1 VSS VSS nmos_lvt l=40n nfin=200
Nns2 S2 D2 VSS VSS nmos_lvt l=40n nfin=200
* The fine path gains only 6 after Rvi, because Rvi's own noise reaches IRING in
* proportion to the square root of that gain at a fixed M*Rvi.
Rvi S1 S2 {785*rscale}

* VMID shunt current into the fine mirror, 1x
Nnm2 G D2 VSS VSS nmos_lvt l=40n nfin=200

* fine mirror, 6x, about 1/3 of IRING at the window centre
Npd G G VDD VDD pmos_lvt l=40n nfin=92
Npf VRING G VDD VDD pmos_lvt l=40n nfin=554

* replica at 5/277 of both shares, and the detector unit diodes
* The oscillator's fine gain in %/V falls by a sixth from 25 to 125 C and rises
* by a tenth at -40 C, so Ip must rise with temperature to hold the bandwidth.
* A quarter of the diode's fins are slvt. Their share of the diode current grows
* when cold, as the lvt to slvt threshold step grows against kT/q, so the lvt
* units of the detector take a larger part of the replica current when hot. The
* 13 lvt and 5 slvt fins give Ip = IRING/337 at tt, about 11.7 uA, 10 % more of
* IRING at 125 C and 7 % less at -40 C, alike at every process. A stronger tilt
* that lifted the ss corner further put the slow process at -40 C under 6 MHz
* and the fast process at 125 C over 10 MHz.
* The NMOS diode sits near the ring supply, so it loads the replica drain directly.
Nprc INB ICOARSE VDD VDD pmos_lvt l=80n nfin=20
Nprf INB G VDD VDD pmos_lvt l=40n nfin=10
Nnb INB INB VSS VSS nmos_lvt l=40n nfin=13
Nnbs INB INB VSS VSS nmos_slvt l=40n nfin=5
Nmb IPB INB VSS VSS nmos_lvt l=40n nfin=4
Npb IPB IPB VDD VDD pmos_lvt l=40n nfin=4

* disable, fine share and detector bias off
* The bias block lifts the coarse gate line itself, because a pull-up here would
* leak through the coarse filter resistor when hot.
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
