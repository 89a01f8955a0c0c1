.subckt ramp VDDA VSS VG RESET WAKE_NEG VSTK RAMP VCAS IREF

* MIRROR OUTPUT GROUP
xmo1 nso VG VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, 32.5 nA, long L for mismatch
xmo2 nso VG VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MIRROR REFERENCE GROUP
* 16 units against 2, so the ramp gets one eighth of VREF/R_REF.
* These units are the pass device of the ramp_ref loop, so they carry VREF/R_REF.
xmr1 nsr VG VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr2 nsr VG VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr3 nsr VG VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr4 nsr VG VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr5 nsr VG VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr6 nsr VG VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr7 nsr VG VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr8 nsr VG VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr9 nsr VG VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr10 nsr VG VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr11 nsr VG VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr12 nsr VG VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr13 nsr VG VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr14 nsr VG VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr15 nsr VG VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr16 nsr VG VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CASCODES
xco RAMP VCAS nso VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same density as xcr
xcr IREF VCAS nsr VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RAMP CAPACITOR
xcp1 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 ; 2.5 pF each
xcp2 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcp3 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcp4 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

* RESET
* RESET stays at VDDD in sleep, so a stack device on VSTK keeps the gated drain a threshold
* lower than the reset switch alone would.
xrs1 RAMP RESET nrm VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; L=1 for low leakage on RAMP
xrs3 nrm VSTK nrs VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two fingers on a shared drain for the leakage ratio
xrs2a nrs WAKE_NEG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
xrs2b nrs WAKE_NEG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58

* GATE LINE DECOUPLING
xcvg VDDA VG sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF

.ends ramp
