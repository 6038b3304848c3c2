* Lipsq top level
.subckt lipsq_pll VDD VSS REFCLK B0 B1 B2 B3 PRESET PD_EN FD_EN BIAS_EN SETTLE CK0 CK90 CK180 CK270 DIV8 OOR
*.PININFO VDD:B VSS:B REFCLK:I B0:I B1:I B2:I B3:I PRESET:I PD_EN:I FD_EN:I BIAS_EN:I SETTLE:I
*.PININFO CK0:O CK90:O CK180:O CK270:O DIV8:O OOR:O

* reference and detectors
Xrefbuf VDD VSS REFCLK ref refbuf
Xpdvi VDD VSS ref divi divq PD_EN ipb inb vctrl pdvi
Xfd VDD VSS ref divi divq FD_EN ipb inb vctrl OOR fd
Xlpf vctrl vmid PRESET VSS lpf

* bias and oscillator
Xbias VDD VSS BIAS_EN SETTLE vmid icoarse bias
Xringsrc VDD VSS vctrl vmid icoarse BIAS_EN vring ipb inb ringsrc
Xring vring VSS B0 B1 B2 B3 p0 p1 p2 p3 p4 p5 p6 p7 ring

* tap buffers, every tap loaded alike
Xbuf0 VDD VSS p0 CK0 clkbuf
Xbuf1 VDD VSS p1 divck clkbuf
Xbuf2 VDD VSS p2 CK90 clkbuf
Xbuf3 VDD VSS p3 spare3 clkbuf
Xbuf4 VDD VSS p4 CK180 clkbuf
Xbuf5 VDD VSS p5 spare5 clkbuf
Xbuf6 VDD VSS p6 CK270 clkbuf
Xbuf7 VDD VSS p7 spare7 clkbuf

* feedback divider
Xdivider VDD VSS divck DIV8 divi divib divq divqb divider

* wire load on the nets between blocks
Cwref ref VSS {0.15f*wire}
Cwdivi divi VSS {0.15f*wire}
Cwdivq divq VSS {0.15f*wire}
Cwdivib divib VSS {0.15f*wire}
Cwdivqb divqb VSS {0.15f*wire}
Cwdivck divck VSS {0.15f*wire}
Cwipb ipb VSS {0.15f*wire}
Cwinb inb VSS {0.15f*wire}
Cwvctrl vctrl VSS {0.15f*wire}
Cwvmid vmid VSS {0.15f*wire}
Cwicoarse icoarse VSS {0.15f*wire}
Cwspare3 spare3 VSS {0.15f*wire}
Cwspare5 spare5 VSS {0.15f*wire}
Cwspare7 spare7 VSS {0.15f*wire}
.ends lipsq_pll
