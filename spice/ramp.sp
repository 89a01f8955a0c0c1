.subckt ramp VDDA VSS VG RESET WAKE_NEG RAMP VCAS IREF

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
* RESET is high in sleep, so the reset device is the stack device over the gated one.
xrs1 RAMP RESET nrs VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; L=1 for low leakage on RAMP
* two fingers on a shared drain for the leakage ratio
xrs2a nrs WAKE_NEG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
xrs2b nrs WAKE_NEG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58

* GATE LINE DECOUPLING
xcvg VDDA VG sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF

* WELL DIODES
xpw VSS VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=3.9 perim=8 ; p-well 2.32 x 1.68 um, xrs2a xrs2b and tap
xdnw VSS VDDA sky130_fd_pr__model__parasitic__diode_ps2dn area=16.38 perim=16.24 ; deep n-well 4.38 x 3.74 um round that p-well

.ends ramp
