.subckt ramp_ref_wells VDDA VSS CS

* Magic extracts no well junctions, so those of ramp_ref are kept here, with the areas and
* perimeters of its drawn wells. The deep n-well island of the gated devices and its n-well
* ring are tied to VSS, so their junctions are unbiased.
xref_nw_cs VSS CS sky130_fd_pr__model__parasitic__diode_ps2nw area=76.90 perim=79.12 ; n-well of the input pair on its common source
xref_nw_vdda VSS VDDA sky130_fd_pr__model__parasitic__diode_ps2nw area=66.72 perim=45.17 ; n-well round the tail, driver, keeper and pull-up
xref_nw_ring VSS VSS sky130_fd_pr__model__parasitic__diode_ps2nw area=18.14 perim=46.95 ; n-well ring of the deep n-well, outside it
xref_pw VSS VSS sky130_fd_pr__model__parasitic__diode_pw2dn area=76.73 perim=35.51 ; p-well round the gated footers
xref_dnw VSS VSS sky130_fd_pr__model__parasitic__diode_ps2dn area=117.55 perim=43.75 ; deep n-well round that p-well
.ends
