KAHLA conversion started 20.0 us after wake, against the settled code

.include $ROOT/benches/include/kahla_bench.inc

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* The operating point is taken with every logic output low, which is the logic's reset state,
* so the macro starts in a settled sleep with the reservoir charged. It wakes at 10.0 us and
* gets START at exactly 30.0 us. START then stays high for the calibration pair and the
* settled code.
.ic v(xdut.xcontrol.vneg)=-0.23
vrst rst_source 0 pwl(0 0 0.5u 0 0.502u {vdd})
vwake wake_source 0 pwl(0 0 10u 0 10.002u {vdd})
vstart start_source 0 pwl(0 0 30u 0 30.002u {vdd})

* INPUT
vvin vin_source 0 pwl(0 0.250 90u 0.250 90.1u 0.0625 215u 0.0625 215.1u 0.4375
+ 340u 0.4375 340.1u 0.250)

.control
set num_threads=1
save v(done) v(codev) v(ready) v(xdut.xcore.vbn) v(xdut.wake_neg)
* steps of up to 100 ns, since the clock marks give a time point at every edge
tran 50n 532u 0 100n

* sleep levels just before the wake
meas tran vbn_before_wake_v find v(xdut.xcore.vbn) at=9.9u
meas tran gate_line_before_wake_v find v(xdut.wake_neg) at=9.9u
meas tran ready_at when v(ready)=0.9 rise=1
let ready_after_wake_us = (ready_at - 10u)*1e6
echo "ready_after_wake_us = $&ready_after_wake_us"
linearize v(done) v(codev)
wrdata codes.txt v(done) v(codev)
.endc
.end
