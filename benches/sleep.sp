KAHLA sleep current, VNEG and gate-to-drain stress through sleep entry, sleep and wake

.include $ROOT/benches/include/kahla_bench.inc

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* Awake from 1 us, asleep from 25 us, awake again from 430 us. The divider refreshes at
* CLK/16 for 100 us after the sleep entry, and the figures average the two whole 10 kHz
* refresh periods that follow.
.ic v(xdut.xcontrol.vneg)=-0.23
vrst rst_source 0 pwl(0 0 0.5u 0 0.502u {vdd})
vwake wake_source 0 pwl(0 0 1u 0 1.002u {vdd} 25u {vdd} 25.002u 0 430u 0 430.002u {vdd})
vstart start_source 0 0
vvin vin_source 0 0.25

* P-WELLS AT VNEG
* These diodes cannot sit on the pumped VNEG node (see spice/vneg_wells.sp). A copy of them
* runs on a follower of VNEG, and its current is added to the macro's in full, although
* the pump serves it from VREF at half the charge.
vwells_s wells_s 0 0
ewells wells_n 0 xdut.xcontrol.vneg 0 1
xwells wells_s wells_n vneg_wells

.control
set num_threads=1
* both terminals of every gated nfet_01v8 that is not on VSS
set gated_nodes = ( xdut.xcore.xcomp.sfm xdut.xcore.xcomp.vfm xdut.xcore.xcomp.s2m xdut.xcore.xbias.nft xdut.xcore.xbias.sw2 xdut.xcore.vbp xdut.xcore.xbias.sw3 xdut.xcore.vcas xdut.xcore.xref.nf1b xdut.xcore.xref.nos xdut.xcore.vg xdut.xcore.xref.nfr xdut.xcore.xref.nrt xdut.xcore.xramp.nrs )
save i(vwells_s) i(vdda) v(vdda) i(vref) i(vddd) v(xdut.xcontrol.vneg) v(xdut.xcontrol.ph1_l) v(xdut.wake_neg) $gated_nodes
tran 50n 460u

* two whole refresh periods from the first PH1 edge after the fast refresh
meas tran t_first when v(xdut.xcontrol.ph1_l)=0.9 rise=1 td=130u
meas tran t_last when v(xdut.xcontrol.ph1_l)=0.9 rise=3 td=130u
meas tran ivdda avg i(vdda) from=t_first to=t_last
meas tran ivref avg i(vref) from=t_first to=t_last
meas tran ivddd avg i(vddd) from=t_first to=t_last
meas tran iwells avg i(vwells_s) from=t_first to=t_last
let wells_na = abs(iwells)*1e9
echo "vneg_wells_na = $&wells_na"
meas tran vneg_first avg v(xdut.xcontrol.vneg) from=t_first to='t_first+100u'
meas tran vneg_second avg v(xdut.xcontrol.vneg) from='t_last-100u' to=t_last
meas tran vneg_v avg v(xdut.xcontrol.vneg) from=t_first to=t_last
let current_na = -(ivdda + ivref)*1e9 + wells_na
let logic_na = -ivddd*1e9
let vneg_drift_mv = abs(vneg_second - vneg_first)*1e3
echo "current_na = $&current_na"
let vdda_na = -ivdda*1e9
echo "vdda_na = $&vdda_na"
echo "logic_current_na = $&logic_na"
echo "vneg_v = $&vneg_v"
echo "vneg_drift_mv = $&vneg_drift_mv"

* GATE TO DRAIN STRESS
* Every terminal of every gated nfet_01v8 against its gate line, through sleep entry, sleep
* and wake, wherever the gate line is below VSS or the terminal is above VDDA. Elsewhere both
* sit between the rails and the device is an ordinary one, which reaches VDDA plus a few mV
* of switching edges; that figure is printed apart as gate_drain_rails_max_v.
let gate_low = v(xdut.wake_neg) lt 0
let gate_drain_max_v = 0
let gate_rails_max_v = 0
foreach node $gated_nodes
  let window = gate_low or (v($node) gt v(vdda))
  let across = abs(v(xdut.wake_neg) - v($node))
  let stress = vecmax(across*window)
  if stress > gate_drain_max_v
    let gate_drain_max_v = stress
    set worst_node = $node
  end
  let rails = vecmax(across*(1 - window))
  if rails > gate_rails_max_v
    let gate_rails_max_v = rails
  end
end
echo "gate_drain_max_v = $&gate_drain_max_v"
echo "gate_drain_rails_max_v = $&gate_rails_max_v"
echo "worst gate-drain node: $worst_node"
.endc
.end
