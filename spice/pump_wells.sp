.subckt pump_wells VDDA VDDD VSS VNEG

* Magic extracts no well junctions, so those of the pump are kept here, beside the cell. The
* p-well at VNEG sits in a deep n-well tied to VSS, so it is reverse biased by |VNEG|. It uses
* the kit's junction without its series resistance, which loses charge on the pumped node.
xpump_pw VNEG VSS sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=107.48 perim=59.18 ; switches and drive pull-downs
xpump_dnw VSS VSS sky130_fd_pr__model__parasitic__diode_ps2dn area=172.68 perim=67.42 ; deep n-well round that p-well
xpump_nw_ring VSS VSS sky130_fd_pr__model__parasitic__diode_ps2nw area=27.61 perim=70.62 ; n-well ring of the deep n-well, outside it
xpump_nw_vdda1 VSS VDDA sky130_fd_pr__model__parasitic__diode_ps2nw area=16.48 perim=16.48 ; phase 1 drive pull-ups
xpump_nw_vdda2 VSS VDDA sky130_fd_pr__model__parasitic__diode_ps2nw area=16.48 perim=16.48 ; phase 2 drive pull-ups
xpump_nw_vddd1 VSS VDDD sky130_fd_pr__model__parasitic__diode_ps2nw area=5.95 perim=10.32 ; phase 1 kick inverter
xpump_nw_vddd2 VSS VDDD sky130_fd_pr__model__parasitic__diode_ps2nw area=5.95 perim=10.32 ; phase 2 kick inverter
.ends
