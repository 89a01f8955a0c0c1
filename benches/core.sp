KAHLA drawn core converting the calibration pair and three DC inputs, read from the trip times

.include $ROOT/spice/kahla.sp

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 100

* CONTROL LINES THROUGH KIT BUFFERS
* One conversion every 320 clock cycles (125 us) from 5 us, as the logic sequences it:
* SAMPLE for cycles 0 to 7, RESET until cycle 9, then the ramp runs until RESET returns at
* cycle 316. The bench has no counter, so the code is read from the trip time after release.
vsample sample_source 0 pulse(0 {vdd} 5u 2n 2n 3.123u 125u)
vreset reset_source 0 pulse({vdd} 0 8.5156u 2n 2n 119.919u 125u)
vsleep sleep_source 0 0
xbsample sample_source 0 0 vddd vddd sample sky130_fd_sc_hd__buf_1
xbreset reset_source 0 0 vddd vddd reset sky130_fd_sc_hd__buf_1
xbsleep sleep_source 0 0 vddd vddd sleep sky130_fd_sc_hd__buf_1
xbawake sleep_source 0 0 vddd vddd awake sky130_fd_sc_hd__inv_1
* the gated line is held high through the run by a kit buffer on VDDA. In the macro the level
* shifter's bleeder holds it 34 to 57 mV under VDDA, and the macro's conversions gave the same
* raw codes with the line at VDDA and under it.
vwake_high wake_high 0 {vdd}
xbwake wake_high 0 0 vdda vdda wake_neg sky130_fd_sc_hd__buf_1

* INPUT THROUGH 10 KOHM
* calibration 62.5 mV, then 10, 250 and 490 mV, then calibration 437.5 mV; each step lands
* mid-ramp of the conversion before
vvin vin_source 0 pwl(0 0.0625 65u 0.0625 65.1u 0.010 190u 0.010 190.1u 0.250
+ 315u 0.250 315.1u 0.490 440u 0.490 440.1u 0.4375)
rvin vin_source vin 10k

xcore vdda vddd 0 vref vin comp sample reset sleep awake wake_neg kahla_core

* NEXT STAGE
* the logic's input, here a kit buffer on VDDD, and about 10 fF of wire
xload comp 0 0 vddd vddd comp_buffered sky130_fd_sc_hd__buf_1
cw_comp comp 0 10f

.control
set num_threads=1
save v(comp) v(reset) v(vddd)
tran 20n 630u

* release and trip of each conversion
let level = 0.5*v(vddd)[0]
let k = 1
while k <= 5
  let from = (5 + 125*(k - 1))*1e-6
  meas tran release when v(reset)=$&level fall=1 from=$&from
  meas tran trip when v(comp)=$&level rise=1 from=$&release
  let release_us = release*1e6
  let trip_us = trip*1e6
  echo "release_us_$&k = $&release_us"
  echo "trip_us_$&k = $&trip_us"
  let k = k + 1
end
.endc
.end
