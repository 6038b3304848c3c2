* Merged phase detector
.subckt pdvi VDD VSS REF I Q EN IPB INB VCTRL
*.PININFO VDD:B VSS:B REF:I I:I Q:I EN:I IPB:I INB:I VCTRL:O

* quadrature and enable block, qoff = Q or not EN
Npenb enb EN VDD VDD pmos_lvt l=20n nfin=2
Nnenb enb EN VSS VSS nmos_lvt l=20n nfin=2
Npqoff1 qoff_stack Q VDD VDD pmos_lvt l=20n nfin=2
Npqoff2 qoff_bar enb qoff_stack VDD pmos_lvt l=20n nfin=2
Nnqoff1 qoff_bar Q VSS VSS nmos_lvt l=20n nfin=2
Nnqoff2 qoff_bar enb VSS VSS nmos_lvt l=20n nfin=2
Npqoff3 qoff qoff_bar VDD VDD pmos_lvt l=20n nfin=2
Nnqoff3 qoff qoff_bar VSS VSS nmos_lvt l=20n nfin=2

* input buffers
* 4 fins restore the edges that the window gates need
Nprb1 ref_bar REF VDD VDD pmos_lvt l=20n nfin=2
Nnrb1 ref_bar REF VSS VSS nmos_lvt l=20n nfin=2
Nprb2 ref_buffered ref_bar VDD VDD pmos_lvt l=20n nfin=4
Nnrb2 ref_buffered ref_bar VSS VSS nmos_lvt l=20n nfin=4
Npib1 i_bar I VDD VDD pmos_lvt l=20n nfin=2
Nnib1 i_bar I VSS VSS nmos_lvt l=20n nfin=2
Npib2 i_buffered i_bar VDD VDD pmos_lvt l=20n nfin=4
Nnib2 i_buffered i_bar VSS VSS nmos_lvt l=20n nfin=4

* delay td for Id and REFd
* Each stage drives several times the 0.15 fF wire estimate in gate load, so a doubled wire
* load moves td by about 2 ps at tt rather than 4. The 4-fin first stage drives the 8-fin
* second stage, and the 8-fin stage drives the window NOR and a 4-fin gate load.
Npid1 i_chain i_buffered VDD VDD pmos_lvt l=20n nfin=4
Nnid1 i_chain i_buffered VSS VSS nmos_lvt l=20n nfin=4
Npid2 i_delayed i_chain VDD VDD pmos_lvt l=20n nfin=8
Nnid2 i_delayed i_chain VSS VSS nmos_lvt l=20n nfin=8
Nprd1 ref_chain ref_buffered VDD VDD pmos_lvt l=20n nfin=4
Nnrd1 ref_chain ref_buffered VSS VSS nmos_lvt l=20n nfin=4
Nprd2 ref_delayed ref_chain VDD VDD pmos_lvt l=20n nfin=8
Nnrd2 ref_delayed ref_chain VSS VSS nmos_lvt l=20n nfin=8

* td trim
* Gate loads with their drains and sources on the rails trim td to 13.4 ps at tt, and 15.7 ps
* with the wire loads doubled. A longer td lowers the detector gain at ss, a shorter one
* raises it at tt and ff, and the bandwidth rows hold between the two.
Npidl VDD i_delayed VDD VDD pmos_lvt l=20n nfin=4
Nnidl VSS i_delayed VSS VSS nmos_lvt l=20n nfin=4
Nprdl VDD ref_delayed VDD VDD pmos_lvt l=20n nfin=4
Nnrdl VSS ref_delayed VSS VSS nmos_lvt l=20n nfin=4

* UP allowed while Id and qoff are low
* 3-fin series PMOS keep the NOR rise close to the fall
Npuo1 up_open_stack i_delayed VDD VDD pmos_lvt l=20n nfin=3
Npuo2 up_open qoff up_open_stack VDD pmos_lvt l=20n nfin=3
Nnuo1 up_open i_delayed VSS VSS nmos_lvt l=20n nfin=2
Nnuo2 up_open qoff VSS VSS nmos_lvt l=20n nfin=2

* DN allowed while REFd and qoff are low
Npdo1 dn_open_stack ref_delayed VDD VDD pmos_lvt l=20n nfin=3
Npdo2 dn_open qoff dn_open_stack VDD pmos_lvt l=20n nfin=3
Nndo1 dn_open ref_delayed VSS VSS nmos_lvt l=20n nfin=2
Nndo2 dn_open qoff VSS VSS nmos_lvt l=20n nfin=2

* UP window
* 6-fin stack and 4-fin pull-ups drive the 8-fin switch gate in a few ps
Npup1 upb ref_buffered VDD VDD pmos_lvt l=20n nfin=4
Npup2 upb up_open VDD VDD pmos_lvt l=20n nfin=4
Nnup1 upb ref_buffered up_stack VSS nmos_lvt l=20n nfin=6
Nnup2 up_stack up_open VSS VSS nmos_lvt l=20n nfin=6
* The dump gate is left slow on purpose, so that the dump lets go after VCTRL takes the current.
Npupi up upb VDD VDD pmos_lvt l=20n nfin=2
Nnupi up upb VSS VSS nmos_lvt l=20n nfin=2

* DN window
Npdn1 dnb i_buffered VDD VDD pmos_lvt l=20n nfin=4
Npdn2 dnb dn_open VDD VDD pmos_lvt l=20n nfin=4
Nndn1 dnb i_buffered dn_stack VSS nmos_lvt l=20n nfin=6
Nndn2 dn_stack dn_open VSS VSS nmos_lvt l=20n nfin=6
* 4 fins drive the 8-fin switch gate
Npdni dn dnb VDD VDD pmos_lvt l=20n nfin=4
Nndni dn dnb VSS VSS nmos_lvt l=20n nfin=4

* UP source, a local copy of the unit sink
* The UP current is taken from INB rather than IPB, because a unit PMOS source runs out of
* headroom at VCTRL 0.45 V. 48 fins keep the local mirror in weak inversion.
Nsnkup mirror_up INB VSS VSS nmos_lvt l=40n nfin=4
Nmdup mirror_up mirror_up VDD VDD pmos_lvt l=40n nfin=48
Nsrcup src_up mirror_up VDD VDD pmos_lvt l=40n nfin=48

* UP cascode and its bias
* The cascode holds src_up about 0.2 V below VDD over the control window, as the rvt diode sets.
* A 3-fin diode sets that drop, and 16 cascode fins leave the least drop at VCTRL 0.45 V.
Nsnkcas vcas INB VSS VSS nmos_lvt l=40n nfin=4
Ndcas vcas vcas VDD VDD pmos_rvt l=20n nfin=3
Ccas vcas VDD {50f*cscale}
Ncasup steer_up vcas src_up VDD pmos_slvt l=20n nfin=16

* UP steering between VCTRL and its dump
* Keep the source on and park its current on a diode near VMID, because a steering node left
* at VDD would dump its charge into VCTRL at every turn-on.
Nswup VCTRL upb steer_up VDD pmos_slvt l=20n nfin=8
Ndmpup dump_up up steer_up VDD pmos_slvt l=20n nfin=8
Nldup dump_up dump_up VSS VSS nmos_lvt l=40n nfin=8

* DN sink, a local copy of the unit source
* 32 fins keep the local mirror in weak inversion, so the sink holds its current at VCTRL 0.20 V.
Nsrcdn mirror_dn IPB VDD VDD pmos_lvt l=40n nfin=4
Nmddn mirror_dn mirror_dn VSS VSS nmos_lvt l=40n nfin=32
Nsnkdn src_dn mirror_dn VSS VSS nmos_lvt l=40n nfin=32

* DN cascode and its bias
* The cascode holds src_dn 0.15 to 0.2 V above VSS over the control window, as the 3-fin rvt
* diode sets.
Nsrccas vcasn IPB VDD VDD pmos_lvt l=40n nfin=4
Ndcasn vcasn vcasn VSS VSS nmos_rvt l=20n nfin=3
Ccasn vcasn VSS {50f*cscale}
Ncasdn steer_dn vcasn src_dn VSS nmos_slvt l=20n nfin=8

* DN steering between VCTRL and its dump
* slvt 8-fin switches like the UP ones, dump diode 8 fins for about 0.35 V
Nswdn VCTRL dn steer_dn VSS nmos_slvt l=20n nfin=8
Ndmpdn dump_dn dnb steer_dn VSS nmos_slvt l=20n nfin=8
Nlddn dump_dn dump_dn VDD VDD pmos_lvt l=40n nfin=8

* wire load
Cw1 enb VSS {0.15f*wire}
Cw2 qoff_stack VSS {0.15f*wire}
Cw3 qoff_bar VSS {0.15f*wire}
Cw4 qoff VSS {0.15f*wire}
Cw5 ref_bar VSS {0.15f*wire}
Cw6 ref_buffered VSS {0.15f*wire}
Cw7 i_bar VSS {0.15f*wire}
Cw8 i_buffered VSS {0.15f*wire}
Cw9 i_chain VSS {0.15f*wire}
Cw10 i_delayed VSS {0.15f*wire}
Cw11 ref_chain VSS {0.15f*wire}
Cw12 ref_delayed VSS {0.15f*wire}
Cw13 up_open_stack VSS {0.15f*wire}
Cw14 up_open VSS {0.15f*wire}
Cw15 dn_open_stack VSS {0.15f*wire}
Cw16 dn_open VSS {0.15f*wire}
Cw17 upb VSS {0.15f*wire}
Cw18 up_stack VSS {0.15f*wire}
Cw19 up VSS {0.15f*wire}
Cw20 dnb VSS {0.15f*wire}
Cw21 dn_stack VSS {0.15f*wire}
Cw22 dn VSS {0.15f*wire}
Cw23 src_up VSS {0.15f*wire}
Cw24 dump_up VSS {0.15f*wire}
Cw25 src_dn VSS {0.15f*wire}
Cw26 dump_dn VSS {0.15f*wire}
Cw27 mirror_up VSS {0.15f*wire}
Cw28 vcas VSS {0.15f*wire}
Cw29 steer_up VSS {0.15f*wire}
Cw30 mirror_dn VSS {0.15f*wire}
Cw31 vcasn VSS {0.15f*wire}
Cw32 steer_dn VSS {0.15f*wire}
.ends pdvi
