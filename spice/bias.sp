.subckt bias VDDA VSS SLEEP AWAKE WAKE_NEG VBP VBN VCAS VSTK

* BETA MULTIPLIER
xmp1 nd1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; VBP unit, 1 uA at tt
xmp2 nd2 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1 nd1 VBN foot VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; VBN unit
* four units, K = 4
xmn2a nd2 VBN nrs VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2b nd2 VBN nrs VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2c nd2 VBN nrs VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2d nd2 VBN nrs VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* xrb as two equal segments in series, 71 um in all. Each segment adds the resistance of its
* heads, about 0.96 kohm, so the count is kept at two.
xrb1 nrs nrb VSS sky130_fd_pr__res_high_po w=0.35 l=35.5 ; sets 1.0 uA at tt
xrb2 nrb foot VSS sky130_fd_pr__res_high_po w=0.35 l=35.5

* diode connections, opened in sleep
* VBN is pulled up in sleep, so its switch blocks no path to VSS and takes the logic-level
* AWAKE. VBP and VCAS are pulled down while their diodes sit at VDDA, so those switches are
* gated devices under stack devices.
xdn VBN AWAKE nd1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdp1 nd2 VSTK sw2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdp2 sw2 WAKE_NEG VBP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CASCODE LINE
xmc ndc VCAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 0.3 V over a ramp cascode
xmcn ndc VBN foot VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdc1 ndc VSTK sw3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdc2 sw3 WAKE_NEG VCAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* WAKE_NEG's rise at wake kicks ndc through the switches, 27 mV over VDDA at ff_hot with
* about 23 fF on the node. The capacitor to VDDA cuts that to a few mV.
xcdc ndc VDDA sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; about 0.2 pF

* START-UP
xsu1 nst VBN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak pull-up, W=0.42 bin fails at ss
xsu2 nst VBN foot VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; outruns the pull-up once biased
* xsu3 returns to VSS and not to foot. In sleep nst is high, so from foot it gave the branches'
* leakage a path round the footer through VBP and its pull-down.
xsu3 VBP nst VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Without the capacitor nst drifted up to 1.97 V over a 400 us sleep, and the footer's
* turn-on at wake lifted it 24 mV over VDDA while VBP dipped 12 mV under VSS, which is
* 2.005 V on xsu3 at ff_hot. With it nst stays near its 1.4 V operating point in sleep.
xcst nst VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; about 50 fF

* FOOTER
xft1 foot VSTK nft VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 mV at 3 uA
* two fingers on a shared drain for the leakage ratio
xft2a nft WAKE_NEG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.29 ps=8.58
xft2b nft WAKE_NEG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.29 ps=8.58

* SLEEP LEVELS
xpd1 VBP SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; slow, so the loads' drains rise gently at sleep entry
xpd3 VCAS SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* VBN is pulled up in sleep, so every NMOS on it is on and the gated footer alone blocks each
* branch. The nfet pull-up stops near VDDA - Vt (1.69 to 1.72 V at ff_hot).
xpu2 VDDA SLEEP VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* STACK GATE LINE
* VSTK is VDDA while awake. In sleep it sits a threshold under VDDA, so the gated drains
* float up to about VDDA - 2 Vt and not VDDA - Vt (1.65 to 1.71 V at ff_hot, 1.90 to
* 1.96 V from VNEG). The drains must still stay high, because the open-gate leakage that
* the leakage ratio compares against falls with them. The diode holds the sleep level from
* below and draws no current. Nothing could pull VSTK down from VDDA at sleep entry, so the
* gated line's own fall of VDDA - VNEG kicks it down through a small MIM capacitor.
* The line's rise at wake gives that charge back. With the pull-up already on, the kick
* drove VSTK 44 mV over VDDA for about 25 ns at ff_hot, which put 2.02 V on the stack
* devices above the gated footers. The pull-up therefore waits for WAKE_NEG through a
* thick-oxide inverter, and the kick is cut to about 0.2 V so that VSTK sleeps just above
* the diode's own level and the diode adds no charge that the wake kick would then return.
xstp nstp SLEEP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off first at sleep entry
xstw VSTK wake_negb nstp VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; on only once WAKE_NEG is up
* SLEEP's rise kicked nstp 27 mV over VDDA through xstp before xstw could pass it to VSTK.
xcnp nstp VDDA sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; about 0.2 pF
xwip wake_negb WAKE_NEG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwin wake_negb WAKE_NEG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, so it switches late in the rise
* WAKE_NEG's fall at sleep entry took wake_negb 60 mV under VSS through the inverter's gates.
xcwn wake_negb VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; about 0.13 pF
* WAKE_NEG hold
* The level shifter's pull-up is slow, and VBP's rise through xcwk lifted WAKE_NEG 10 mV over
* VDDA. This pull-up holds the line once wake_negb has fallen.
xwh WAKE_NEG wake_negb VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstd VDDA VDDA VSTK VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstk VSTK WAKE_NEG sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; about 0.1 pF
xcstk VSTK VSS sky130_fd_pr__cap_mim_m3_1 w=19 l=19 ; 0.72 pF

* DECOUPLING
xcbp VDDA VBP sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xccs VDDA VCAS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcbn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* The footers' turn-on at wake pulls the PMOS drains down, and their gate charge took VBP
* 25 mV under VSS just after the start-up clamp let go. WAKE_NEG's rise through this
* capacitor lifts VBP by more than that. At sleep entry VBP is still far above VSS when
* WAKE_NEG falls.
xcwk VBP WAKE_NEG sky130_fd_pr__cap_mim_m3_1 w=9 l=9 ; about 0.17 pF

.ends bias
