.subckt pump VDDA VDDD VSS VREF VNEG PH1 PH2

* FLYING CAPACITORS
* 5 pF each, 50 x 50 um; bottom plates on the nodes that swing least
xc1 top1 bot1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc2 top2 bot2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* PHASE 1, CAPACITORS IN SERIES FROM VREF
* all switches are thick-oxide devices in the VNEG p-well, gates driven VNEG to VDDA
xs1 VREF ph1_neg top1 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2 bot1 ph1_neg top2 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3 bot2 ph1_neg VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PHASE 2, CAPACITORS IN PARALLEL BELOW VSS
xs4 top1 ph2_neg VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs5 top2 ph2_neg VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs6 bot1 ph2_neg VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs7 bot2 ph2_neg VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* GATE DRIVE, PHASE 1
* The phase line is one node of the latch and has no output inverter, so that only the
* line and the small hold node swing. The capacitor kicks the hold node on each edge, which
* turns the line's pull-down off before its PMOS turns on, and on at once when it falls.
* The hold node finishes its swing of VDDA - VNEG after the kick and couples back onto the
* inverter's output, which leaves the rails by 0.06 to 0.14 V on every edge. A wider 1.8 V
* inverter cut that to 0.03 to 0.05 V but leaked 80 nA at ff_hot, and a capacitor on the
* node made it larger, so the kick inverters are thick-oxide devices like the rest of the
* drive. With the shifter's input inverter they draw 0.28 nA from VDDD in sleep at ff_hot,
* against about 2 nA for the minimum 1.8 V inverters.
xi1p ph1b PH1 VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi1n ph1b PH1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk1 ph1_hold ph1b sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; about 9 fF, twice the hold node with its wiring
xp1 ph1_neg ph1b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wins over xn1 in DC, so a missed kick cannot leave the line low
xp1h ph1_hold PH1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; wins over xn1h in DC even without the kick
xn1 ph1_neg ph1_hold VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; short, pulls the line down within the kick
* L=1 held the kicked hold node down before the line fell, and the latch stuck at tt
xn1h ph1_hold ph1_neg VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* GATE DRIVE, PHASE 2
xi2p ph2b PH2 VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2n ph2b PH2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk2 ph2_hold ph2b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xp2 ph2_neg ph2b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2h ph2_hold PH2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 ph2_neg ph2_hold VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2h ph2_hold ph2_neg VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* RESERVOIR
* sized by charge: sleep entry dumps the gated gate lines onto VNEG
xres VSS VNEG sky130_fd_pr__cap_mim_m3_1 w=100 l=100

.ends
