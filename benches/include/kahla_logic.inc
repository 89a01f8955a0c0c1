* CONTROL LOGIC IN ICARUS
* Bridges on CLK, RST_N, WAKE, START and COMP use one threshold, because a gap between
* in_low and in_high makes each edge pass through X, which Verilog counts as an extra edge.
alogic_in [clk rst_n wake start comp] [dclk drst_n dwake dstart dcomp] kahla_logic_in
.model kahla_logic_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12

actrl [dclk drst_n dwake dstart dcomp]
+ [dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+ ddone dovr dready dsample dreset dsleep dph1 dph2] kahla_ctrl_model
.model kahla_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kahla_ctrl.vvp"]

* LOGIC OUTPUTS
* analog controls feed the macro's kit buffers; the host outputs feed the bench's readout
alogic_out [dsample dreset dsleep dph1 dph2] [sample_l reset_l sleep_l ph1_l ph2_l] kahla_logic_out
alogic_host [dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 ddone dovr dready]
+ [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done ovr ready] kahla_logic_out
.model kahla_logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1e-9 t_fall=1e-9
