KAHLA burst from sleep: wake, calibration pair, eight-step staircase, sleep

.include $ROOT/benches/include/kahla_bench.inc

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* The operating point is taken with every logic output low, which is the logic's reset state,
* so the macro starts in a settled sleep with the reservoir charged. It wakes at 10 us,
* converts ten times back to back from the START edge at 30.0 us, and sleeps again from 1285 us.
.ic v(xdut.xcontrol.vneg)=-0.23
vrst rst_source 0 pwl(0 0 0.5u 0 0.502u {vdd})
vwake wake_source 0 pwl(0 0 10u 0 10.002u {vdd} 1285u {vdd} 1285.002u 0)
vstart start_source 0 pwl(0 0 30u 0 30.002u {vdd} 1285u {vdd} 1285.002u 0)

* INPUT
* each step lands mid-ramp of the conversion before
vvin vin_source 0 pwl(0 0.0625 90.08u 0.0625 90.18u 0.4375 215.08u 0.4375 215.18u
+ 0.03 340.08u 0.03 340.18u 0.09 465.08u 0.09 465.18u 0.15 590.08u 0.15 590.18u 0.21
+ 715.08u 0.21 715.18u 0.27 840.08u 0.27 840.18u 0.33 965.08u 0.33 965.18u 0.39
+ 1090.08u 0.39 1090.18u 0.45)

.control
set num_threads=1
save v(done) v(codev) v(xdut.xcontrol.awake_l) v(xdut.xcore.vbn)
* steps of up to 100 ns, since the clock marks give a time point at every edge
tran 50n 1300u 0 100n
meas tran vbn_before_wake_v find v(xdut.xcore.vbn) at=9.9u
meas tran asleep_at when v(xdut.xcontrol.awake_l)=0.9 fall=1 td=20u
let sleep_again_us = asleep_at*1e6
echo "sleep_again_us = $&sleep_again_us"
linearize v(done) v(codev)
wrdata codes.txt v(done) v(codev)
.endc
.end
