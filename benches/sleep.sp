KAHLA sleep current, VNEG and gate-oxide stress through sleep entry, sleep and two wakes

.include $ROOT/benches/include/kahla_bench.inc

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* The operating point is a settled sleep. The macro wakes at 1 us, sleeps from 25 us and
* wakes at 430 us, then sleeps again from 450 us and wakes at 470 us. The divider refreshes
* at CLK/16 for 100 us after the first sleep entry, and the currents average the two whole
* 10 kHz refresh periods that follow. The second sleep is short, so VSTK wakes close to
* the level that its entry kick left.
.ic v(xdut.xcontrol.vneg)=-0.23
vrst rst_source 0 pwl(0 0 0.5u 0 0.502u {vdd})
vwake wake_source 0 pwl(0 0 1u 0 1.002u {vdd} 25u {vdd} 25.002u 0 430u 0 430.002u {vdd}
+ 450u {vdd} 450.002u 0 470u 0 470.002u {vdd})
vstart start_source 0 0
vvin vin_source 0 0.25

.control
set num_threads=1

* DEVICES OF THE STRESS FIGURE
* Each entry is a group, a name, and the gate, drain and source nodes. Group 1 holds every
* 1.8 V device of the analog blocks, and the window below decides at each time point
* whether a device counts. Group 2 holds the pump's kick inverters, which are thick-oxide
* devices counted over the whole run. Parallel units and fingers on the same three nodes
* are one entry, and the drawn cells' dummies, whose terminals are tied together, have none.
* The kit's logic cells that drive SLEEP, AWAKE, RESET, SAMPLE, PH1 and PH2 are not scanned.
* Their outputs leave the rails by up to 15 mV on edges at ff_hot (AWAKE 1.995 V, PH1 -9 mV),
* and the devices that those lines drive are scanned.

* bias
set stress_list = ( 1 bias.xmp1 v(xdut.xcore.vbp) v(xdut.xcore.xbias.nd1) v(vdda) 1 bias.xmp2 v(xdut.xcore.vbp) v(xdut.xcore.xbias.nd2) v(vdda) 1 bias.xmn1 v(xdut.xcore.vbn) v(xdut.xcore.xbias.nd1) v(xdut.xcore.xbias.foot) 1 bias.xmn2 v(xdut.xcore.vbn) v(xdut.xcore.xbias.nd2) v(xdut.xcore.xbias.nrs) )
set stress_list = ( $stress_list 1 bias.xdn v(xdut.awake) v(xdut.xcore.vbn) v(xdut.xcore.xbias.nd1) 1 bias.xdp1 v(xdut.xcore.vstk) v(xdut.xcore.xbias.nd2) v(xdut.xcore.xbias.sw2) 1 bias.xdp2 v(xdut.wake_neg) v(xdut.xcore.xbias.sw2) v(xdut.xcore.vbp) )
set stress_list = ( $stress_list 1 bias.xmc v(xdut.xcore.vcas) v(xdut.xcore.xbias.ndc) v(vdda) 1 bias.xmcn v(xdut.xcore.vbn) v(xdut.xcore.xbias.ndc) v(xdut.xcore.xbias.foot) 1 bias.xdc1 v(xdut.xcore.vstk) v(xdut.xcore.xbias.ndc) v(xdut.xcore.xbias.sw3) 1 bias.xdc2 v(xdut.wake_neg) v(xdut.xcore.xbias.sw3) v(xdut.xcore.vcas) )
set stress_list = ( $stress_list 1 bias.xsu1 v(xdut.xcore.vbn) v(xdut.xcore.xbias.nst) v(vdda) 1 bias.xsu2 v(xdut.xcore.vbn) v(xdut.xcore.xbias.nst) v(xdut.xcore.xbias.foot) 1 bias.xsu3 v(xdut.xcore.xbias.nst) v(xdut.xcore.vbp) vss )
set stress_list = ( $stress_list 1 bias.xft1 v(xdut.xcore.vstk) v(xdut.xcore.xbias.foot) v(xdut.xcore.xbias.nft) 1 bias.xft2 v(xdut.wake_neg) v(xdut.xcore.xbias.nft) vss )
set stress_list = ( $stress_list 1 bias.xpd1 v(xdut.sleep) v(xdut.xcore.vbp) vss 1 bias.xpd3 v(xdut.sleep) v(xdut.xcore.vcas) vss 1 bias.xpu2 v(xdut.sleep) v(vdda) v(xdut.xcore.vbn) )
set stress_list = ( $stress_list 1 bias.xstp v(xdut.sleep) v(xdut.xcore.xbias.nstp) v(vdda) 1 bias.xstw v(xdut.xcore.xbias.wake_negb) v(xdut.xcore.vstk) v(xdut.xcore.xbias.nstp) 1 bias.xstd v(vdda) v(vdda) v(xdut.xcore.vstk) )

* ramp_ref
set stress_list = ( $stress_list 1 ramp_ref.xtail v(xdut.xcore.vbp) v(xdut.xcore.ref_cs) v(vdda) 1 ramp_ref.xpa v(vref) v(xdut.xcore.xref.nda) v(xdut.xcore.ref_cs) 1 ramp_ref.xpb v(xdut.xcore.xref.nrt) v(xdut.xcore.xref.n1) v(xdut.xcore.ref_cs) )
set stress_list = ( $stress_list 1 ramp_ref.xna v(xdut.xcore.xref.nmg) v(xdut.xcore.xref.nda) v(xdut.xcore.xref.nf1) 1 ramp_ref.xnb v(xdut.xcore.xref.nmg) v(xdut.xcore.xref.n1) v(xdut.xcore.xref.nf1) 1 ramp_ref.xdd v(xdut.awake) v(xdut.xcore.xref.nda) v(xdut.xcore.xref.nmg) )
set stress_list = ( $stress_list 1 ramp_ref.xf1a v(xdut.xcore.vstk) v(xdut.xcore.xref.nf1) v(xdut.xcore.xref.nf1b) 1 ramp_ref.xf1b v(xdut.wake_neg) v(xdut.xcore.xref.nf1b) vss )
set stress_list = ( $stress_list 1 ramp_ref.xdrv v(xdut.xcore.xref.n1) v(xdut.xcore.xref.nx) v(vdda) 1 ramp_ref.xos1 v(xdut.xcore.vstk) v(xdut.xcore.xref.nx) v(xdut.xcore.xref.nos) 1 ramp_ref.xos2 v(xdut.wake_neg) v(xdut.xcore.xref.nos) v(xdut.xcore.vg) )
set stress_list = ( $stress_list 1 ramp_ref.xkp v(xdut.xcore.vbp) v(xdut.xcore.xref.nx) v(vdda) 1 ramp_ref.xpu v(xdut.xcore.xref.npu) v(xdut.xcore.xref.nx) v(vdda) 1 ramp_ref.xsk v(xdut.xcore.vbn) v(xdut.xcore.vg) vss )
set stress_list = ( $stress_list 1 ramp_ref.xfr1 v(xdut.xcore.vstk) v(xdut.xcore.iref) v(xdut.xcore.xref.nfr) 1 ramp_ref.xfr2 v(xdut.wake_neg) v(xdut.xcore.xref.nfr) v(xdut.xcore.xref.nrt) )
set stress_list = ( $stress_list 1 ramp_ref.xsw1 v(xdut.sleep) v(xdut.xcore.vbn) v(xdut.xcore.xref.nmg) 1 ramp_ref.xpd2 v(xdut.sleep) v(xdut.xcore.vg) vss )

* ramp
set stress_list = ( $stress_list 1 ramp.xmo v(xdut.xcore.vg) v(xdut.xcore.xramp.nso) v(vdda) 1 ramp.xmr v(xdut.xcore.vg) v(xdut.xcore.xramp.nsr) v(vdda) 1 ramp.xco v(xdut.xcore.vcas) v(xdut.xcore.ramp) v(xdut.xcore.xramp.nso) 1 ramp.xcr v(xdut.xcore.vcas) v(xdut.xcore.iref) v(xdut.xcore.xramp.nsr) )
set stress_list = ( $stress_list 1 ramp.xrs1 v(xdut.reset) v(xdut.xcore.ramp) v(xdut.xcore.xramp.nrm) 1 ramp.xrs3 v(xdut.xcore.vstk) v(xdut.xcore.xramp.nrm) v(xdut.xcore.xramp.nrs) 1 ramp.xrs2 v(xdut.wake_neg) v(xdut.xcore.xramp.nrs) vss )

* sample_hold
set stress_list = ( $stress_list 1 sample_hold.xsw v(xdut.sample) v(vin) v(xdut.xcore.hold) )

* comparator
set stress_list = ( $stress_list 1 comparator.xtail v(xdut.xcore.vbp) v(xdut.xcore.comp_cs) v(vdda) 1 comparator.xinr v(xdut.xcore.ramp) v(xdut.xcore.xcomp.d1) v(xdut.xcore.comp_cs) 1 comparator.xinh v(xdut.xcore.hold) v(xdut.xcore.xcomp.d2) v(xdut.xcore.comp_cs) )
set stress_list = ( $stress_list 1 comparator.xoff v(xdut.xcore.vbn) v(xdut.xcore.xcomp.d2) v(xdut.xcore.xcomp.sn) 1 comparator.xhys v(xdut.xcore.vbp) v(xdut.xcore.xcomp.hs) v(vdda) 1 comparator.xhsw v(xdut.xcore.xcomp.x) v(xdut.xcore.xcomp.d2) v(xdut.xcore.xcomp.hs) )
set stress_list = ( $stress_list 1 comparator.xld1 v(xdut.xcore.vbp) v(xdut.xcore.xcomp.o1) v(vdda) 1 comparator.xld2 v(xdut.xcore.vbp) v(xdut.xcore.xcomp.o2) v(vdda) 1 comparator.xcas1 v(xdut.xcore.xcomp.vcn) v(xdut.xcore.xcomp.o1) v(xdut.xcore.xcomp.d1) 1 comparator.xcas2 v(xdut.xcore.xcomp.vcn) v(xdut.xcore.xcomp.o2) v(xdut.xcore.xcomp.d2) )
set stress_list = ( $stress_list 1 comparator.xsnk1 v(xdut.xcore.xcomp.gn) v(xdut.xcore.xcomp.d1) v(xdut.xcore.xcomp.sn) 1 comparator.xsnk2 v(xdut.xcore.xcomp.gn) v(xdut.xcore.xcomp.d2) v(xdut.xcore.xcomp.sn) 1 comparator.xclamp v(xdut.reset) v(xdut.xcore.xcomp.o2) v(xdut.xcore.xcomp.sn) )
set stress_list = ( $stress_list 1 comparator.xgng v(xdut.awake) v(xdut.xcore.xcomp.o1) v(xdut.xcore.xcomp.gn) 1 comparator.xgnu v(xdut.sleep) v(vdda) v(xdut.xcore.xcomp.gn) 1 comparator.xsfk v(xdut.xcore.vstk) v(xdut.xcore.xcomp.sn) v(xdut.xcore.xcomp.sfm) 1 comparator.xsfg v(xdut.wake_neg) v(xdut.xcore.xcomp.sfm) vss )
set stress_list = ( $stress_list 1 comparator.xvcp v(xdut.xcore.vbp) v(xdut.xcore.xcomp.vcd) v(vdda) 1 comparator.xvcd v(xdut.xcore.xcomp.vcn) v(xdut.xcore.xcomp.vcd) v(xdut.xcore.xcomp.vs) 1 comparator.xvcg v(xdut.awake) v(xdut.xcore.xcomp.vcd) v(xdut.xcore.xcomp.vcn) 1 comparator.xvcu v(xdut.sleep) v(vdda) v(xdut.xcore.xcomp.vcn) )
set stress_list = ( $stress_list 1 comparator.xvfk v(xdut.xcore.vstk) v(xdut.xcore.xcomp.vs) v(xdut.xcore.xcomp.vfm) 1 comparator.xvfg v(xdut.wake_neg) v(xdut.xcore.xcomp.vfm) vss )
set stress_list = ( $stress_list 1 comparator.xp2 v(xdut.xcore.vbp) v(xdut.xcore.xcomp.x) v(vdda) 1 comparator.xn2 v(xdut.xcore.xcomp.o2) v(xdut.xcore.xcomp.x) v(xdut.xcore.xcomp.s2) 1 comparator.xs2k v(xdut.xcore.vstk) v(xdut.xcore.xcomp.s2) v(xdut.xcore.xcomp.s2m) 1 comparator.xs2g v(xdut.wake_neg) v(xdut.xcore.xcomp.s2m) vss )
set stress_list = ( $stress_list 1 comparator.xop v(xdut.xcore.xcomp.x) v(xdut.comp) v(xdut.vddd_analog) 1 comparator.xon v(xdut.xcore.xcomp.x) v(xdut.comp) vss )

* kick inverters
set stress_list = ( $stress_list 2 pump.xi1p v(xdut.xcontrol.ph1) v(xdut.xcontrol.xpump.ph1b) v(xdut.vddd_analog) 2 pump.xi1n v(xdut.xcontrol.ph1) v(xdut.xcontrol.xpump.ph1b) vss 2 pump.xi2p v(xdut.xcontrol.ph2) v(xdut.xcontrol.xpump.ph2b) v(xdut.vddd_analog) 2 pump.xi2n v(xdut.xcontrol.ph2) v(xdut.xcontrol.xpump.ph2b) vss )

save i(vdda) v(vdda) i(vref) i(vddd) i(v.xdut.vanalog_vddd) v(xdut.xcontrol.vneg) v(xdut.xcontrol.ph1_l) v(xdut.xcore.vstk)
save v(vin) v(vref) v(xdut.awake) v(xdut.comp) v(xdut.reset) v(xdut.sample) v(xdut.sleep) v(xdut.vddd_analog) v(xdut.wake_neg) v(xdut.xcontrol.ph1) v(xdut.xcontrol.ph2)
save v(xdut.xcontrol.xpump.ph1b) v(xdut.xcontrol.xpump.ph2b) v(xdut.xcore.comp_cs) v(xdut.xcore.hold) v(xdut.xcore.iref) v(xdut.xcore.ramp) v(xdut.xcore.vbn)
save v(xdut.xcore.vbp) v(xdut.xcore.vcas) v(xdut.xcore.vg) v(xdut.xcore.xbias.foot) v(xdut.xcore.xbias.nd1) v(xdut.xcore.xbias.nd2) v(xdut.xcore.xbias.ndc) v(xdut.xcore.xbias.nft)
save v(xdut.xcore.xbias.nrs) v(xdut.xcore.xbias.nst) v(xdut.xcore.xbias.nstp) v(xdut.xcore.xbias.sw2) v(xdut.xcore.xbias.sw3) v(xdut.xcore.xbias.wake_negb) v(xdut.xcore.xcomp.d1)
save v(xdut.xcore.xcomp.d2) v(xdut.xcore.xcomp.gn) v(xdut.xcore.xcomp.hs) v(xdut.xcore.xcomp.o1) v(xdut.xcore.xcomp.o2) v(xdut.xcore.xcomp.s2) v(xdut.xcore.xcomp.s2m)
save v(xdut.xcore.xcomp.sfm) v(xdut.xcore.xcomp.sn) v(xdut.xcore.xcomp.vcd) v(xdut.xcore.xcomp.vcn) v(xdut.xcore.xcomp.vfm) v(xdut.xcore.xcomp.vs) v(xdut.xcore.xcomp.x)
save v(xdut.xcore.xramp.nrm) v(xdut.xcore.xramp.nrs) v(xdut.xcore.xramp.nso) v(xdut.xcore.xramp.nsr) v(xdut.xcore.xref.n1) v(xdut.xcore.xref.nda) v(xdut.xcore.xref.nf1)
save v(xdut.xcore.xref.nf1b) v(xdut.xcore.xref.nfr) v(xdut.xcore.xref.nmg) v(xdut.xcore.xref.nos) v(xdut.xcore.xref.nrt) v(xdut.xcore.ref_cs) v(xdut.xcore.xref.nx) v(xdut.xcore.xref.nc) v(xdut.xcore.xref.npu)
tran 50n 480u

* SLEEP CURRENT
* two whole refresh periods from the first PH1 edge after the fast refresh
meas tran t_first when v(xdut.xcontrol.ph1_l)=0.9 rise=1 td=130u
meas tran t_last when v(xdut.xcontrol.ph1_l)=0.9 rise=3 td=130u
meas tran ivdda avg i(vdda) from=t_first to=t_last
meas tran ivref avg i(vref) from=t_first to=t_last
meas tran ivddd avg i(vddd) from=t_first to=t_last
meas tran ianalog_vddd avg i(v.xdut.vanalog_vddd) from=t_first to=t_last
meas tran vneg_first avg v(xdut.xcontrol.vneg) from=t_first to='t_first+100u'
meas tran vneg_second avg v(xdut.xcontrol.vneg) from='t_last-100u' to=t_last
meas tran vneg_v avg v(xdut.xcontrol.vneg) from=t_first to=t_last
let vdda_na = -ivdda*1e9
let vref_na = -ivref*1e9
let analog_vddd_na = ianalog_vddd*1e9
let current_na = vdda_na + vref_na + analog_vddd_na
let logic_na = -ivddd*1e9 - analog_vddd_na
let vneg_drift_mv = abs(vneg_second - vneg_first)*1e3
echo "current_na = $&current_na"
echo "vdda_na = $&vdda_na"
echo "vref_na = $&vref_na"
echo "analog_vddd_na = $&analog_vddd_na"
echo "logic_current_na = $&logic_na"
echo "vneg_v = $&vneg_v"
echo "vneg_drift_mv = $&vneg_drift_mv"

* GATE-OXIDE STRESS
* The whole run counts: the settled sleep of the operating point, three wakes and two sleep
* entries. A device counts, gate to drain and gate to source, at every time point where one
* of its three nodes is more than 10 mV outside the rails, so every gate on WAKE_NEG counts
* through sleep. The rest of the time the device sits between the rails, where it sees VDDA
* plus the few mV that switching edges leave, and that figure is printed apart as
* gate_drain_rails_max_v. The margin applies to the gate as well, because every logic edge
* and every pull-down that opens leaves its line 1 to 9 mV under VSS for a few ns at
* ff_hot (SLEEP, AWAKE, VG, VCAS), which put each device with that gate and a terminal at
* VDDA at VDDA plus those mV. The figure with no margin is printed as gate_drain_no_margin_v.
* A node missing from the run leaves 1 kV in its place, so that the figure fails.
let vss = 0*v(vdda)
let rail = v(vdda)
let margin = 0.01
let stress_max = 0
let no_margin_max = 0
let rails_max = 0
let kick_max = 0
set worst_stressed = none
set worst_no_margin = none
let entries = $#stress_list/5
let count = 0
while count < entries
  let index = 5*count + 1
  let group = $stress_list[$&index]
  let index = index + 1
  set device = $stress_list[$&index]
  let index = index + 1
  set gate_node = $stress_list[$&index]
  let index = index + 1
  set drain_node = $stress_list[$&index]
  let index = index + 1
  set source_node = $stress_list[$&index]
  let gate = 1e3 + 0*rail
  let drain = 1e3 + 0*rail
  let source = 1e3 + 0*rail
  let gate = $gate_node
  let drain = $drain_node
  let source = $source_node
  let across = abs(gate - drain)
  let across_source = abs(gate - source)
  let across = across*(across ge across_source) + across_source*(across_source gt across)
  if group = 2
    if vecmax(across) > kick_max
      let kick_max = vecmax(across)
    end
  else
    let outside = (gate lt -margin) or (drain lt -margin) or (source lt -margin)
    let outside = outside or (gate gt rail + margin) or (drain gt rail + margin) or (source gt rail + margin)
    let outside_no_margin = (gate lt 0) or (drain lt 0) or (source lt 0)
    let outside_no_margin = outside_no_margin or (gate gt rail) or (drain gt rail) or (source gt rail)
    let stress = vecmax(across*outside)
    let stress_no_margin = vecmax(across*outside_no_margin)
    let rails = vecmax(across*(1 - outside))
    if stress > stress_max
      let stress_max = stress
      set worst_stressed = $device
    end
    if stress_no_margin > no_margin_max
      let no_margin_max = stress_no_margin
      set worst_no_margin = $device
    end
    if rails > rails_max
      let rails_max = rails
    end
  end
  let count = count + 1
end
let gate_drain_max_v = stress_max
echo "gate_drain_max_v = $&gate_drain_max_v"
echo "worst stressed device: $worst_stressed"
echo "gate_drain_no_margin_v = $&no_margin_max"
echo "worst device with no margin: $worst_no_margin"
echo "gate_drain_rails_max_v = $&rails_max"
echo "kick_inverter_max_v = $&kick_max"

* COMPENSATION NODES OF RAMP_REF
meas tran ramp_ref_nx_max max v(xdut.xcore.xref.nx)
meas tran ramp_ref_nc_max max v(xdut.xcore.xref.nc)

* STACK LINE AT EACH WAKE
meas tran vstk_wake_first max v(xdut.xcore.vstk) from=1u to=3u
meas tran vstk_wake_second max v(xdut.xcore.vstk) from=430u to=432u
meas tran vstk_wake_third max v(xdut.xcore.vstk) from=470u to=472u
.endc
.end