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
* 1.8 V device whose gate goes to VNEG or that touches a node below VSS: the gated devices,
* the stack devices above them, and the devices on s2 and nf1, which the gated line pulls
* below VSS at sleep entry.
set stress_list = ( 1 bias.xdp2 v(xdut.wake_neg) v(xdut.xcore.xbias.sw2) v(xdut.xcore.vbp) 1 bias.xdc2 v(xdut.wake_neg) v(xdut.xcore.xbias.sw3) v(xdut.xcore.vcas) 1 bias.xft2 v(xdut.wake_neg) v(xdut.xcore.xbias.nft) vss )
set stress_list = ( $stress_list 1 ramp_ref.xf1b v(xdut.wake_neg) v(xdut.xcore.xref.nf1b) vss 1 ramp_ref.xos2 v(xdut.wake_neg) v(xdut.xcore.xref.nos) v(xdut.xcore.vg) 1 ramp_ref.xfr2 v(xdut.wake_neg) v(xdut.xcore.xref.nfr) v(xdut.xcore.xref.nrt) )
set stress_list = ( $stress_list 1 ramp.xrs2 v(xdut.wake_neg) v(xdut.xcore.xramp.nrs) vss 1 comparator.xsfg v(xdut.wake_neg) v(xdut.xcore.xcomp.sfm) vss 1 comparator.xvfg v(xdut.wake_neg) v(xdut.xcore.xcomp.vfm) vss 1 comparator.xs2g v(xdut.wake_neg) v(xdut.xcore.xcomp.s2m) vss )
set stress_list = ( $stress_list 1 bias.xdp1 v(xdut.xcore.vstk) v(xdut.xcore.xbias.nd2) v(xdut.xcore.xbias.sw2) 1 bias.xdc1 v(xdut.xcore.vstk) v(xdut.xcore.xbias.ndc) v(xdut.xcore.xbias.sw3) 1 bias.xft1 v(xdut.xcore.vstk) v(xdut.xcore.xbias.foot) v(xdut.xcore.xbias.nft) )
set stress_list = ( $stress_list 1 ramp_ref.xf1a v(xdut.xcore.vstk) v(xdut.xcore.xref.nf1) v(xdut.xcore.xref.nf1b) 1 ramp_ref.xos1 v(xdut.xcore.vstk) v(xdut.xcore.xref.nx) v(xdut.xcore.xref.nos) 1 ramp_ref.xfr1 v(xdut.xcore.vstk) v(xdut.xcore.iref) v(xdut.xcore.xref.nfr) )
set stress_list = ( $stress_list 1 ramp.xrs3 v(xdut.xcore.vstk) v(xdut.xcore.xramp.nrm) v(xdut.xcore.xramp.nrs) 1 comparator.xsfk v(xdut.xcore.vstk) v(xdut.xcore.xcomp.sn) v(xdut.xcore.xcomp.sfm) 1 comparator.xvfk v(xdut.xcore.vstk) v(xdut.xcore.xcomp.vs) v(xdut.xcore.xcomp.vfm) 1 comparator.xs2k v(xdut.xcore.vstk) v(xdut.xcore.xcomp.s2) v(xdut.xcore.xcomp.s2m) )
set stress_list = ( $stress_list 1 comparator.xn2 v(xdut.xcore.xcomp.o2) v(xdut.xcore.xcomp.x) v(xdut.xcore.xcomp.s2) 1 ramp_ref.xna v(xdut.xcore.xref.nmg) v(xdut.xcore.xref.nda) v(xdut.xcore.xref.nf1) 1 ramp_ref.xnb v(xdut.xcore.xref.nmg) v(xdut.xcore.xref.n1) v(xdut.xcore.xref.nf1) )

* OTHER DEVICES ON THE SAME NODES
* Group 2 holds every other 1.8 V device with a drain or source on a node of a gated or
* stack device. Its figure is printed apart.
set stress_list = ( $stress_list 2 bias.xmp2 v(xdut.xcore.vbp) v(xdut.xcore.xbias.nd2) v(vdda) 2 bias.xmn2 v(xdut.xcore.vbn) v(xdut.xcore.xbias.nd2) v(xdut.xcore.xbias.nrs) 2 bias.xmc v(xdut.xcore.vcas) v(xdut.xcore.xbias.ndc) v(vdda) 2 bias.xmcn v(xdut.xcore.vbn) v(xdut.xcore.xbias.ndc) v(xdut.xcore.xbias.foot) )
set stress_list = ( $stress_list 2 bias.xmn1 v(xdut.xcore.vbn) v(xdut.xcore.xbias.nd1) v(xdut.xcore.xbias.foot) 2 bias.xsu2 v(xdut.xcore.vbn) v(xdut.xcore.xbias.nst) v(xdut.xcore.xbias.foot) 2 bias.xsu3 v(xdut.xcore.xbias.nst) v(xdut.xcore.vbp) vss 2 bias.xpd1 v(xdut.sleep) v(xdut.xcore.vbp) vss 2 bias.xpd3 v(xdut.sleep) v(xdut.xcore.vcas) vss )
set stress_list = ( $stress_list 2 ramp_ref.xdrv v(xdut.xcore.xref.n1) v(xdut.xcore.xref.nx) v(vdda) 2 ramp_ref.xkp v(xdut.xcore.vbp) v(xdut.xcore.xref.nx) v(vdda) 2 ramp_ref.xsk v(xdut.xcore.vbn) v(xdut.xcore.vg) vss 2 ramp_ref.xpd2 v(xdut.sleep) v(xdut.xcore.vg) vss )
set stress_list = ( $stress_list 2 ramp.xcr v(xdut.xcore.vcas) v(xdut.xcore.iref) v(xdut.xcore.xramp.nsr) 2 ramp.xrs1 v(xdut.reset) v(xdut.xcore.ramp) v(xdut.xcore.xramp.nrm) 2 comparator.xoff v(xdut.xcore.vbn) v(xdut.xcore.xcomp.d2) v(xdut.xcore.xcomp.sn) )
set stress_list = ( $stress_list 2 comparator.xsnk1 v(xdut.xcore.xcomp.gn) v(xdut.xcore.xcomp.d1) v(xdut.xcore.xcomp.sn) 2 comparator.xsnk2 v(xdut.xcore.xcomp.gn) v(xdut.xcore.xcomp.d2) v(xdut.xcore.xcomp.sn) 2 comparator.xvcd v(xdut.xcore.xcomp.vcn) v(xdut.xcore.xcomp.vcd) v(xdut.xcore.xcomp.vs) )

* group 3, the pump's kick inverters, thick oxide and counted over the whole run
set stress_list = ( $stress_list 3 pump.xi1p v(xdut.xcontrol.ph1) v(xdut.xcontrol.xpump.ph1b) v(xdut.vddd_analog) 3 pump.xi1n v(xdut.xcontrol.ph1) v(xdut.xcontrol.xpump.ph1b) vss 3 pump.xi2p v(xdut.xcontrol.ph2) v(xdut.xcontrol.xpump.ph2b) v(xdut.vddd_analog) 3 pump.xi2n v(xdut.xcontrol.ph2) v(xdut.xcontrol.xpump.ph2b) vss )

save i(vdda) v(vdda) i(vref) i(vddd) i(v.xdut.vanalog_vddd) v(xdut.xcontrol.vneg) v(xdut.xcontrol.ph1_l) v(xdut.wake_neg) v(xdut.sleep) v(xdut.reset) v(xdut.xcore.vstk)
save v(xdut.xcore.xbias.sw2) v(xdut.xcore.vbp) v(xdut.xcore.xbias.sw3) v(xdut.xcore.vcas) v(xdut.xcore.xbias.nft) v(xdut.xcore.xbias.nd2) v(xdut.xcore.xbias.ndc) v(xdut.xcore.xbias.foot)
save v(xdut.xcore.xbias.nd1) v(xdut.xcore.xbias.nrs) v(xdut.xcore.xbias.nst) v(xdut.xcore.vbn) v(xdut.xcore.vg) v(xdut.xcore.iref) v(xdut.xcore.ramp)
save v(xdut.xcore.xref.nf1b) v(xdut.xcore.xref.nos) v(xdut.xcore.xref.nfr) v(xdut.xcore.xref.nrt) v(xdut.xcore.xref.nf1) v(xdut.xcore.xref.nx) v(xdut.xcore.xref.nmg) v(xdut.xcore.xref.nda) v(xdut.xcore.xref.n1)
save v(xdut.xcore.xramp.nrs) v(xdut.xcore.xramp.nrm) v(xdut.xcore.xramp.nsr)
save v(xdut.xcore.xcomp.sfm) v(xdut.xcore.xcomp.vfm) v(xdut.xcore.xcomp.s2m) v(xdut.xcore.xcomp.sn) v(xdut.xcore.xcomp.vs) v(xdut.xcore.xcomp.s2) v(xdut.xcore.xcomp.o2) v(xdut.xcore.xcomp.x)
save v(xdut.xcore.xcomp.d1) v(xdut.xcore.xcomp.d2) v(xdut.xcore.xcomp.gn) v(xdut.xcore.xcomp.vcn) v(xdut.xcore.xcomp.vcd)
save v(xdut.xcontrol.ph1) v(xdut.xcontrol.ph2) v(xdut.xcontrol.xpump.ph1b) v(xdut.xcontrol.xpump.ph2b) v(xdut.vddd_analog)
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
* entries. A device is counted, gate to drain and gate to source, at every time point where
* its gate is below VSS or one of its three nodes is more than 10 mV outside the rails.
* Elsewhere it sits between the rails, where an ordinary device sees VDDA plus the few mV
* that switching edges leave (SLEEP and WAKE_NEG rise 4 mV over VDDA), so that figure is
* printed apart as gate_drain_rails_max_v.
let vss = 0*v(vdda)
let rail = v(vdda)
let margin = 0.01
let group_max = vector(3)*0
let group_rails = vector(3)*0
set worst_stressed = none
set worst_neighbour = none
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
  let gate = $gate_node
  let drain = $drain_node
  let source = $source_node
  let outside = (gate lt 0) or (drain lt -margin) or (source lt -margin)
  let outside = outside or (gate gt rail + margin) or (drain gt rail + margin) or (source gt rail + margin)
  if group = 3
    let outside = 1 + 0*gate
  end
  let across = abs(gate - drain)
  let across_source = abs(gate - source)
  let stress = vecmax(across*outside)
  if vecmax(across_source*outside) > stress
    let stress = vecmax(across_source*outside)
  end
  let rails = vecmax(across*(1 - outside))
  if vecmax(across_source*(1 - outside)) > rails
    let rails = vecmax(across_source*(1 - outside))
  end
  let slot = group - 1
  if stress > group_max[slot]
    let group_max[slot] = stress
    if group = 1
      set worst_stressed = $device
    end
    if group = 2
      set worst_neighbour = $device
    end
  end
  if rails > group_rails[slot]
    let group_rails[slot] = rails
  end
  let count = count + 1
end
let gate_drain_max_v = group_max[0]
let gate_drain_rails_max_v = group_rails[0]
let neighbours_max_v = group_max[1]
let kick_max_v = group_max[2]
echo "gate_drain_max_v = $&gate_drain_max_v"
echo "gate_drain_rails_max_v = $&gate_drain_rails_max_v"
echo "worst stressed device: $worst_stressed"
echo "gate_drain_neighbours_max_v = $&neighbours_max_v"
echo "worst neighbouring device: $worst_neighbour"
echo "kick_inverter_max_v = $&kick_max_v"

* STACK LINE AT EACH WAKE
meas tran vstk_wake_first max v(xdut.xcore.vstk) from=1u to=3u
meas tran vstk_wake_second max v(xdut.xcore.vstk) from=430u to=432u
meas tran vstk_wake_third max v(xdut.xcore.vstk) from=470u to=472u
.endc
.end