* Loop filter with a second resistor in series, which the fit must refuse
.subckt lpf VCTRL VMID PRESET VSS
Rz VCTRL nz {2.3k*rscale}
Rz2 nz nz2 {2.3k*rscale}
C1 nz2 VSS {36p*cscale}
C2 VCTRL VSS {1.2p*cscale}
Npre VCTRL PRESET VMID VSS nmos_lvt l=20n nfin=2
Cw1 nz VSS {0.15f*wire}
.ends lpf
