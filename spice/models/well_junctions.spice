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
