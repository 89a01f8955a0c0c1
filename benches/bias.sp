* bias start-up: power-up from dead, power-up asleep then wake, wake from sleep

* CASE A: VDDA rises from 0 with the macro awake
vdda supa 0 pwl(0 0 2u {vdd})
vwka wka_src 0 pwl(0 0 2u {vdd})
rwka wka_src wka 10k
vsla sla 0 0
vawa awka_src 0 pwl(0 0 2u {vdd})
rawa awka_src awka 100
xba supa 0 sla awka wka vbpa vbna vcasa vstka bias
xwba supa 0 bias_wells
xaa supa 0 vref sla awka wka vbpa vbna vstka vga irefa cs_aa ramp_ref
xwaa supa 0 cs_aa ramp_ref_wells
xra supa 0 vga sla wka vstka rampa vcasa irefa ramp
xpla supa vbpa supa supa sky130_fd_pr__pfet_01v8 w=2 l=2 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpma supa vbpa supa supa sky130_fd_pr__pfet_01v8 w=4 l=8 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnla 0 vbna 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpa supa vbpa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcna vbna 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xqpa qpa vbpa supa supa sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vqpa qpa 0 0
xqna supa vbna qna 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vqna qna 0 0

* CASE B: VDDA rises from 0 in sleep with VNEG still at 0 V, wake at 20 us
vddb supb 0 pwl(0 0 2u {vdd})
vwkb wkb_src 0 pwl(0 0 20u 0 20.02u {vdd})
rwkb wkb_src wkb 10k
vslb slb_src 0 pwl(0 0 2u {vdd} 20u {vdd} 20.002u 0)
rslb slb_src slb 100
vawb awkb_src 0 pwl(0 0 20u 0 20.002u {vdd})
rawb awkb_src awkb 100
xbb supb 0 slb awkb wkb vbpb vbnb vcasb vstkb bias
xwbb supb 0 bias_wells
xab supb 0 vref slb awkb wkb vbpb vbnb vstkb vgb irefb cs_ab ramp_ref
xwab supb 0 cs_ab ramp_ref_wells
xrb supb 0 vgb slb wkb vstkb rampb vcasb irefb ramp
xplb supb vbpb supb supb sky130_fd_pr__pfet_01v8 w=2 l=2 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpmb supb vbpb supb supb sky130_fd_pr__pfet_01v8 w=4 l=8 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnlb 0 vbnb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpb supb vbpb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcnb vbnb 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xqpb qpb vbpb supb supb sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vqpb qpb 0 0
xqnb supb vbnb qnb 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vqnb qnb 0 0

* CASE C: wake from sleep with WAKE_NEG at -0.25 V, wake at 20 us
vddc supc 0 {vdd}
vwkc wkc_src 0 pwl(0 -0.25 20u -0.25 20.02u {vdd})
rwkc wkc_src wkc 10k
vslc slc_src 0 pwl(0 {vdd} 20u {vdd} 20.002u 0)
rslc slc_src slc 100
vawc awkc_src 0 pwl(0 0 20u 0 20.002u {vdd})
rawc awkc_src awkc 100
xbc supc 0 slc awkc wkc vbpc vbnc vcasc vstkc bias
xwbc supc 0 bias_wells
xac supc 0 vref slc awkc wkc vbpc vbnc vstkc vgc irefc cs_ac ramp_ref
xwac supc 0 cs_ac ramp_ref_wells
xrc supc 0 vgc slc wkc vstkc rampc vcasc irefc ramp
xplc supc vbpc supc supc sky130_fd_pr__pfet_01v8 w=2 l=2 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpmc supc vbpc supc supc sky130_fd_pr__pfet_01v8 w=4 l=8 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnlc 0 vbnc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpc supc vbpc sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcnc vbnc 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xqpc qpc vbpc supc supc sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vqpc qpc 0 0
xqnc supc vbnc qnc 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vqnc qnc 0 0

* SHARED REFERENCE
vrf vref_src 0 {vref}
rrf vref_src vref 1k

.control
set num_threads=1
save i(vqpa) i(vqna) i(vqpb) i(vqnb) i(vqpc) i(vqnc) v(vbpa) v(vbna) v(vbpc) v(vbnc)
tran 20n 80u

* SETTLING
* Power-up probes count from 0, wake probes from the wake edge at 20 us.
let worst = 0
let unsettled = 0
let count = 0
foreach probe vqpa vqna vqpb vqnb vqpc vqnc
  let tstart = 0
  if count > 1
    let tstart = 20u
  end
  let ifin = i($probe)[length(time)-1]
  meas tran iearly find i($probe) at=70u
  if abs(iearly/ifin-1) > 0.005
    let unsettled = unsettled + 1
  end
  let outside = abs(i($probe)/ifin-1) gt 0.05
  let tset = vecmax(time*outside)
  if ifin < 0.3u
    let tset = 1
  end
  let tus = (tset - tstart)*1e6
  echo "$probe final_ua = $&ifin settle_us = $&tus"
  if tus > worst
    let worst = tus
  end
  let count = count + 1
end
if unsettled > 0
  let worst = 1000
end
echo "startup_us = $&worst"
.endc
.end
