KAHLA mid-scale code under a 50 mV peak-to-peak 1 MHz square on the shared supply

.include $ROOT/benches/include/kahla_bench.inc

* SHARED RAIL
* quiet until 400 us, then a 1 MHz square of 50 mV peak to peak about {vdd}
vsupply supply_dc 0 {vdd}
vripple supply_dc supply_square pulse(0 0.05 400u 5n 5n 495n 1u)
voffset supply_square supply pwl(0 0 400u 0 400.005u -0.025)
rsupply supply supply_node 0.5
vdda supply_node vdda 0
vddd supply_node vddd 0

* HOST
* The calibration pair and the quiet mid-scale code run back to back from 25.78 us. The four
* rippled conversions start 16 clock cycles apart from the previous end, at 407.03, 538.28,
* 669.53 and 800.78 us, so the square's phase at ramp release steps by a quarter period.
vrst rst_source 0 pwl(0 0 0.5u 0 0.502u {vdd})
vwake wake_source 0 pwl(0 0 1u 0 1.002u {vdd})
vstart start_source 0 pwl(0 0 24.8u 0 24.802u {vdd} 290u {vdd} 290.002u 0
+ 406.0u 0 406.002u {vdd} 406.5u {vdd} 406.502u 0
+ 537.25u 0 537.252u {vdd} 537.75u {vdd} 537.752u 0
+ 668.5u 0 668.502u {vdd} 669.0u {vdd} 669.002u 0
+ 799.75u 0 799.752u {vdd} 800.25u {vdd} 800.252u 0)

* INPUT
vvin vin_source 0 pwl(0 0.0625 85u 0.0625 85.1u 0.4375 210u 0.4375 210.1u 0.250)

.control
set num_threads=1
save v(done) v(codev) v(vdda) v(vddd)
* steps of up to 100 ns, since the clock marks give a time point at every edge
tran 50n 927u 0 100n

* the square reached both rails through the conversions
meas tran vdda_top max v(vdda) from=401u to=925u
meas tran vdda_bottom min v(vdda) from=401u to=925u
meas tran vddd_top max v(vddd) from=401u to=925u
meas tran vddd_bottom min v(vddd) from=401u to=925u
let ripple_vdda_mv = (vdda_top - vdda_bottom)*1e3
let ripple_vddd_mv = (vddd_top - vddd_bottom)*1e3
echo "ripple_vdda_mv = $&ripple_vdda_mv"
echo "ripple_vddd_mv = $&ripple_vddd_mv"
linearize v(done) v(codev)
wrdata codes.txt v(done) v(codev)
.endc
.end
