.subckt core_wells VDDA VDDD VSS cs

* Magic extracts no well junctions, so those of the drawn ramp and comparator are kept
* here, with the areas and perimeters of their drawn wells. The deep n-well islands of the
* gated devices and their n-well rings are tied to VSS, so their junctions are unbiased.

* RAMP
xramp_nw1 VSS VDDA sky130_fd_pr__model__parasitic__diode_ps2nw area=2011.46 perim=212.92 ; n-well round the mirror and cascodes
xramp_nw2 VSS VSS sky130_fd_pr__model__parasitic__diode_ps2nw area=10.16 perim=27.00 ; ring over the deep n-well's edge, outer part
xramp_pw VSS VSS sky130_fd_pr__model__parasitic__diode_pw2dn area=15.00 perim=15.56 ; p-well round the gated reset devices
xramp_dnw VSS VSS sky130_fd_pr__model__parasitic__diode_ps2dn area=35.27 perim=23.80 ; deep n-well round that p-well

* COMPARATOR
xcomp_nw_cs VSS cs sky130_fd_pr__model__parasitic__diode_ps2nw area=652.57 perim=103.56 ; n-well of the input pair on its common source
xcomp_nw_vdda VSS VDDA sky130_fd_pr__model__parasitic__diode_ps2nw area=448.12 perim=174.09 ; n-well round the PMOS on VDDA
xcomp_nw_ring VSS VSS sky130_fd_pr__model__parasitic__diode_ps2nw area=16.82 perim=43.65 ; n-well ring of the deep n-well, outside it
xcomp_nw_vddd VSS VDDD sky130_fd_pr__model__parasitic__diode_ps2nw area=7.97 perim=11.50 ; n-well of the output inverter's PMOS
xcomp_pw VSS VSS sky130_fd_pr__model__parasitic__diode_pw2dn area=63.42 perim=32.21 ; p-well round the gated footers
xcomp_dnw VSS VSS sky130_fd_pr__model__parasitic__diode_ps2dn area=100.84 perim=40.45 ; deep n-well round that p-well
.ends
