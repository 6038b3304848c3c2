* Frequency detector
.subckt fd VDD VSS REF I Q EN IPB INB VCTRL OOR
*.PININFO VDD:B VSS:B REF:I I:I Q:I EN:I IPB:I INB:I VCTRL:O OOR:O

* local clock complements
Nprc ref_bar REF VDD VDD pmos_lvt l=20n nfin=2
Nnrc ref_bar REF VSS VSS nmos_lvt l=20n nfin=2
Npic i_bar I VDD VDD pmos_lvt l=20n nfin=2
Nnic i_bar I VSS VSS nmos_lvt l=20n nfin=2

* UP flip-flop, set by REF
* The master input is a precharge to VDD, since D is tied high.
Npum1 up_master REF VDD VDD pmos_lvt l=20n nfin=2
Npum2 up_master_hold_up up_master_bar VDD VDD pmos_lvt l=20n nfin=2
Npum3 up_master ref_bar up_master_hold_up VDD pmos_lvt l=20n nfin=2
Nnum3 up_master REF up_master_hold_down VSS nmos_lvt l=20n nfin=2
Nnum2 up_master_hold_down up_master_bar VSS VSS nmos_lvt l=20n nfin=2
Npum4 up_master_bar up_master VDD VDD pmos_lvt l=20n nfin=2
Npum5 up_master_bar reset_bar VDD VDD pmos_lvt l=20n nfin=2
Nnum4 up_master_bar up_master up_master_stack VSS nmos_lvt l=20n nfin=2
Nnum5 up_master_stack reset_bar VSS VSS nmos_lvt l=20n nfin=2
Nnus1 up_slave REF up_master_bar VSS nmos_lvt l=20n nfin=2
Npus1 up_slave ref_bar up_master_bar VDD pmos_lvt l=20n nfin=2
Npus2 up_slave_hold_up up VDD VDD pmos_lvt l=20n nfin=2
Npus3 up_slave REF up_slave_hold_up VDD pmos_lvt l=20n nfin=2
Nnus3 up_slave ref_bar up_slave_hold_down VSS nmos_lvt l=20n nfin=2
Nnus2 up_slave_hold_down up VSS VSS nmos_lvt l=20n nfin=2
Npus4 up_stack up_slave VDD VDD pmos_lvt l=20n nfin=2
Npus5 up reset up_stack VDD pmos_lvt l=20n nfin=2
Nnus4 up up_slave VSS VSS nmos_lvt l=20n nfin=2
Nnus5 up reset VSS VSS nmos_lvt l=20n nfin=2

* DN flip-flop, set by I
Npdm1 dn_master I VDD VDD pmos_lvt l=20n nfin=2
Npdm2 dn_master_hold_up dn_master_bar VDD VDD pmos_lvt l=20n nfin=2
Npdm3 dn_master i_bar dn_master_hold_up VDD pmos_lvt l=20n nfin=2
Nndm3 dn_master I dn_master_hold_down VSS nmos_lvt l=20n nfin=2
Nndm2 dn_master_hold_down dn_master_bar VSS VSS nmos_lvt l=20n nfin=2
Npdm4 dn_master_bar dn_master VDD VDD pmos_lvt l=20n nfin=2
Npdm5 dn_master_bar reset_bar VDD VDD pmos_lvt l=20n nfin=2
Nndm4 dn_master_bar dn_master dn_master_stack VSS nmos_lvt l=20n nfin=2
Nndm5 dn_master_stack reset_bar VSS VSS nmos_lvt l=20n nfin=2
Nnds1 dn_slave I dn_master_bar VSS nmos_lvt l=20n nfin=2
Npds1 dn_slave i_bar dn_master_bar VDD pmos_lvt l=20n nfin=2
Npds2 dn_slave_hold_up dn VDD VDD pmos_lvt l=20n nfin=2
Npds3 dn_slave I dn_slave_hold_up VDD pmos_lvt l=20n nfin=2
Nnds3 dn_slave i_bar dn_slave_hold_down VSS nmos_lvt l=20n nfin=2
Nnds2 dn_slave_hold_down dn VSS VSS nmos_lvt l=20n nfin=2
Npds4 dn_stack dn_slave VDD VDD pmos_lvt l=20n nfin=2
Npds5 dn reset dn_stack VDD pmos_lvt l=20n nfin=2
Nnds4 dn dn_slave VSS VSS nmos_lvt l=20n nfin=2
Nnds5 dn reset VSS VSS nmos_lvt l=20n nfin=2

* reset when both are set or EN is low
* Two inverters in the loop keep UP and DN on together for about 30 ps, so the PFD has no dead zone.
Npbo1 both_bar up VDD VDD pmos_lvt l=20n nfin=2
Npbo2 both_bar dn VDD VDD pmos_lvt l=20n nfin=2
Nnbo1 both_bar up both_stack VSS nmos_lvt l=20n nfin=2
Nnbo2 both_stack dn VSS VSS nmos_lvt l=20n nfin=2
Npbd1 both both_bar VDD VDD pmos_lvt l=20n nfin=2
Nnbd1 both both_bar VSS VSS nmos_lvt l=20n nfin=2
Npbd2 both_late_bar both VDD VDD pmos_lvt l=20n nfin=2
Nnbd2 both_late_bar both VSS VSS nmos_lvt l=20n nfin=2
Npre1 reset both_late_bar VDD VDD pmos_lvt l=20n nfin=2
Npre2 reset EN VDD VDD pmos_lvt l=20n nfin=2
Nnre1 reset both_late_bar reset_stack VSS nmos_lvt l=20n nfin=2
Nnre2 reset_stack EN VSS VSS nmos_lvt l=20n nfin=2
Npre3 reset_bar reset VDD VDD pmos_lvt l=20n nfin=2
Nnre3 reset_bar reset VSS VSS nmos_lvt l=20n nfin=2

* OOR flip-flop, Q sampled by REF
Nnom1 oor_master ref_bar Q VSS nmos_lvt l=20n nfin=2
Npom1 oor_master REF Q VDD pmos_lvt l=20n nfin=2
Npom2 oor_master_bar oor_master VDD VDD pmos_lvt l=20n nfin=2
Nnom2 oor_master_bar oor_master VSS VSS nmos_lvt l=20n nfin=2
Npom3 oor_master_hold_up oor_master_bar VDD VDD pmos_lvt l=20n nfin=2
Npom4 oor_master ref_bar oor_master_hold_up VDD pmos_lvt l=20n nfin=2
Nnom4 oor_master REF oor_master_hold_down VSS nmos_lvt l=20n nfin=2
Nnom3 oor_master_hold_down oor_master_bar VSS VSS nmos_lvt l=20n nfin=2
Nnos1 oor_slave REF oor_master_bar VSS nmos_lvt l=20n nfin=2
Npos1 oor_slave ref_bar oor_master_bar VDD pmos_lvt l=20n nfin=2
Npos2 oor_sample oor_slave VDD VDD pmos_lvt l=20n nfin=2
Nnos2 oor_sample oor_slave VSS VSS nmos_lvt l=20n nfin=2
Npos3 oor_slave_hold_up oor_sample VDD VDD pmos_lvt l=20n nfin=2
Npos4 oor_slave REF oor_slave_hold_up VDD pmos_lvt l=20n nfin=2
Nnos4 oor_slave ref_bar oor_slave_hold_down VSS nmos_lvt l=20n nfin=2
Nnos3 oor_slave_hold_down oor_sample VSS VSS nmos_lvt l=20n nfin=2

* OOR output
* 4 fins for the wire to the control logic
Npout OOR oor_slave VDD VDD pmos_lvt l=20n nfin=4
Nnout OOR oor_slave VSS VSS nmos_lvt l=20n nfin=4

* current gates, open only while OOR is high
* 4 fins drive the 8-fin switch gates
Npgu1 up_gate_bar up VDD VDD pmos_lvt l=20n nfin=4
Npgu2 up_gate_bar oor_sample VDD VDD pmos_lvt l=20n nfin=4
Nngu1 up_gate_bar up up_gate_stack VSS nmos_lvt l=20n nfin=4
Nngu2 up_gate_stack oor_sample VSS VSS nmos_lvt l=20n nfin=4
Npgd1 dn_gate_bar dn VDD VDD pmos_lvt l=20n nfin=2
Npgd2 dn_gate_bar oor_sample VDD VDD pmos_lvt l=20n nfin=2
Nngd1 dn_gate_bar dn dn_gate_stack VSS nmos_lvt l=20n nfin=2
Nngd2 dn_gate_stack oor_sample VSS VSS nmos_lvt l=20n nfin=2
Npgd3 dn_gate dn_gate_bar VDD VDD pmos_lvt l=20n nfin=4
Nngd3 dn_gate dn_gate_bar VSS VSS nmos_lvt l=20n nfin=4

* unit source and sink with drain switches
* The FD opens only outside +/-90 deg, for hundreds of ps, so the charge that a drain switch
* shares at turn-on is negligible and no dump path is spent on it.
* Use rvt switches, because an idle drain sits at a rail and lvt leaks over 20 nA into VCTRL at 125 C.
* 8 fins keep the current within 2 % of lvt switches
Nsrcup src_up IPB VDD VDD pmos_lvt l=40n nfin=4
Nswup VCTRL up_gate_bar src_up VDD pmos_rvt l=20n nfin=8
Nsrcdn src_dn INB VSS VSS nmos_lvt l=40n nfin=4
Nswdn VCTRL dn_gate src_dn VSS nmos_rvt l=20n nfin=8

* wire load
Cw1 ref_bar VSS {0.15f*wire}
Cw2 i_bar VSS {0.15f*wire}
Cw3 up_master VSS {0.15f*wire}
Cw4 up_master_bar VSS {0.15f*wire}
Cw5 up_master_hold_up VSS {0.15f*wire}
Cw6 up_master_hold_down VSS {0.15f*wire}
Cw7 up_master_stack VSS {0.15f*wire}
Cw8 up_slave VSS {0.15f*wire}
Cw9 up_slave_hold_up VSS {0.15f*wire}
Cw10 up_slave_hold_down VSS {0.15f*wire}
Cw11 up_stack VSS {0.15f*wire}
Cw12 up VSS {0.15f*wire}
Cw13 dn_master VSS {0.15f*wire}
Cw14 dn_master_bar VSS {0.15f*wire}
Cw15 dn_master_hold_up VSS {0.15f*wire}
Cw16 dn_master_hold_down VSS {0.15f*wire}
Cw17 dn_master_stack VSS {0.15f*wire}
Cw18 dn_slave VSS {0.15f*wire}
Cw19 dn_slave_hold_up VSS {0.15f*wire}
Cw20 dn_slave_hold_down VSS {0.15f*wire}
Cw21 dn_stack VSS {0.15f*wire}
Cw22 dn VSS {0.15f*wire}
Cw23 both_bar VSS {0.15f*wire}
Cw24 both_stack VSS {0.15f*wire}
Cw25 both VSS {0.15f*wire}
Cw26 both_late_bar VSS {0.15f*wire}
Cw27 reset VSS {0.15f*wire}
Cw28 reset_stack VSS {0.15f*wire}
Cw29 reset_bar VSS {0.15f*wire}
Cw30 oor_master VSS {0.15f*wire}
Cw31 oor_master_bar VSS {0.15f*wire}
Cw32 oor_master_hold_up VSS {0.15f*wire}
Cw33 oor_master_hold_down VSS {0.15f*wire}
Cw34 oor_slave VSS {0.15f*wire}
Cw35 oor_sample VSS {0.15f*wire}
Cw36 oor_slave_hold_up VSS {0.15f*wire}
Cw37 oor_slave_hold_down VSS {0.15f*wire}
Cw38 up_gate_bar VSS {0.15f*wire}
Cw39 up_gate_stack VSS {0.15f*wire}
Cw40 dn_gate_bar VSS {0.15f*wire}
Cw41 dn_gate_stack VSS {0.15f*wire}
Cw42 dn_gate VSS {0.15f*wire}
Cw43 src_up VSS {0.15f*wire}
Cw44 src_dn VSS {0.15f*wire}
.ends fd
