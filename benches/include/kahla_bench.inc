* MACRO UNDER TEST
* A deck that includes this drives vdda, vddd, rst_source, wake_source, start_source and
* vin_source, and reads v(done), v(codev), v(ready) and the supply currents.
.include $ROOT/spice/kahla.sp

* REFERENCE
vref vref_source 0 {vref}
rref vref_source vref 100

.include $ROOT/benches/include/clock.inc

* HOST PINS THROUGH 1 KOHM
rrst rst_source rst_n 1k
rwake wake_source wake 1k
rstart start_source start 1k
crst rst_n 0 20f
cwake wake 0 20f
cstart start 0 20f

* INPUT THROUGH 10 KOHM
rvin vin_source vin 10k

xdut vdda vddd 0 vref vin clk rst_n wake start
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done ovr ready kahla

* HOST LOADS
cdone done 0 10f
covr ovr 0 10f
cready ready 0 10f

* CODE READOUT
bcode codev 0 v=(v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4)+32*v(code5)
+ +64*v(code6)+128*v(code7)+256*v(code8)+512*v(code9))/{vdd}
