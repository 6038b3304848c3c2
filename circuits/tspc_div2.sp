* TSPC divide-by-2
.subckt tspc_div2 VDD VSS CK Q QB
*.PININFO VDD:B VSS:B CK:I Q:O QB:O

* sample while CK is low
* 2 fins throughout; the cell divides to 8 GHz at ss
Np1 input_stack state VDD VDD pmos_lvt l=20n nfin=2
Np2 sample CK input_stack VDD pmos_lvt l=20n nfin=2
Nn1 sample state VSS VSS nmos_lvt l=20n nfin=2

* precharge while CK is low
Np3 precharged CK VDD VDD pmos_lvt l=20n nfin=2
Nn2 precharged sample evaluate_stack VSS nmos_lvt l=20n nfin=2
Nn3 evaluate_stack CK VSS VSS nmos_lvt l=20n nfin=2

* toggle on the rising CK edge
* 4 fins let state rise as fast as the stack pulls it down, so the output duty stays near 50 %
Np4 state precharged VDD VDD pmos_lvt l=20n nfin=4
Nn4 state CK output_stack VSS nmos_lvt l=20n nfin=2
Nn5 output_stack precharged VSS VSS nmos_lvt l=20n nfin=2

* buffer the outputs
* state floats while CK is low, so it drives only the feedback and one inverter
Np6 Q state VDD VDD pmos_lvt l=20n nfin=2
Nn6 Q state VSS VSS nmos_lvt l=20n nfin=2
Np7 QB Q VDD VDD pmos_lvt l=20n nfin=2
Nn7 QB Q VSS VSS nmos_lvt l=20n nfin=2

Cw1 input_stack VSS {0.15f*wire}
Cw2 sample VSS {0.15f*wire}
Cw3 precharged VSS {0.15f*wire}
Cw4 evaluate_stack VSS {0.15f*wire}
Cw5 state VSS {0.15f*wire}
Cw6 output_stack VSS {0.15f*wire}
.ends tspc_div2
