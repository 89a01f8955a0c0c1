* The kit's n-well to substrate diode is in its ngspice library but not in the combined
* library that the benches load. Its model card is included from the kit, and the two
* capacitance multipliers that its corner files would set are held at 1 here, because the
* junction's leakage and not its capacitance is what the benches read. The subcircuit gives
* it the same form as the combined library's other well diodes.
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 1
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = 1

.subckt sky130_fd_pr__model__parasitic__diode_ps2nw a c area=1 perim=1
dj a c sky130_fd_pr__model__parasitic__diode_ps2nw area={area} pj={perim}
.ends

* The kit's p-well to deep n-well diode carries a series resistance of 900e-12 ohm per area
* unit, and on a node other than ground ngspice's transient loses charge through it: a 5 pF
* node set to -0.25 V read -2.08 V after 20 us at ff and 70 C. The kit's card of the same
* junction without that resistance has the same saturation currents and held the node at
* -0.249998 V, so the junctions on the pumped node use it through this subcircuit. Its
* capacitance multipliers, which the combined library's corners do not set, are held at 1.
* The subcircuit carries the card's own name, because signoff takes a device that a cell's
* schematic does not define only under a kit name.
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = 1
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = 1

.subckt sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor a c area=1 perim=1
dj a c sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area={area} pj={perim}
.ends
