KAHLA gated-core leakage with the gated gates at VNEG and at 0 V

.include $ROOT/spice/kahla.sp

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 100
vvin vin_source 0 0.25
rvin vin_source vin 10k

* SLEEP CONTROLS FROM KIT BUFFERS
vlogic_high logic_high 0 {vdd}
xbsleep logic_high 0 0 vddd vddd sleep sky130_fd_sc_hd__buf_1
xbreset logic_high 0 0 vddd vddd reset sky130_fd_sc_hd__buf_1
xbsample 0 0 0 vddd vddd sample sky130_fd_sc_hd__buf_1

* GATED GATE LINE
* driven here in place of the level shifter, first at the nominal VNEG, then at 0 V
vgate gate_source 0 -0.25
rgate gate_source wake_neg 10k

xcore vdda vddd 0 vref vin comp sample reset sleep wake_neg kahla_core

.control
set num_threads=1
save i(vdda) i(vref)
tran 100n 60u
meas tran ia_neg avg i(vdda) from=30u to=60u
meas tran iref_neg avg i(vref) from=30u to=60u
alter vgate dc=0
tran 100n 60u
meas tran ia_zero avg i(vdda) from=30u to=60u
meas tran iref_zero avg i(vref) from=30u to=60u
let gated_pa = -(tran1.ia_neg + tran1.iref_neg)*1e12
let open_pa = -(ia_zero + iref_zero)*1e12
let ratio = open_pa/gated_pa
echo "core_gated_pa = $&gated_pa"
echo "core_open_pa = $&open_pa"
echo "ratio = $&ratio"
.endc
.end
