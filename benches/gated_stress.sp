KAHLA gate-oxide stress of the gated devices through a wake, two conversions and a sleep entry

.include $ROOT/spice/kahla.sp

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* REFERENCE AND INPUT
* VIN near full scale, so each ramp runs almost to the top before its comparator trips
vref vref_source 0 {vref}
rref vref_source vref 100
vvin vin_source 0 0.49
rvin vin_source vin 10k

.include $ROOT/benches/include/clock.inc

* HOST PINS THROUGH 50 OHM WITH 2 NS EDGES
* The operating point is a settled sleep. WAKE rises at 10 us and START 20 us later, and
* START stays high, so conversions run back to back: the first ramp is released near
* 34 us and the second near 159 us. WAKE falls at 170 us, in the middle of the second ramp.
vrst rst_source 0 pwl(0 0 0.5u 0 0.502u {vdd})
vwake wake_source 0 pwl(0 0 10u 0 10.002u {vdd} 170u {vdd} 170.002u 0)
vstart start_source 0 pwl(0 0 30u 0 30.002u {vdd})
rrst rst_source rst_n 50
rwake wake_source wake 50
rstart start_source start 50
crst rst_n 0 20f
cwake wake 0 20f
cstart start 0 20f
.ic v(xdut.xcontrol.vneg)=-0.23

xdut vdda vddd 0 vref vin clk rst_n wake start
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done ovr ready kahla

* HOST LOADS
cdone done 0 20f
covr ovr 0 20f
cready ready 0 20f
ccode9 code9 0 20f
ccode8 code8 0 20f
ccode7 code7 0 20f
ccode6 code6 0 20f
ccode5 code5 0 20f
ccode4 code4 0 20f
ccode3 code3 0 20f
ccode2 code2 0 20f
ccode1 code1 0 20f
ccode0 code0 0 20f

.control
set num_threads=1

* GATED DEVICES
* Every 1.8 V device whose gate is on WAKE_NEG, as a name and its drain and source nodes.
* Fingers on the same three nodes are one entry. The thick-oxide inverter and hold pull-up
* of the bias block also have their gates on WAKE_NEG; they are 5 V devices and are not
* gated devices, so they are not scanned.
set gated_list = ( bias.xdp2 v(xdut.xcore.xbias.sw2) v(xdut.xcore.vbp) bias.xdc2 v(xdut.xcore.xbias.sw3) v(xdut.xcore.vcas) bias.xft2 v(xdut.xcore.xbias.nft) vss )
set gated_list = ( $gated_list ramp_ref.xf1b v(xdut.xcore.xref.nf1b) vss ramp_ref.xos2 v(xdut.xcore.xref.nos) v(xdut.xcore.vg) ramp_ref.xfr2 v(xdut.xcore.xref.nfr) v(xdut.xcore.xref.nrt) )
set gated_list = ( $gated_list ramp.xrs2 v(xdut.xcore.xramp.nrs) vss )
set gated_list = ( $gated_list comparator.xsfg v(xdut.xcore.xcomp.sfm) vss comparator.xvfg v(xdut.xcore.xcomp.vfm) vss comparator.xs2g v(xdut.xcore.xcomp.s2m) vss )

save v(vdda) v(xdut.wake_neg) v(xdut.awake) v(xdut.reset) v(xdut.xcontrol.vneg) v(xdut.xcore.vstk)
save v(xdut.xcore.xbias.sw2) v(xdut.xcore.vbp) v(xdut.xcore.xbias.sw3) v(xdut.xcore.vcas) v(xdut.xcore.xbias.nft)
save v(xdut.xcore.xref.nf1b) v(xdut.xcore.xref.nos) v(xdut.xcore.vg) v(xdut.xcore.xref.nfr) v(xdut.xcore.xref.nrt)
save v(xdut.xcore.xramp.nrs) v(xdut.xcore.xramp.nrm) v(xdut.xcore.xcomp.sfm) v(xdut.xcore.xcomp.vfm) v(xdut.xcore.xcomp.s2m)
* steps of up to 100 ns, since the clock marks give a time point at every edge
tran 50n 180u 0 100n

* THE RUN HOLDS WHAT IT CLAIMS
* a wake, two ramp releases (RESET falling) and a sleep entry; a missing event voids the run
meas tran t_wake when v(xdut.awake)=0.9 rise=1
meas tran t_release_first when v(xdut.reset)=0.9 fall=1 td=20u
meas tran t_release_second when v(xdut.reset)=0.9 fall=2 td=20u
meas tran t_sleep when v(xdut.awake)=0.9 fall=1 td=100u
let wake_us = t_wake*1e6
let release_first_us = t_release_first*1e6
let release_second_us = t_release_second*1e6
let sleep_entry_us = t_sleep*1e6
echo "wake_us = $&wake_us"
echo "release_first_us = $&release_first_us"
echo "release_second_us = $&release_second_us"
echo "sleep_entry_us = $&sleep_entry_us"

* GATE-OXIDE STRESS
* scanned by benches/include/gated_scan.inc, included after this block
let gate = v(xdut.wake_neg)

* THE LINES THAT SET IT
meas tran wake_neg_max max v(xdut.wake_neg)
* the line's level mid-way through the first ramp, away from every edge
meas tran wake_neg_awake avg v(xdut.wake_neg) from=60u to=90u
meas tran vdda_min min v(vdda)
meas tran nrs_min min v(xdut.xcore.xramp.nrs) from=20u to=169u
meas tran nrm_min min v(xdut.xcore.xramp.nrm) from=20u to=169u
let wake_neg_over_mv = (wake_neg_max - vdda_min)*1e3
let nrs_under_mv = -nrs_min*1e3
let nrm_under_mv = -nrm_min*1e3
let wake_neg_under_vdda_mv = (vdda_min - wake_neg_awake)*1e3
echo "wake_neg_over_mv = $&wake_neg_over_mv"
echo "wake_neg_under_vdda_mv = $&wake_neg_under_vdda_mv"
echo "nrs_under_mv = $&nrs_under_mv"
echo "nrm_under_mv = $&nrm_under_mv"
.endc
.include $ROOT/benches/include/gated_scan.inc
.end
