* Divide-by-16 chain
.subckt divider VDD VSS CK DIV8 I IB Q QB

* divide by 2, 4 and 8
Xdiv2 VDD VSS CK div2 div2_bar tspc_div2
Xdiv4 VDD VSS div2 div4 div4_bar tspc_div2
Xdiv8 VDD VSS div4 DIV8 div8_bar tspc_div2

* split DIV8 into I and Q
Xquadrature VDD VSS DIV8 I IB Q QB ms_div2
.ends divider
