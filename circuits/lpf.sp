* Loop filter
.subckt lpf VCTRL VMID PRESET VSS
*.PININFO VCTRL:B VMID:I PRESET:I VSS:B
* second-order passive filter, zero and pole at fc/5.6 and 5.6*fc
Rz VCTRL nz {4.6k*rscale}
C1 nz VSS {36p*cscale}
C2 VCTRL VSS {1.2p*cscale}

* preset switches on both capacitors
* Rz C1 is 166 ns, so C1 gets its own switch. Off, their gates sit 0.2 V or
* more below both ends. lvt devices keep the leakage near 2 nA at 125 C, where
* slvt ones leaked 7 to 11 nA.
Npre VCTRL PRESET VMID VSS nmos_lvt l=20n nfin=32
Npre1 nz PRESET VMID VSS nmos_lvt l=20n nfin=192

Cw1 nz VSS {0.15f*wire}
.ends lpf
