* Four-stage ring oscillator
.subckt ring VRING VSS B0 B1 B2 B3 P0 P1 P2 P3 P4 P5 P6 P7
*.PININFO VRING:B VSS:B B0:I B1:I B2:I B3:I P0:O P1:O P2:O P3:O P4:O P5:O P6:O P7:O

* stage 0, with the crossed feedback from stage 3
* Main, feed-forward and latch fins together hold VRING near 0.40 V at 3.8 mA,
* below the first ring's 0.42 V, so the current source keeps its headroom.
Npa0 P0 P3 VRING VRING pmos_slvt l=20n nfin=96
Nna0 P0 P3 VSS VSS nmos_slvt l=20n nfin=96
Npb0 P4 P7 VRING VRING pmos_slvt l=20n nfin=96
Nnb0 P4 P7 VSS VSS nmos_slvt l=20n nfin=96
* stage 0 feed-forward from two stages back
* The main inverters alone form one loop of eight inversions, whose static state
* (even taps high, odd low) survives latches of a third of the main pair. Feed-forward
* and latch together outweigh the main pair by 1/8, so that state has no stable point.
* The feed-forward current leads the main one by 45 degrees, which speeds the ring
* where a stronger latch would slow it.
Npfa0 P0 P2 VRING VRING pmos_slvt l=20n nfin=72
Nnfa0 P0 P2 VSS VSS nmos_slvt l=20n nfin=72
Npfb0 P4 P6 VRING VRING pmos_slvt l=20n nfin=72
Nnfb0 P4 P6 VSS VSS nmos_slvt l=20n nfin=72
* stage 0 latch
* A latch of 3/8 of the main pair keeps the taps of a stage apart and damps the
* common-mode oscillation that the feed-forward would feed.
Npla0 P0 P4 VRING VRING pmos_slvt l=20n nfin=36
Nnla0 P0 P4 VSS VSS nmos_slvt l=20n nfin=36
Nplb0 P4 P0 VRING VRING pmos_slvt l=20n nfin=36
Nnlb0 P4 P0 VSS VSS nmos_slvt l=20n nfin=36

* stage 1
Npa1 P1 P4 VRING VRING pmos_slvt l=20n nfin=96
Nna1 P1 P4 VSS VSS nmos_slvt l=20n nfin=96
Npb1 P5 P0 VRING VRING pmos_slvt l=20n nfin=96
Nnb1 P5 P0 VSS VSS nmos_slvt l=20n nfin=96
* stage 1 feed-forward from two stages back
Npfa1 P1 P3 VRING VRING pmos_slvt l=20n nfin=72
Nnfa1 P1 P3 VSS VSS nmos_slvt l=20n nfin=72
Npfb1 P5 P7 VRING VRING pmos_slvt l=20n nfin=72
Nnfb1 P5 P7 VSS VSS nmos_slvt l=20n nfin=72
* stage 1 latch
Npla1 P1 P5 VRING VRING pmos_slvt l=20n nfin=36
Nnla1 P1 P5 VSS VSS nmos_slvt l=20n nfin=36
Nplb1 P5 P1 VRING VRING pmos_slvt l=20n nfin=36
Nnlb1 P5 P1 VSS VSS nmos_slvt l=20n nfin=36

* stage 2
Npa2 P2 P5 VRING VRING pmos_slvt l=20n nfin=96
Nna2 P2 P5 VSS VSS nmos_slvt l=20n nfin=96
Npb2 P6 P1 VRING VRING pmos_slvt l=20n nfin=96
Nnb2 P6 P1 VSS VSS nmos_slvt l=20n nfin=96
* stage 2 feed-forward from two stages back
Npfa2 P2 P4 VRING VRING pmos_slvt l=20n nfin=72
Nnfa2 P2 P4 VSS VSS nmos_slvt l=20n nfin=72
Npfb2 P6 P0 VRING VRING pmos_slvt l=20n nfin=72
Nnfb2 P6 P0 VSS VSS nmos_slvt l=20n nfin=72
* stage 2 latch
Npla2 P2 P6 VRING VRING pmos_slvt l=20n nfin=36
Nnla2 P2 P6 VSS VSS nmos_slvt l=20n nfin=36
Nplb2 P6 P2 VRING VRING pmos_slvt l=20n nfin=36
Nnlb2 P6 P2 VSS VSS nmos_slvt l=20n nfin=36

* stage 3
Npa3 P3 P6 VRING VRING pmos_slvt l=20n nfin=96
Nna3 P3 P6 VSS VSS nmos_slvt l=20n nfin=96
Npb3 P7 P2 VRING VRING pmos_slvt l=20n nfin=96
Nnb3 P7 P2 VSS VSS nmos_slvt l=20n nfin=96
* stage 3 feed-forward from two stages back
Npfa3 P3 P5 VRING VRING pmos_slvt l=20n nfin=72
Nnfa3 P3 P5 VSS VSS nmos_slvt l=20n nfin=72
Npfb3 P7 P1 VRING VRING pmos_slvt l=20n nfin=72
Nnfb3 P7 P1 VSS VSS nmos_slvt l=20n nfin=72
* stage 3 latch
Npla3 P3 P7 VRING VRING pmos_slvt l=20n nfin=36
Nnla3 P3 P7 VSS VSS nmos_slvt l=20n nfin=36
Nplb3 P7 P3 VRING VRING pmos_slvt l=20n nfin=36
Nnlb3 P7 P3 VSS VSS nmos_slvt l=20n nfin=36

* fixed load, equal on every tap
* 112 fF against bank steps of 17.8 fF keeps band 15 at 0.20 V below 3.88 GHz on a fast
* part with fast passives at 125 C, and band 0 at 0.45 V above 5.15 GHz on a slow part
* with slow passives, both supply ends. The coarse current is set by a resistor, so the
* frequency follows 1/(R*C) over the passive spread, and that spread sets most of the span.
CfixP0 P0 VSS {112f*cscale}
CfixP1 P1 VSS {112f*cscale}
CfixP2 P2 VSS {112f*cscale}
CfixP3 P3 VSS {112f*cscale}
CfixP4 P4 VSS {112f*cscale}
CfixP5 P5 VSS {112f*cscale}
CfixP6 P6 VSS {112f*cscale}
CfixP7 P7 VSS {112f*cscale}

* band bank bit 0
* 22 switch fins per 17.8 fF keep the switch RC near 4 ps
Cb0P0 P0 bp0P0 {17.8f*cscale}
Nsw0P0 bp0P0 B0 VSS VSS nmos_lvt l=20n nfin=22
Cb0P1 P1 bp0P1 {17.8f*cscale}
Nsw0P1 bp0P1 B0 VSS VSS nmos_lvt l=20n nfin=22
Cb0P2 P2 bp0P2 {17.8f*cscale}
Nsw0P2 bp0P2 B0 VSS VSS nmos_lvt l=20n nfin=22
Cb0P3 P3 bp0P3 {17.8f*cscale}
Nsw0P3 bp0P3 B0 VSS VSS nmos_lvt l=20n nfin=22
Cb0P4 P4 bp0P4 {17.8f*cscale}
Nsw0P4 bp0P4 B0 VSS VSS nmos_lvt l=20n nfin=22
Cb0P5 P5 bp0P5 {17.8f*cscale}
Nsw0P5 bp0P5 B0 VSS VSS nmos_lvt l=20n nfin=22
Cb0P6 P6 bp0P6 {17.8f*cscale}
Nsw0P6 bp0P6 B0 VSS VSS nmos_lvt l=20n nfin=22
Cb0P7 P7 bp0P7 {17.8f*cscale}
Nsw0P7 bp0P7 B0 VSS VSS nmos_lvt l=20n nfin=22

* band bank bit 1
Cb1P0 P0 bp1P0 {35.6f*cscale}
Nsw1P0 bp1P0 B1 VSS VSS nmos_lvt l=20n nfin=44
Cb1P1 P1 bp1P1 {35.6f*cscale}
Nsw1P1 bp1P1 B1 VSS VSS nmos_lvt l=20n nfin=44
Cb1P2 P2 bp1P2 {35.6f*cscale}
Nsw1P2 bp1P2 B1 VSS VSS nmos_lvt l=20n nfin=44
Cb1P3 P3 bp1P3 {35.6f*cscale}
Nsw1P3 bp1P3 B1 VSS VSS nmos_lvt l=20n nfin=44
Cb1P4 P4 bp1P4 {35.6f*cscale}
Nsw1P4 bp1P4 B1 VSS VSS nmos_lvt l=20n nfin=44
Cb1P5 P5 bp1P5 {35.6f*cscale}
Nsw1P5 bp1P5 B1 VSS VSS nmos_lvt l=20n nfin=44
Cb1P6 P6 bp1P6 {35.6f*cscale}
Nsw1P6 bp1P6 B1 VSS VSS nmos_lvt l=20n nfin=44
Cb1P7 P7 bp1P7 {35.6f*cscale}
Nsw1P7 bp1P7 B1 VSS VSS nmos_lvt l=20n nfin=44

* band bank bit 2
Cb2P0 P0 bp2P0 {71.2f*cscale}
Nsw2P0 bp2P0 B2 VSS VSS nmos_lvt l=20n nfin=88
Cb2P1 P1 bp2P1 {71.2f*cscale}
Nsw2P1 bp2P1 B2 VSS VSS nmos_lvt l=20n nfin=88
Cb2P2 P2 bp2P2 {71.2f*cscale}
Nsw2P2 bp2P2 B2 VSS VSS nmos_lvt l=20n nfin=88
Cb2P3 P3 bp2P3 {71.2f*cscale}
Nsw2P3 bp2P3 B2 VSS VSS nmos_lvt l=20n nfin=88
Cb2P4 P4 bp2P4 {71.2f*cscale}
Nsw2P4 bp2P4 B2 VSS VSS nmos_lvt l=20n nfin=88
Cb2P5 P5 bp2P5 {71.2f*cscale}
Nsw2P5 bp2P5 B2 VSS VSS nmos_lvt l=20n nfin=88
Cb2P6 P6 bp2P6 {71.2f*cscale}
Nsw2P6 bp2P6 B2 VSS VSS nmos_lvt l=20n nfin=88
Cb2P7 P7 bp2P7 {71.2f*cscale}
Nsw2P7 bp2P7 B2 VSS VSS nmos_lvt l=20n nfin=88

* band bank bit 3
Cb3P0 P0 bp3P0 {142.4f*cscale}
Nsw3P0 bp3P0 B3 VSS VSS nmos_lvt l=20n nfin=176
Cb3P1 P1 bp3P1 {142.4f*cscale}
Nsw3P1 bp3P1 B3 VSS VSS nmos_lvt l=20n nfin=176
Cb3P2 P2 bp3P2 {142.4f*cscale}
Nsw3P2 bp3P2 B3 VSS VSS nmos_lvt l=20n nfin=176
Cb3P3 P3 bp3P3 {142.4f*cscale}
Nsw3P3 bp3P3 B3 VSS VSS nmos_lvt l=20n nfin=176
Cb3P4 P4 bp3P4 {142.4f*cscale}
Nsw3P4 bp3P4 B3 VSS VSS nmos_lvt l=20n nfin=176
Cb3P5 P5 bp3P5 {142.4f*cscale}
Nsw3P5 bp3P5 B3 VSS VSS nmos_lvt l=20n nfin=176
Cb3P6 P6 bp3P6 {142.4f*cscale}
Nsw3P6 bp3P6 B3 VSS VSS nmos_lvt l=20n nfin=176
Cb3P7 P7 bp3P7 {142.4f*cscale}
Nsw3P7 bp3P7 B3 VSS VSS nmos_lvt l=20n nfin=176

* wire load
CwP0 P0 VSS {0.15f*wire}
CwP1 P1 VSS {0.15f*wire}
CwP2 P2 VSS {0.15f*wire}
CwP3 P3 VSS {0.15f*wire}
CwP4 P4 VSS {0.15f*wire}
CwP5 P5 VSS {0.15f*wire}
CwP6 P6 VSS {0.15f*wire}
CwP7 P7 VSS {0.15f*wire}
CwVRING VRING VSS {0.15f*wire}
Cwbp0P0 bp0P0 VSS {0.15f*wire}
Cwbp0P1 bp0P1 VSS {0.15f*wire}
Cwbp0P2 bp0P2 VSS {0.15f*wire}
Cwbp0P3 bp0P3 VSS {0.15f*wire}
Cwbp0P4 bp0P4 VSS {0.15f*wire}
Cwbp0P5 bp0P5 VSS {0.15f*wire}
Cwbp0P6 bp0P6 VSS {0.15f*wire}
Cwbp0P7 bp0P7 VSS {0.15f*wire}
Cwbp1P0 bp1P0 VSS {0.15f*wire}
Cwbp1P1 bp1P1 VSS {0.15f*wire}
Cwbp1P2 bp1P2 VSS {0.15f*wire}
Cwbp1P3 bp1P3 VSS {0.15f*wire}
Cwbp1P4 bp1P4 VSS {0.15f*wire}
Cwbp1P5 bp1P5 VSS {0.15f*wire}
Cwbp1P6 bp1P6 VSS {0.15f*wire}
Cwbp1P7 bp1P7 VSS {0.15f*wire}
Cwbp2P0 bp2P0 VSS {0.15f*wire}
Cwbp2P1 bp2P1 VSS {0.15f*wire}
Cwbp2P2 bp2P2 VSS {0.15f*wire}
Cwbp2P3 bp2P3 VSS {0.15f*wire}
Cwbp2P4 bp2P4 VSS {0.15f*wire}
Cwbp2P5 bp2P5 VSS {0.15f*wire}
Cwbp2P6 bp2P6 VSS {0.15f*wire}
Cwbp2P7 bp2P7 VSS {0.15f*wire}
Cwbp3P0 bp3P0 VSS {0.15f*wire}
Cwbp3P1 bp3P1 VSS {0.15f*wire}
Cwbp3P2 bp3P2 VSS {0.15f*wire}
Cwbp3P3 bp3P3 VSS {0.15f*wire}
Cwbp3P4 bp3P4 VSS {0.15f*wire}
Cwbp3P5 bp3P5 VSS {0.15f*wire}
Cwbp3P6 bp3P6 VSS {0.15f*wire}
Cwbp3P7 bp3P7 VSS {0.15f*wire}
.ends ring
