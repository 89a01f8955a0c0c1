.subckt level_shifter VDDA VDDD VSS VNEG IN OUT

* INPUT INVERTER ON THE LOGIC RAIL
* thick oxide, because the stage below kicks inb about 30 mV outside the rails through the
* gate of xpa
xinp inb IN VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinn inb IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CROSS-COUPLED STAGE, VNEG TO VDDA
* long pull-downs let the pull-ups win at 1.62 V against 2.23 V of gate drive
xpa x inb VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb xb IN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna x xb VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb xb x VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT DRIVER
* its pull-down takes the gated gate lines to VNEG
* The pull-up is long so that the gated line rises in about 100 ns and the footers turn on
* gently. With L = 0.5 they turned on within 3 ns, and the fall of their drains pushed
* comp_cs and the comparator's cascode bias node over VDDA. The bias block holds the line
* up once it is up, against the bleeder below.
xop OUT xb VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xon OUT xb VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BLEEDER
* A gated gate held at VDDA meets its 1.98 V limit with nothing to spare, and every edge that
* couples into the line or takes a gated drain under VSS puts it over. This diode draws about
* 1.7 uA (tt) from the pull-ups while the line is high, which holds the line 34 to 57 mV
* under VDDA (ss_cold to ff_hot), more than those edges move it. In sleep its gate and source
* both sit at VNEG, so it is off; the sleep current read the same with and without it. Long,
* for a small current.
xbl OUT OUT VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
