* ramp check: slope, bow, supply ripple and wake

.option reltol=1e-4

* QUIET COPY
vddq supq 0 {vdd}
vwkq wkq_src 0 pwl(0 -0.25 1u -0.25 1.02u {vdd})
rwkq wkq_src wkq 10k
vslq slq_src 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rslq slq_src slq 100
vawq awq_src 0 pwl(0 0 1u 0 1.002u {vdd})
rawq awq_src awq 100
vrsq rsq_src 0 pwl(0 {vdd} 21u {vdd} 21.002u 0 140u 0 140.002u {vdd} 160u {vdd} 160.002u 0)
rrsq rsq_src rsq 100
xbq supq 0 slq awq wkq vbpq vbnq vcasq vstkq bias
xwbq supq 0 bias_wells
xaq supq 0 vref slq awq wkq vbpq vbnq vstkq vgq irefq cs_aq ramp_ref
xwaq supq 0 cs_aq ramp_ref_wells
virq irefq_r irefq 0
xrq supq 0 vgq rsq wkq vstkq rampq vcasq irefq_r ramp
xlq 0 rampq cmq cmq sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcmq cmq 0 1

* RIPPLE COPY
vddr supr 0 pulse({vdd-0.025} {vdd+0.025} 0 5n 5n 495n 1u)
vwkr wkr_src 0 pwl(0 -0.25 1u -0.25 1.02u {vdd})
rwkr wkr_src wkr 10k
vslr slr_src 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rslr slr_src slr 100
vawr awr_src 0 pwl(0 0 1u 0 1.002u {vdd})
rawr awr_src awr 100
xbr supr 0 slr awr wkr vbpr vbnr vcasr vstkr bias
xwbr supr 0 bias_wells
xar supr 0 vref slr awr wkr vbpr vbnr vstkr vgr irefr cs_ar ramp_ref
xwar supr 0 cs_ar ramp_ref_wells
xrr supr 0 vgr rsq wkr vstkr rampr vcasr irefr ramp
xlr 0 rampr cmr cmr sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcmr cmr 0 1

* DC COPY, ramp node held by a source
vddd supd 0 {vdd}
xbd supd 0 0 supd supd vbpd vbnd vcasd vstkd bias
xwbd supd 0 bias_wells
xad supd 0 vref 0 supd supd vbpd vbnd vstkd vgd irefd cs_ad ramp_ref
xwad supd 0 cs_ad ramp_ref_wells
xrd supd 0 vgd 0 supd vstkd rampd vcasd irefd ramp
xld 0 rampd cmd cmd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcmd cmd 0 1
vrampd rampd 0 0

vrf vref_src 0 {vref}
rrf vref_src vref 1k

.control
set num_threads=1

* BOW
dc vrampd 0 0.55 0.005
let iramp = i(vrampd)
let vr = v(rampd)
let tr = integ(1/iramp)
let tend = tr[length(tr)-1]
let dev = vr - 0.55*tr/tend
let bow_mv = 1e3*(vecmax(dev) - vecmin(dev))
let ratio = iramp[length(iramp)-1]/iramp[0]
echo "bow_mv = $&bow_mv"
echo "current_end_over_start = $&ratio"
meas dc ramp_current find iramp at=0.25
let ramp_current_na = ramp_current*1e9
echo "ramp_current_na = $&ramp_current_na"

* RAMPS
save v(rampq) v(rampr) i(virq) v(vgq)
tran 20n 290u

* settled ramp in both copies; the first ramp may not reach 0.55 V before its reset at slow corners
meas tran tq05 when v(rampq)=0.05 rise=1 td=150u
meas tran tq25 when v(rampq)=0.25 rise=1 td=150u
meas tran tq55 when v(rampq)=0.55 rise=1 td=150u
meas tran tr25 when v(rampr)=0.25 rise=1 td=150u
let slope_mv_us = 0.5e-3/(tq55-tq05)
let ripple_mv = slope_mv_us*(tr25-tq25)*1e6
echo "slope_mv_us = $&slope_mv_us"
echo "ripple_shift_mv = $&ripple_mv"

* ramp released 20 us after wake against the settled one
meas tran tw25 when v(rampq)=0.25 rise=1
let wake_pct = 100*((tq25-160u)/(tw25-21u)-1)
echo "wake_slope_error_pct = $&wake_pct"
meas tran iref_wake find i(virq) at=21u
meas tran iref_final find i(virq) at=150u
let iref_wake_pct = 100*(iref_wake/iref_final-1)
echo "wake_iref_error_pct = $&iref_wake_pct"
.endc
.end
