KAHLA conversion of three DC inputs and the calibration pair

.include $ROOT/benches/include/kahla_bench.inc

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* HOST
* START rises between clock edges and stays high, so after its synchronizer the conversions
* run back to back from 25.78 us
vrst rst_source 0 pwl(0 0 0.5u 0 0.502u {vdd})
vwake wake_source 0 pwl(0 0 1u 0 1.002u {vdd})
vstart start_source 0 pwl(0 0 24.8u 0 24.802u {vdd})

* INPUT
* each step lands mid-ramp of the conversion before, so VIN is settled when sampling starts
vvin vin_source 0 pwl(0 0.0625 85u 0.0625 85.1u 0.010 210u 0.010 210.1u 0.250
+ 335u 0.250 335.1u 0.490 460u 0.490 460.1u 0.4375)

.control
set num_threads=1
save v(done) v(codev) i(vdda) i(vref) i(vddd) v(vdda) v(vref_source)
* steps of up to 100 ns, since the clock marks give a time point at every edge
tran 50n 652u 0 100n

* analog power over the five conversions, VDDD apart
meas tran ivdda avg i(vdda) from=25.78u to=650.78u
meas tran ivref avg i(vref) from=25.78u to=650.78u
meas tran ivddd avg i(vddd) from=25.78u to=650.78u
meas tran vsupply avg v(vdda) from=25.78u to=650.78u
meas tran vreference avg v(vref_source) from=25.78u to=650.78u
let active_power_uw = -(ivdda*vsupply + ivref*vreference)*1e6
let logic_power_uw = -ivddd*vsupply*1e6
echo "active_power_uw = $&active_power_uw"
echo "logic_power_uw = $&logic_power_uw"

linearize v(done) v(codev)
wrdata codes.txt v(done) v(codev)
.endc
.end
