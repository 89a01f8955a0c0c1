comparator and sample_hold trip level against input

* SUPPLIES AND BIAS
.param slope = {vdd < 1.7 ? 5.1e3 : (vdd > 1.9 ? 8.4e3 : 6.5e3)}
vdda VDDA 0 {vdd}
vddd VDDD 0 {vdd}
vslp SLEEP 0 0
vddb VDDB 0 {vdd}
vaw AWAKE 0 {vdd}
vrf VREF 0 {vref}
xbias VDDB 0 SLEEP AWAKE WAKE_NEG VBP VBN VCAS VSTK bias
xwbias VDDB 0 bias_wells
vwk WAKE_SRC 0 {vdd}
rwk WAKE_SRC WAKE_NEG 10k

* INPUT AND SAMPLE-HOLD
* eight clock cycles of tracking, then the ramp is released one cycle later
vin VIN_SRC 0 0
rin VIN_SRC VIN 10k
vsmp SAMPLE 0 pwl(0 {vdd} 3.125u {vdd} 3.127u 0)
xsh VIN HOLD SAMPLE 0 sample_hold

* RAMP
* a slow triangle replaces the ramp for the hysteresis run
.param tri = 0
iramp 0 RAMP {slope*10p*(1-tri)}
itri 0 RAMP pwl(0 0 3.518u 0 3.52u {tri*5n} 83.52u {tri*5n} 83.54u {-tri*5n} 163.5u {-tri*5n})
cramp RAMP 0 10p
vrst RESET 0 pwl(0 {vdd} 3.516u {vdd} 3.518u 0)
xrst RAMP RESET 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMPARATOR RESET
* The comparator's RESET follows the ramp's through a kit inverter, as in the core. The
* hysteresis run adds a pulse with the ramp left running about 13 mV above the rising
* threshold, so that nothing but RESET can pull COMP down.
.param pulse = 0
vcrs CRESET_N 0 pwl(0 0 3.516u 0 3.518u {vdd} 50u {vdd} 50.002u {vdd*(1-pulse)} 52u {vdd*(1-pulse)} 52.002u {vdd})
xbcrs CRESET_N 0 0 VDDD VDDD CRESET sky130_fd_sc_hd__inv_1

* COMPARATOR AND LOAD
xdut VDDA VDDD 0 RAMP HOLD COMP CRESET SLEEP AWAKE WAKE_NEG VSTK VBP VBN CS comparator
* the well junctions that sit beside the drawn cells, the pair's n-well on CS among them
xwells VDDA VDDD 0 CS core_wells
xload COMP 0 0 VDDD VDDD COMP_BUF sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save VDDA RAMP HOLD COMP CRESET VIN CS xdut.d1 xdut.d2 i(vdda)

* pair margin with both inputs at 0 V
* Node voltages only, as the extracted netlist renumbers the devices. The pair's saturation
* voltage is taken as 0.16 V, the largest the models give at 4 uA per side (ff_hot).
op
set tp = $curplot
setplot const
let vsup = {$tp}.v(vdda)
let vdsat = 0.16
let pm1 = {$tp}.v(CS) - {$tp}.v(xdut.d1) - vdsat
let pm2 = {$tp}.v(CS) - {$tp}.v(xdut.d2) - vdsat
let pair_margin = pm1
if pm2 < pm1
  let pair_margin = pm2
end
destroy $tp

* ramp slope of the corner
let slope = 6.5e3
if vsup < 1.7
  let slope = 5.1e3
end
if vsup > 1.9
  let slope = 8.4e3
end
let trel = 3.518e-6

* TRIP LEVEL AGAINST INPUT
let npts = 17
let offs = vector(npts)
let vins = vector(npts)
let k = 0
let failed = 0
let supply_current = 0
let tail_margin = 0
while k < npts
  let vi = 0.55*k/(npts-1)
  alter vin dc = vi
  let tstop = trel + (vi + 0.04)/slope
  tran 10n $&tstop 0 20n
  meas tran ttrip when v(comp)=0.9 rise=1 from=$&trel
  let vtrip = 1
  if ttrip > trel
    meas tran vtrip find v(ramp) at=$&ttrip
    meas tran iavg avg i(vdda) from=1u to=3u
    meas tran vcs find v(CS) at=$&ttrip
  else
    let iavg = 0
    let vcs = 0
  end
  set tp = $curplot
  setplot const
  let vt = {$tp}.vtrip
  if vt > 0.9
    let failed = failed + 1
  end
  let offs[k] = (vt - vi)*1e3
  let vins[k] = vi
  if k = 0
    let supply_current = -{$tp}.iavg*1e6
  end
  if k = npts - 1
    let tail_margin = vsup - {$tp}.vcs
  end
  destroy $tp
  let k = k + 1
end
let omin = vecmin(offs)
let omax = vecmax(offs)
let flat = omax - omin
let endfit = offs[0] + (offs[npts-1] - offs[0])*vins/vins[npts-1]
let dev = offs - endfit
let inl = vecmax(abs(dev))
print offs

* HYSTERESIS, FALLING THRESHOLD WITH HOLD AT 0 V, AND RELEASE BY RESET
* The pulse from 50 to 52 us comes before the triangle turns at 83.5 us, so the falling
* threshold is taken from the fall after it.
alter vin dc = 0
alterparam tri = 1
alterparam pulse = 1
reset
tran 10n 163u 0 20n
* a failed measurement keeps these values
let trise = 0
let tpulse = 0
let tdrop = 0
let tback = 0
let tfall = 0
let vrise = 1
let vfall = -1
let vpulse = -1
let reset_fall = 1e9
meas tran trise when v(comp)=0.9 rise=1 from=$&trel
if trise > trel
  meas tran vrise find v(ramp) at=$&trise
  meas tran tpulse when v(creset)=0.9 rise=1 from=40u
  meas tran tdrop when v(comp)=0.9 fall=1 from=$&trise
  if tpulse > trise
    meas tran vpulse find v(ramp) at=$&tpulse
    if tdrop > tpulse
      let reset_fall = (tdrop - tpulse)*1e9
    end
  end
  meas tran tback when v(comp)=0.9 rise=1 from=52u
  if tback > 52e-6
    meas tran tfall when v(comp)=0.9 fall=1 from=$&tback
    if tfall > tback
      meas tran vfall find v(ramp) at=$&tfall
    end
  end
end
set tp = $curplot
setplot const
let hysteresis = ({$tp}.vrise - {$tp}.vfall)*1e3
let fall_threshold = {$tp}.vfall*1e3
let reset_margin = ({$tp}.vpulse - {$tp}.vrise)*1e3
let reset_fall_ns = {$tp}.reset_fall
destroy $tp

echo "trip_offset_min_mv = $&omin"
echo "trip_offset_max_mv = $&omax"
echo "trip_flatness_mv = $&flat"
echo "trip_inl_mv = $&inl"
echo "trip_failures = $&failed"
echo "hysteresis_mv = $&hysteresis"
echo "fall_threshold_mv = $&fall_threshold"
echo "reset_margin_mv = $&reset_margin"
echo "reset_fall_ns = $&reset_fall_ns"
echo "tail_margin_v = $&tail_margin"
echo "pair_margin_v = $&pair_margin"
echo "supply_current_ua = $&supply_current"
.endc
.end
