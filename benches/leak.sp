KAHLA gated-core leakage, gates on the pumped VNEG against the same core with gates at 0 V

.include $ROOT/spice/kahla.sp

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 100

* CLOCK AND HOST PINS
* The macro is reset into sleep and stays there, with its pump refreshed by its own logic.
.include $ROOT/benches/include/clock.inc
vrst rst_source 0 pwl(0 0 0.5u 0 0.502u {vdd})
rrst rst_source rst_n 1k
vwake wake 0 0
vstart start 0 0

* MACRO ASLEEP
* The control part and the gated core are the macro's own. The core has its supply and
* reference taken apart so that its current can be read alone.
.ic v(xcontrol.vneg)=-0.24
xcontrol vdda vddd vddd 0 vref clk rst_n wake start comp
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done ovr ready
+ sample reset sleep awake wake_neg kahla_control
vcore_a core_a 0 {vdd}
vcore_r core_r_source 0 {vref}
rcore_r core_r_source core_r 100
vvin vin_source 0 0.25
rvin vin_source vin 10k
xgated core_a vddd 0 core_r vin comp sample reset sleep awake wake_neg kahla_core
cw_wake_neg wake_neg 0 45f

* SAME CORE WITH ITS GATED LINE AT 0 V
vopen_a open_a 0 {vdd}
vopen_r open_r_source 0 {vref}
ropen_r open_r_source open_r 100
rvin_open vin_source vin_open 10k
xopen open_a vddd 0 open_r vin_open comp_open sample reset sleep awake 0 kahla_core
ccomp_open comp_open 0 10f

.control
set num_threads=1
save i(vcore_a) i(vcore_r) i(vopen_a) i(vopen_r) v(xcontrol.vneg) v(wake_neg) v(xcontrol.ph1_l)
tran 100n 520u

* two whole refresh periods once the fast refresh has ended
meas tran t_first when v(xcontrol.ph1_l)=0.9 rise=1 td=200u
meas tran t_last when v(xcontrol.ph1_l)=0.9 rise=3 td=200u
meas tran ia_gated avg i(vcore_a) from=t_first to=t_last
meas tran ir_gated avg i(vcore_r) from=t_first to=t_last
meas tran ia_open avg i(vopen_a) from=t_first to=t_last
meas tran ir_open avg i(vopen_r) from=t_first to=t_last
meas tran vneg_v avg v(xcontrol.vneg) from=t_first to=t_last
meas tran t_middle when v(xcontrol.ph1_l)=0.9 rise=2 td=200u
meas tran ia_first avg i(vcore_a) from=t_first to=t_middle
meas tran ia_second avg i(vcore_a) from=t_middle to=t_last
meas tran gate_line_v avg v(wake_neg) from=t_first to=t_last
let gated_pa = -(ia_gated + ir_gated)*1e12
let open_pa = -(ia_open + ir_open)*1e12
let ratio = open_pa/gated_pa
* the gated current of each period, to show that it has settled
let gated_first_pa = -ia_first*1e12
let gated_second_pa = -ia_second*1e12
echo "core_gated_pa = $&gated_pa"
echo "core_gated_first_period_pa = $&gated_first_pa"
echo "core_gated_second_period_pa = $&gated_second_pa"
echo "core_open_pa = $&open_pa"
echo "gate_line_v = $&gate_line_v"
echo "vneg_v = $&vneg_v"
echo "ratio = $&ratio"
.endc
.end
