.subckt comparator VDDA VDDD VSS RAMP HOLD COMP RESET SLEEP AWAKE WAKE_NEG VSTK VBP VBN cs
* cs is a port only so that the pair's n-well junction, which Magic does not extract, can
* sit with the other well junctions beside the cell.

* TAIL AND INPUT PAIR
* eight tail units, 8 uA at tt
xtail cs VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 96 um2 each for about 1.6 mV pair mismatch; wells on the common source
xinr d1 RAMP cs cs sky130_fd_pr__pfet_01v8_lvt w=32 l=3 ad=9.28 as=9.28 pd=64.58 ps=64.58
xinh d2 HOLD cs cs sky130_fd_pr__pfet_01v8_lvt w=32 l=3 ad=9.28 as=9.28 pd=64.58 ps=64.58

* OFFSET AND HYSTERESIS
* about 0.35 uA pulled from the hold side sets the designed offset
xoff d2 VBN sn VSS sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 60 nA at tt fed to the hold side once X falls, for about 3 mV of hysteresis as drawn
xhys hs VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhsw d2 x hs VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FOLDED CASCODE
* long loads carry 0.33 uA and add little mismatch
xld1 o1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xld2 o2 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcas1 o1 vcn d1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcas2 o2 vcn d2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sinks mirror the ramp side; W/L of 1 keeps o1 under 0.8 V at ss_cold
xsnk1 d1 gn sn VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsnk2 d2 gn sn VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* RELEASE
* While RESET is high the output node is pulled to the sink line, which turns the second
* stage and the hysteresis off, so COMP falls at every ramp reset whatever the sample's
* thresholds. It returns to sn and not to VSS, so that it stays behind the footer in sleep.
xclamp o2 RESET sn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L = 0.5 for low leakage on o2

* sink mirror diode, opened in sleep on the logic level, as it blocks no path to VSS
xgng o1 AWAKE gn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The sink and cascode lines are pulled up in sleep, so each branch is blocked by its footer alone.
xgnu VDDA SLEEP gn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sink footer, shared by both sinks
xsfk sn VSTK sfm VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* two fingers on a shared drain, as in every footer here, for the leakage ratio
xsfga sfm WAKE_NEG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsfgb sfm WAKE_NEG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.29 ps=8.58

* CASCODE BIAS
* long diode puts the fold nodes near 0.18 V, under the pair at ff_hot
xvcp vcd VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvcd vcd vcn vs VSS sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvcg vcd AWAKE vcn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvcu VDDA SLEEP vcn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvfk vs VSTK vfm VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvfga vfm WAKE_NEG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
xvfgb vfm WAKE_NEG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58

* SECOND STAGE
* small input device keeps the o2 node light for a short delay
xp2 x VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 x o2 s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2k s2 VSTK s2m VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2ga s2m WAKE_NEG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xs2gb s2m WAKE_NEG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58

* OUTPUT INVERTER ON VDDD
* L = 0.5 to cut the off-state leakage at ff_hot
xop COMP x VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xon COMP x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* DECOUPLING
xcbp VBP VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* gn needs its own cap: its pull-up cannot sink, and the sinks' gate charge lifted it to 2.7 V
* as sn rose at sleep entry
xcgn gn VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF
xcvc vcn VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends
