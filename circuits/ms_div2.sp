* Quadrature divide-by-2
.subckt ms_div2 VDD VSS CK I IB Q QB
*.PININFO VDD:B VSS:B CK:I I:O IB:O Q:O QB:O

* make the clock pair
* An always-on pass gate delays the true clock about as much as the inverter delays the complement,
* so that both latches switch on one crossing and I and Q keep equal delays.
* 2 fins each drive four latch gates
Np1 clock_bar CK VDD VDD pmos_lvt l=20n nfin=2
Nn1 clock_bar CK VSS VSS nmos_lvt l=20n nfin=2
Np2 clock_delayed VSS CK VDD pmos_lvt l=20n nfin=2
Nn2 clock_delayed VDD CK VSS nmos_lvt l=20n nfin=2

* hold the master while CK is high
* 2 fins throughout the latches, ample at 750 MHz
Np3 master clock_delayed slave_bar VDD pmos_lvt l=20n nfin=2
Nn3 master clock_bar slave_bar VSS nmos_lvt l=20n nfin=2
Np4 master_bar master VDD VDD pmos_lvt l=20n nfin=2
Nn4 master_bar master VSS VSS nmos_lvt l=20n nfin=2
Np5 master_hold_up master_bar VDD VDD pmos_lvt l=20n nfin=2
Np6 master clock_bar master_hold_up VDD pmos_lvt l=20n nfin=2
Nn6 master clock_delayed master_hold_down VSS nmos_lvt l=20n nfin=2
Nn5 master_hold_down master_bar VSS VSS nmos_lvt l=20n nfin=2

* copy the master
* Feed the slave from a driven copy, not from the held master node, so that both latches
* take their data from an inverter and I and Q keep equal delays.
Np7 master_copy master_bar VDD VDD pmos_lvt l=20n nfin=2
Nn7 master_copy master_bar VSS VSS nmos_lvt l=20n nfin=2

* hold the slave while CK is low
Np8 slave clock_bar master_copy VDD pmos_lvt l=20n nfin=2
Nn8 slave clock_delayed master_copy VSS nmos_lvt l=20n nfin=2
Np9 slave_bar slave VDD VDD pmos_lvt l=20n nfin=2
Nn9 slave_bar slave VSS VSS nmos_lvt l=20n nfin=2
Np10 slave_hold_up slave_bar VDD VDD pmos_lvt l=20n nfin=2
Np11 slave clock_delayed slave_hold_up VDD pmos_lvt l=20n nfin=2
Nn11 slave clock_bar slave_hold_down VSS nmos_lvt l=20n nfin=2
Nn10 slave_hold_down slave_bar VSS VSS nmos_lvt l=20n nfin=2

* drive the outputs
* 2 fins drive two detector inputs each
Np12 I master_bar VDD VDD pmos_lvt l=20n nfin=2
Nn12 I master_bar VSS VSS nmos_lvt l=20n nfin=2
Np13 IB master VDD VDD pmos_lvt l=20n nfin=2
Nn13 IB master VSS VSS nmos_lvt l=20n nfin=2
Np14 Q slave_bar VDD VDD pmos_lvt l=20n nfin=2
Nn14 Q slave_bar VSS VSS nmos_lvt l=20n nfin=2
Np15 QB slave VDD VDD pmos_lvt l=20n nfin=2
Nn15 QB slave VSS VSS nmos_lvt l=20n nfin=2

Cw1 clock_bar VSS {0.15f*wire}
Cw2 clock_delayed VSS {0.15f*wire}
Cw3 master VSS {0.15f*wire}
Cw4 master_bar VSS {0.15f*wire}
Cw5 master_hold_up VSS {0.15f*wire}
Cw6 master_hold_down VSS {0.15f*wire}
Cw7 master_copy VSS {0.15f*wire}
Cw8 slave VSS {0.15f*wire}
Cw9 slave_bar VSS {0.15f*wire}
Cw10 slave_hold_up VSS {0.15f*wire}
Cw11 slave_hold_down VSS {0.15f*wire}
.ends ms_div2
