KAHLA model characterisation: trip level of sample_hold and comparator against input and ramp slope

* SUPPLIES
* rip switches a 50 mV peak-to-peak 1 MHz square onto VDDA and VDDD for the ripple run
.param rip = 0
vdda_dc vdda_quiet 0 {vdd}
vrip vdda_quiet VDDA pulse({-rip/2} {rip/2} 0 5n 5n 495n 1u)
vddd VDDD VDDA 0
vslp SLEEP 0 0
vaw AWAKE 0 {vdd}
vrf VREF 0 {vref}
xbias VDDA 0 SLEEP AWAKE WAKE_NEG VBP VBN VCAS VSTK bias
xwbias VDDA 0 bias_wells
vwk WAKE_SRC 0 {vdd}
rwk WAKE_SRC WAKE_NEG 10k

* INPUT AND SAMPLE-HOLD
* eight clock cycles of tracking, then the ramp is released one cycle later
vin VIN_SRC 0 0
rin VIN_SRC VIN 10k
vsmp SAMPLE 0 pwl(0 {vdd} 3.125u {vdd} 3.127u 0)
xsh VIN HOLD SAMPLE 0 sample_hold

* STRAIGHT RAMP
* The bench sets slope, here and in the control section, from the ramp fit of the corner.
.param slope = 6.5e3
.param speed = 1
iramp 0 RAMP {slope*speed*10p}
cramp RAMP 0 10p
vrst RESET 0 pwl(0 {vdd} 3.516u {vdd} 3.518u 0)
xrst RAMP RESET 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMPARATOR AND ITS NEXT STAGE
xdut VDDA VDDD 0 RAMP HOLD COMP RESET SLEEP AWAKE WAKE_NEG VSTK VBP VBN CS comparator
xwells VDDA VDDD 0 CS core_wells
xload COMP 0 0 VDDD VDDD COMP_BUF sky130_fd_sc_hd__buf_1
cw_comp COMP 0 10f

.control
set num_threads=1
save RAMP COMP
let slope = 6.5e3
let trel = 3.518e-6

* FAR-STATE RAMP
* With the input at 0.6 V the pair stays far from balance below 0.35 V, so this run gives
* the slope and pedestal of the straight ramp under the load it has before a trip.
alter vin dc = 0.6
let tstop = trel + 0.4/slope
tran 10n $&tstop 0 20n
meas tran t05 when v(ramp)=0.05 rise=1 from=$&trel
meas tran t35 when v(ramp)=0.35 rise=1 from=$&trel
let far_slope = 0.3/(t35 - t05)
let far_pedestal = 0.05 - far_slope*(t05 - trel)
echo "far_slope = $&far_slope"
echo "far_pedestal_v = $&far_pedestal"
set tp = $curplot
setplot const
destroy $tp

* TRIP AGAINST INPUT
let npts = 17
let k = 0
while k < npts
  let vi = 0.55*k/(npts-1)
  alter vin dc = vi
  let tstop = trel + (vi + 0.05)/slope
  tran 10n $&tstop 0 20n
  meas tran ttrip when v(comp)=0.9 rise=1 from=$&trel
  meas tran vtrip find v(ramp) at=$&ttrip
  let elapsed = ttrip - trel
  echo "trip_vin_v_$&k = $&vi"
  echo "trip_time_s_$&k = $&elapsed"
  echo "trip_level_v_$&k = $&vtrip"
  set tp = $curplot
  setplot const
  destroy $tp
  let k = k + 1
end

* DELAY AGAINST SLOPE AT MID-SCALE
* reset reloads the circuit, so the input is set again after it
let j = 0
foreach speed 1 0.5 0.75 1.5 2
  alterparam speed = $speed
  reset
  alter vin dc = 0.25
  let tstop = trel + 0.3/(slope*$speed)
  tran 10n $&tstop 0 20n
  meas tran ttrip when v(comp)=0.9 rise=1 from=$&trel
  meas tran vtrip find v(ramp) at=$&ttrip
  let elapsed = ttrip - trel
  echo "delay_speed_$&j = $speed"
  echo "delay_time_s_$&j = $&elapsed"
  echo "delay_level_v_$&j = $&vtrip"
  set tp = $curplot
  setplot const
  destroy $tp
  let j = j + 1
end

* RIPPLE AT MID-SCALE
alterparam speed = 1
alterparam rip = 0.05
reset
alter vin dc = 0.25
let tstop = trel + 0.3/slope
tran 10n $&tstop 0 20n
meas tran ttrip when v(comp)=0.9 rise=1 from=$&trel
let elapsed = ttrip - trel
echo "ripple_time_s = $&elapsed"
.endc
.end
