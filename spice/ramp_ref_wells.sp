.subckt ramp_ref_wells VDDA VSS CS

* Magic extracts no well junctions, so those of ramp_ref are kept here, beside the cell. The
* deep n-well island of the gated devices and its n-well ring are tied to VSS, so their
* junctions are unbiased.
xref_pw VSS VSS sky130_fd_pr__model__parasitic__diode_pw2dn area=19.66 perim=17.76 ; p-well round the gated footers
xref_dnw VSS VSS sky130_fd_pr__model__parasitic__diode_ps2dn area=42.19 perim=26 ; deep n-well round that p-well
xref_nw VSS VDDA sky130_fd_pr__model__parasitic__diode_ps2nw area=150 perim=50 ; tail, driver, keeper and pull-up
xref_nw_cs VSS CS sky130_fd_pr__model__parasitic__diode_ps2nw area=96 perim=40 ; input pair on its common source
.ends
