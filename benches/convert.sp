KAHLA conversion of three DC inputs and the calibration pair

.include $ROOT/spice/kahla.sp
.include $ROOT/benches/include/kahla_logic.inc

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 100

* CLOCK, 2.56 MHz with 2 ns edges through 50 ohm
vclk clk_source 0 pulse(0 {vdd} 0 2n 2n 193.3125n 390.625n)
rclk clk_source clk 50
cclk clk 0 20f

* HOST PINS
* START rises between clock edges and stays high, so conversions run back to back from 25.0 us
vrst rst_source 0 pwl(0 0 0.5u 0 0.502u {vdd})
vwake wake_source 0 pwl(0 0 1u 0 1.002u {vdd})
vstart start_source 0 pwl(0 0 24.8u 0 24.802u {vdd})
rrst rst_source rst_n 1k
rwake wake_source wake 1k
rstart start_source start 1k
crst rst_n 0 20f
cwake wake 0 20f
cstart start 0 20f

* INPUT THROUGH 10 KOHM
* each step lands mid-ramp of the conversion before, so VIN is settled when sampling starts
vvin vin_source 0 pwl(0 0.0625 85u 0.0625 85.1u 0.010 210u 0.010 210.1u 0.250
+ 335u 0.250 335.1u 0.490 460u 0.490 460.1u 0.4375)
rvin vin_source vin 10k

xdut vdda vddd 0 vref vin comp sample_l reset_l sleep_l ph1_l ph2_l kahla

* CODE READOUT
bcode codev 0 v=(v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4)+32*v(code5)
+ +64*v(code6)+128*v(code7)+256*v(code8)+512*v(code9))/{vdd}

* ANALOG POWER OVER THE FIVE CONVERSIONS, VDDD APART
.meas tran ivdda avg i(vdda) from=25u to=650u
.meas tran ivref avg i(vref) from=25u to=650u
.meas tran ivddd avg i(vddd) from=25u to=650u
.meas tran active_power_uw param='-(ivdda*vdd + ivref*vref)*1e6'
.meas tran logic_power_uw param='-ivddd*vdd*1e6'

.control
set num_threads=1
save v(done) v(codev) i(vdda) i(vref) i(vddd) v(vin) v(xdut.ramp) v(xdut.hold) v(comp) v(ready)
tran 50n 652u

linearize v(done) v(codev)
wrdata codes.txt v(done) v(codev)
.endc
.end
