.subckt core_wells VDDA VSS

* Magic extracts no well junctions, so those of the drawn ramp and comparator are kept
* here, with the areas and perimeters of their drawn wells. The deep n-well islands of the
* gated devices and their n-well rings are tied to VSS, so their junctions are unbiased.

* RAMP
xramp_nw1 VSS VDDA sky130_fd_pr__model__parasitic__diode_ps2nw area=2011.46 perim=212.92 ; n-well round the mirror and cascodes
xramp_nw2 VSS VSS sky130_fd_pr__model__parasitic__diode_ps2nw area=10.16 perim=27 ; ring over the deep n-well's edge, outer part
xramp_pw VSS VSS sky130_fd_pr__model__parasitic__diode_pw2dn area=15 perim=15.56 ; p-well round the gated reset devices
xramp_dnw VSS VSS sky130_fd_pr__model__parasitic__diode_ps2dn area=35.27 perim=23.8 ; deep n-well round that p-well

* COMPARATOR
xcomp_pw VSS VSS sky130_fd_pr__model__parasitic__diode_pw2dn area=24.34 perim=19.76 ; p-well round the gated footers
xcomp_dnw VSS VSS sky130_fd_pr__model__parasitic__diode_ps2dn area=48.93 perim=28 ; deep n-well round that p-well
.ends
