.subckt vneg_wells VSS VNEG

* The kit's p-well to deep n-well diode has a series resistance of about 1e-11 ohm at these
* areas. With its anode on a node other than ground, ngspice's transient loses charge through
* it (microamps of false current), so these junctions are simulated in DC only.

* P-WELLS AT VNEG
* each in a deep n-well tied to VSS, so reverse biased by |VNEG|
* pump switches and gate drive, 10 x 14 um
xpump VNEG VSS sky130_fd_pr__model__parasitic__diode_pw2dn area=140 perim=48
* WAKE_NEG level shifter, 5 x 6 um
xshift VNEG VSS sky130_fd_pr__model__parasitic__diode_pw2dn area=30 perim=22
.ends
