.subckt level_shifter_wells VDDA VDDD VSS VNEG

* Magic extracts no well junctions, so those of the level shifter are kept here, beside the
* cell. Its p-well at VNEG takes the kit's junction without its series resistance, as in the
* pump.
xshift_pw VNEG VSS sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=30 perim=22 ; latch and driver pull-downs
xshift_dnw VSS VSS sky130_fd_pr__model__parasitic__diode_ps2dn area=56 perim=30 ; deep n-well round that p-well
xshift_nw VSS VDDA sky130_fd_pr__model__parasitic__diode_ps2nw area=80 perim=36 ; latch and driver pull-ups
xshift_nw_vddd VSS VDDD sky130_fd_pr__model__parasitic__diode_ps2nw area=16 perim=16 ; input inverter
.ends
