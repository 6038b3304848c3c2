* Divide-by-16 chain
.subckt divider VDD VSS CK DIV8 I IB Q QB
*.PININFO VDD:B VSS:B CK:I DIV8:O I:O IB:O Q:O QB:O

* divide by 2, 4 and 8
Xdiv2 VDD VSS CK div2 div2_bar tspc_div2
Xdiv4 VDD VSS div2 div4 div4_bar tspc_div2
Xdiv8 VDD VSS div4 DIV8 div8_bar tspc_div2

* split DIV8 into I and Q
Xquadrature VDD VSS DIV8 I IB Q QB ms_div2

* wire load on the nets between stages
Cwdiv2 div2 VSS {0.15f*wire}
Cwdiv4 div4 VSS {0.15f*wire}
Cwdiv2bar div2_bar VSS {0.15f*wire}
Cwdiv4bar div4_bar VSS {0.15f*wire}
Cwdiv8bar div8_bar VSS {0.15f*wire}
.ends divider
