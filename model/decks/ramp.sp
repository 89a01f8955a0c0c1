KAHLA model characterisation: ramp of the core under its own load, quiet and on a rippled supply

.include $ROOT/spice/kahla.sp

* SUPPLIES
* The rippled copy sees a 50 mV peak-to-peak 1 MHz square on VDDA and VDDD together.
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vddr vddr 0 pulse({vdd-0.025} {vdd+0.025} 0 5n 5n 495n 1u)
vref vref_source 0 {vref}
rref vref_source vref 100

* CONTROL LINES
* Awake from the start; eight cycles of tracking end at 23.125 us and the ramp is released
* at 25.0 us through a 1 ns edge, as the logic's output bridge drives the RESET inverter.
vsample sample_source 0 pwl(0 0 20u 0 20.001u {vdd} 23.125u {vdd} 23.126u 0)
vreset_n reset_n_source 0 pwl(0 0 25u 0 25.001u {vdd})
vsleep sleep_source 0 0
vwake_high wake_high 0 {vdd}

* INPUT ABOVE THE RAMP'S RANGE
* the comparator stays untripped, so the ramp is seen with the load it has before a trip
vvin vin_source 0 0.6
rvin vin_source vin 10k
rvinr vin_source vinr 10k

* QUIET CORE
xbsample sample_source 0 0 vddd vddd sample sky130_fd_sc_hd__buf_1
xbreset reset_n_source 0 0 vddd vddd reset sky130_fd_sc_hd__inv_1
xbsleep sleep_source 0 0 vddd vddd sleep sky130_fd_sc_hd__buf_1
xbawake sleep_source 0 0 vddd vddd awake sky130_fd_sc_hd__inv_1
xbwake wake_high 0 0 vdda vdda wake_neg sky130_fd_sc_hd__buf_1
xcore vdda vddd 0 vref vin comp sample reset sleep awake wake_neg kahla_core
xload comp 0 0 vddd vddd comp_buffered sky130_fd_sc_hd__buf_1
cw_reset reset 0 20f
cw_comp comp 0 10f

* RIPPLED CORE
xbsampler sample_source 0 0 vddr vddr sampler sky130_fd_sc_hd__buf_1
xbresetr reset_n_source 0 0 vddr vddr resetr sky130_fd_sc_hd__inv_1
xbsleepr sleep_source 0 0 vddr vddr sleepr sky130_fd_sc_hd__buf_1
xbawaker sleep_source 0 0 vddr vddr awaker sky130_fd_sc_hd__inv_1
xbwaker wake_high 0 0 vddr vddr wake_negr sky130_fd_sc_hd__buf_1
xcorer vddr vddr 0 vref vinr compr sampler resetr sleepr awaker wake_negr kahla_core
xloadr compr 0 0 vddr vddr compr_buffered sky130_fd_sc_hd__buf_1
cw_resetr resetr 0 20f
cw_compr compr 0 10f

.control
set num_threads=1
save v(xcore.ramp) v(xcorer.ramp) v(reset) v(reset_n_source) v(vddd)
tran 50n 100u

* release and arrival at mid-scale
let level = 0.5*v(vddd)[0]
meas tran source_edge when v(reset_n_source)=$&level rise=1
meas tran release when v(reset)=$&level fall=1
meas tran quiet_mid when v(xcore.ramp)=0.25 rise=1 from=$&release
meas tran rippled_mid when v(xcorer.ramp)=0.25 rise=1 from=$&release
let inverter_delay_ns = (release - source_edge)*1e9
let release_us = release*1e6
let ripple_delay_ns = (rippled_mid - quiet_mid)*1e9
echo "inverter_delay_ns = $&inverter_delay_ns"
echo "release_us = $&release_us"
echo "ripple_delay_ns = $&ripple_delay_ns"
wrdata ramp_wave.txt v(xcore.ramp)
.endc
.end
