.subckt ramp_ref VDDA VSS VREF SLEEP AWAKE WAKE_NEG VBP VBN VSTK VG IREF CS
* CS is a port only so that the pair's n-well junction, which Magic does not extract, can
* sit with the other well junctions beside the cell.

* INPUT STAGE
xtail CS VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.5 uA keeps gm1 low
xpa nda VREF CS CS sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.27 V tail margin at ss_cold
xpb n1 nrt CS CS sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna nda nmg nf1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long L for gain
xnb n1 nmg nf1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* load diode, opened in sleep
xdd nda AWAKE nmg VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input stage footer
xf1a nf1 VSTK nf1b VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf1ba nf1b WAKE_NEG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
xf1bb nf1b WAKE_NEG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58

* OUTPUT STAGE
* The gated pair sits between the driver and VG, so that VG can be pulled to VSS in sleep
* with the driver still on, and no VDDA to VSS path is left without a gated device.
xdrv nx n1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; narrow, so n1 stays below the pair's drain limit at ff_hot
xos1 nx VSTK nos VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt from when VSTK sat under VDDA while awake
* two fingers on a shared drain, as in xf1b and xfr2, for the leakage ratio
xos2a nos WAKE_NEG VG VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.29 ps=8.58
xos2b nos WAKE_NEG VG VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.29 ps=8.58
xkp nx VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; keeper, about 0.1 uA
xsk1 VG VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; three units, 3 uA at tt for gm2
xsk2 VG VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsk3 VG VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The resistor adds a sink that follows VG, which sits highest where the driver is strongest
* (ff, 1.98 V). Without it the VBN sinks alone, weak with high resistors, let n1 reach the
* pair's drain limit at ff and 70 C and V(R_REF) fell 21 mV under VREF.
xrg1 VG ng1 VSS sky130_fd_pr__res_high_po w=0.35 l=120 ; 0.36 Mohm, 2.2 uA at tt
xrg2 ng1 ng2 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrg3 ng2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=120

* COMPENSATION
* The resistor sits on the n1 side, and a pull-up holds nx at VDDA in sleep. At sleep entry
* n1 rises about 1.3 V and nx only 0.9 V. With the resistor on the nx side and only the
* keeper on nx, that step lifted nc to 2.30 V and nx to 2.156 V at ff_hot, which put
* 2.153 V on the keeper. Now nc follows n1 through the resistor, and the pull-up sinks the
* few uA that flow through it.
xrz n1 nc VSS sky130_fd_pr__res_high_po w=0.35 l=90 ; LHP zero near the crossover
xcc nc nx sky130_fd_pr__cap_mim_m3_1 w=57 l=57 ; 6.5 pF
xpu nx npu VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; 5 mV over VDDA at sleep entry, ff_hot
* The pull-up's gate follows AWAKE with a time constant of about 18 ns, so that its channel
* charge goes back to VDDA at wake. Switched at once, even a minimum device kicked nx 18 mV
* over VDDA.
xrpu AWAKE npu VSS sky130_fd_pr__res_high_po w=0.35 l=120 ; 0.36 Mohm
xcpu npu VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; about 50 fF

* REFERENCE BRANCH
xfr1 IREF VSTK nfr VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfr2a nfr WAKE_NEG nrt VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
xfr2b nfr WAKE_NEG nrt VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
* R_REF, 0.96 Mohm for 0.52 uA at tt
xrr1 nrt nr1 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrr2 nr1 nr2 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrr3 nr2 nr3 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrr4 nr3 nr4 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrr5 nr4 nr5 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrr6 nr5 nr6 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrr7 nr6 nr7 VSS sky130_fd_pr__res_high_po w=0.35 l=120
xrr8 nr7 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=120

* SLEEP LEVELS
* nmg follows VBN up in sleep, so the input stage is blocked by its footer alone. A pull-up
* from VDDA cannot sink, and left nmg to ride up with nf1 to 2.8 V at sleep entry, while the
* switch hands the gate charge of xna and xnb to the decoupled VBN.
xsw1 VBN SLEEP nmg VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd2 VG SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends ramp_ref
