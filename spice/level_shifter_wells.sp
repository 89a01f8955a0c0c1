.subckt level_shifter_wells VDDA VDDD VSS VNEG

* Magic extracts no well junctions, so those of the level shifter are kept here, beside the
* cell. Its p-well at VNEG takes the kit's junction without its series resistance, as in the
* pump.
xshift_pw VNEG VSS sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=81.19 perim=56.13 ; latch, driver pull-downs and bleeder
xshift_dnw VSS VSS sky130_fd_pr__model__parasitic__diode_ps2dn area=143.24 perim=64.37 ; deep n-well round that p-well
xshift_nw_ring VSS VSS sky130_fd_pr__model__parasitic__diode_ps2nw area=26.39 perim=67.57 ; n-well ring of the deep n-well, outside it
xshift_nw VSS VDDA sky130_fd_pr__model__parasitic__diode_ps2nw area=22.37 perim=24.32 ; latch and driver pull-ups
xshift_nw_vddd VSS VDDD sky130_fd_pr__model__parasitic__diode_ps2nw area=3.93 perim=8 ; input inverter
.ends
