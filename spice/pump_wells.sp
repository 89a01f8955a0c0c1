.subckt pump_wells VDDA VDDD VSS VNEG

* Magic extracts no well junctions, so those of the pump are kept here, beside the cell. The
* p-well at VNEG sits in a deep n-well tied to VSS, so it is reverse biased by |VNEG|. It uses
* the kit's junction without its series resistance, which loses charge on the pumped node.
xpump_pw VNEG VSS sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=140 perim=48 ; switches and gate drive pull-downs
xpump_dnw VSS VSS sky130_fd_pr__model__parasitic__diode_ps2dn area=192 perim=56 ; deep n-well round that p-well
xpump_nw VSS VDDA sky130_fd_pr__model__parasitic__diode_ps2nw area=30 perim=22 ; drive pull-ups
xpump_nw_vddd VSS VDDD sky130_fd_pr__model__parasitic__diode_ps2nw area=20 perim=18 ; kick inverters
.ends
