* Loop filter
.subckt lpf VCTRL VMID PRESET VSS
* second-order passive filter, zero and pole at fc/5.6 and 5.6*fc
Rz VCTRL nz {4.6k*rscale}
C1 nz VSS {36p*cscale}
C2 VCTRL VSS {1.2p*cscale}

* preset switch, 2 fins for about 3 kohm against 36 pF in a few ns
Npre VCTRL PRESET VMID VSS nmos_lvt l=20n nfin=2

Cw1 nz VSS {0.15f*wire}
.ends lpf
