.subckt core_wells VDDA VSS

* Magic extracts no well junctions, so those of the drawn ramp and comparator are kept
* here, with the areas and perimeters of their drawn wells.

* RAMP
xramp_pw VSS VSS sky130_fd_pr__model__parasitic__diode_pw2dn area=3.9 perim=8 ; p-well round the gated reset devices
xramp_dnw VSS VSS sky130_fd_pr__model__parasitic__diode_ps2dn area=16.38 perim=16.24 ; deep n-well round that p-well

* COMPARATOR
xcomp_pw VSS VSS sky130_fd_pr__model__parasitic__diode_pw2dn area=24.34 perim=19.76 ; p-well round the gated footers
xcomp_dnw VSS VSS sky130_fd_pr__model__parasitic__diode_ps2dn area=48.93 perim=28 ; deep n-well round that p-well
.ends
