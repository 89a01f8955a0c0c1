.subckt vneg_wells VSS VNEG

* P-WELLS AT VNEG
* Each sits in a deep n-well tied to VSS, so it is reverse biased by |VNEG|. They use the
* kit's junction without its series resistance, which loses charge on the pumped node.
xpump VNEG VSS sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=140 perim=48 ; pump switches and gate drive, 10 x 14 um
xshift VNEG VSS sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=30 perim=22 ; WAKE_NEG level shifter, 5 x 6 um
.ends
