KAHLA pump and its gate drive in sleep, with the WAKE_NEG shifter and its line as load

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
* the pump and the shifter take VDDD through their own source, as in the macro
vddd_analog vddd_analog 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 100

* TWO-PHASE REFRESH AS THE LOGIC MAKES IT
* 10 kHz, each phase high for 127 cycles of 390.625 ns with one cycle between phases
vph1 ph1_source 0 pulse(0 {vdd} 1u 2n 2n 49.607375u 100u)
vph2 ph2_source 0 pulse(0 {vdd} 51u 2n 2n 49.607375u 100u)
xbph1 ph1_source 0 0 vddd vddd ph1 sky130_fd_sc_hd__buf_1
xbph2 ph2_source 0 0 vddd vddd ph2 sky130_fd_sc_hd__buf_1
cw_ph1 ph1 0 5f
cw_ph2 ph2 0 5f

xpump vdda vddd_analog 0 vref vneg ph1 ph2 pump
xwpump vdda vddd_analog 0 vneg pump_wells
cw_vneg vneg 0 30f
.ic v(vneg)=-0.24

* WAKE_NEG SHIFTER AND ITS LOAD, ASLEEP
* The line's load is the drawn core itself, asleep as the logic leaves it (SLEEP and RESET
* high, AWAKE and SAMPLE low), with the line's wire between the blocks. The core has its own
* supply and reference, so that the figures below count the pump and the shifter alone.
.include $ROOT/spice/kahla.sp
vawake_l awake_l 0 0
xbsleep awake_l 0 0 vddd vddd sleep sky130_fd_sc_hd__inv_1
xbwake awake_l 0 0 vddd vddd awake sky130_fd_sc_hd__buf_1
xbreset awake_l 0 0 vddd vddd reset sky130_fd_sc_hd__inv_1
xbsample awake_l 0 0 vddd vddd sample sky130_fd_sc_hd__buf_1
xshwake vdda vddd_analog 0 vneg awake wake_neg level_shifter
xwshwake vdda vddd_analog 0 vneg level_shifter_wells
cw_wake_neg wake_neg 0 45f

vcore_a core_a 0 {vdd}
vcore_d core_d 0 {vdd}
vcore_r core_r_source 0 {vref}
rcore_r core_r_source core_r 100
vvin vin_source 0 0.25
rvin vin_source vin 10k
xcore core_a core_d 0 core_r vin comp sample reset sleep awake wake_neg kahla_core
ccomp comp 0 10f

* DRIVE STARTED IN ITS WRONG STATE
* A second pump with PH1 held high starts with its line low and its hold node high, as a
* missed kick would leave it. The line must still rise.
vdda_stuck vdda_stuck 0 {vdd}
vhigh high_source 0 {vdd}
xbstuck1 high_source 0 0 vddd vddd ph1_stuck sky130_fd_sc_hd__buf_1
xbstuck2 0 0 0 vddd vddd ph2_stuck sky130_fd_sc_hd__buf_1
xstuck vdda_stuck vddd 0 vref vneg_stuck ph1_stuck ph2_stuck pump
xwstuck vdda_stuck vddd 0 vneg_stuck pump_wells
.ic v(vneg_stuck)=-0.24 v(xstuck.ph1_neg)=-0.2 v(xstuck.ph1_hold)={vdd}

.control
set num_threads=1
save i(vdda) i(vref) i(vddd_analog) v(vdda) v(vneg) v(ph1) v(wake_neg) v(xstuck.ph1_neg) v(xpump.ph1b) v(xpump.ph2b)
tran 50n 1001u

* two whole refresh periods at the end
meas tran t_first when v(ph1)=0.9 rise=8
meas tran t_last when v(ph1)=0.9 rise=10
meas tran ivdda avg i(vdda) from=t_first to=t_last
meas tran ivref avg i(vref) from=t_first to=t_last
meas tran ivddd avg i(vddd_analog) from=t_first to=t_last
meas tran vneg_first avg v(vneg) from=t_first to='t_first+100u'
meas tran vneg_second avg v(vneg) from='t_last-100u' to=t_last
meas tran vneg_v avg v(vneg) from=t_first to=t_last
meas tran wake_neg_v avg v(wake_neg) from=t_first to=t_last

let period = (t_last - t_first)/2
let charge_per_refresh_vdda_fc = -ivdda*period*1e15
let charge_per_refresh_vref_fc = -ivref*period*1e15
let charge_per_refresh_vddd_fc = -ivddd*period*1e15
let current_na = -(ivdda + ivref + ivddd)*1e9
let vneg_drift_mv = (vneg_second - vneg_first)*1e3
echo "vneg_v = $&vneg_v"
echo "vneg_drift_mv = $&vneg_drift_mv"
echo "charge_per_refresh_fc_vdda = $&charge_per_refresh_vdda_fc"
echo "charge_per_refresh_fc_vref = $&charge_per_refresh_vref_fc"
echo "charge_per_refresh_fc_vddd = $&charge_per_refresh_vddd_fc"
echo "current_na = $&current_na"
echo "wake_neg_v = $&wake_neg_v"

* kick inverter outputs over the whole run
let kick_low_v = vecmin(v(xpump.ph1b))
let kick_high_v = vecmax(v(xpump.ph1b))
if vecmin(v(xpump.ph2b)) < kick_low_v
  let kick_low_v = vecmin(v(xpump.ph2b))
end
if vecmax(v(xpump.ph2b)) > kick_high_v
  let kick_high_v = vecmax(v(xpump.ph2b))
end
echo "kick_low_v = $&kick_low_v"
echo "kick_high_v = $&kick_high_v"

* recovery of the drive from its wrong state
let level = 0.9*v(vdda)[0]
let latch_recovery_us = 1000
if vecmax(v(xstuck.ph1_neg)) > level
  meas tran t_recovered when v(xstuck.ph1_neg)=$&level rise=1
  let latch_recovery_us = t_recovered*1e6
end
echo "latch_recovery_us = $&latch_recovery_us"
.endc
.end
