.subckt pump VDDA VSS VREF VNEG PH1 PH2

* FLYING CAPACITORS
* 5 pF each, 50 x 50 um; bottom plates on the nodes that swing least
xc1 top1 bot1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc2 top2 bot2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
cb1 bot1 VSS 60f
cb2 bot2 VSS 60f
ct1 top1 VSS 8f
ct2 top2 VSS 8f

* PHASE 1, CAPACITORS IN SERIES FROM VREF
* all switches are thick-oxide devices in the VNEG p-well, gates driven VNEG to VDDA
xs1 VREF PH1 top1 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2 bot1 PH1 top2 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3 bot2 PH1 VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PHASE 2, CAPACITORS IN PARALLEL BELOW VSS
xs4 top1 PH2 VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs5 top2 PH2 VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs6 bot1 PH2 VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs7 bot2 PH2 VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* RESERVOIR
* sized by charge: sleep entry dumps the gated gate lines onto VNEG
xres VSS VNEG sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* DEEP N-WELL
* about 10 x 12 um around an 8 x 10 um switch p-well at VNEG; the p-well junction is in vneg_wells
xdnw VSS VDDA sky130_fd_pr__model__parasitic__diode_ps2dn area=120 perim=44
.ends
