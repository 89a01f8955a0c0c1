.subckt bias_wells VDDA VSS

* Magic extracts no well junctions, so those of bias are kept here, beside the cell. The
* deep n-well island of the gated devices and its n-well ring are tied to VSS, so their
* junctions are unbiased.
xbias_pw VSS VSS sky130_fd_pr__model__parasitic__diode_pw2dn area=21.15 perim=18.4 ; p-well round the gated footers and switches
xbias_dnw VSS VSS sky130_fd_pr__model__parasitic__diode_ps2dn area=44.35 perim=26.64 ; deep n-well round that p-well
xbias_nw VSS VDDA sky130_fd_pr__model__parasitic__diode_ps2nw area=360 perim=84 ; n-well of the PMOS on VDDA
.ends
