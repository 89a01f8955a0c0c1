.subckt bias_wells VDDA VSS

* Magic extracts no well junctions, so those of bias are kept here, beside the cell, with the
* areas and perimeters of its drawn wells. The deep n-well island of the gated devices and
* its n-well ring are tied to VSS, so their junctions are unbiased.
xbias_nw VSS VDDA sky130_fd_pr__model__parasitic__diode_ps2nw area=162.10 perim=99.75 ; n-well of the PMOS on VDDA
xbias_nw_ring VSS VSS sky130_fd_pr__model__parasitic__diode_ps2nw area=22.72 perim=58.40 ; n-well ring of the deep n-well, outside it
xbias_nw_thick VSS VDDA sky130_fd_pr__model__parasitic__diode_ps2nw area=13.46 perim=17.53 ; n-well of the thick-oxide PMOS on VDDA
xbias_pw VSS VSS sky130_fd_pr__model__parasitic__diode_pw2dn area=114.01 perim=46.96 ; p-well round the gated footers and switches
xbias_dnw VSS VSS sky130_fd_pr__model__parasitic__diode_ps2dn area=166.63 perim=55.20 ; deep n-well round that p-well
.ends
