.subckt kahla VDDA VDDD VSS VREF VIN CLK RST_N WAKE START
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE OVR READY
xcontrol VDDA VDDD vddd_analog VSS VREF CLK RST_N WAKE START comp
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE OVR READY
+ sample reset sleep awake wake_neg kahla_control
xcore VDDA vddd_analog VSS VREF VIN comp sample reset sleep awake wake_neg kahla_core

* ANALOG SHARE OF VDDD
* The analog blocks take VDDD through their own branch, so that their sleep current can be
* counted apart from the control logic's. The source is a 0 V meter.
vanalog_vddd VDDD vddd_analog 0

* ESTIMATED WIRE LOADS
* about 0.15 fF/um of metal 2 to 4 over the routes of a 300 x 300 um macro
cw_sample sample VSS 15f
cw_reset reset VSS 20f
cw_sleep sleep VSS 40f
cw_awake awake VSS 5f
cw_wake_neg wake_neg VSS 45f
cw_comp comp VSS 10f
cw_vin VIN VSS 10f
.ends

* LOGIC, NEGATIVE RAIL AND GATE DRIVE
.subckt kahla_control VDDA VDDD VDDD_ANALOG VSS VREF CLK RST_N WAKE START COMP
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE OVR READY
+ SAMPLE RESET SLEEP AWAKE WAKE_NEG

* CONTROL LOGIC IN ICARUS
* Bridges on the logic inputs use one threshold, because a gap between in_low and in_high
* makes each edge pass through X, which Verilog counts as an extra edge.
alogic_in [CLK RST_N WAKE START COMP] [dclk drst_n dwake dstart dcomp] kahla_logic_in
.model kahla_logic_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12
actrl [dclk drst_n dwake dstart dcomp]
+ [dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+ ddone dovr dready dsample dreset_n dawake dph1 dph2] kahla_ctrl_model
.model kahla_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kahla_ctrl.vvp"]
alogic_out [dsample dreset_n dawake dph1 dph2] [sample_l reset_n_l awake_l ph1_l ph2_l] kahla_logic_out
alogic_host [dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 ddone dovr dready]
+ [CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE OVR READY] kahla_logic_out
.model kahla_logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1e-9 t_fall=1e-9

* LOGIC TO ANALOG BUFFERS ON VDDD
* The logic's outputs are all low in reset, so RESET and SLEEP come through inverters.
xbsample sample_l VSS VSS VDDD VDDD SAMPLE sky130_fd_sc_hd__buf_1
xbreset reset_n_l VSS VSS VDDD VDDD RESET sky130_fd_sc_hd__inv_1
xbsleep awake_l VSS VSS VDDD VDDD SLEEP sky130_fd_sc_hd__inv_1
xbwake awake_l VSS VSS VDDD VDDD AWAKE sky130_fd_sc_hd__buf_1
xbph1 ph1_l VSS VSS VDDD VDDD ph1 sky130_fd_sc_hd__buf_1
xbph2 ph2_l VSS VSS VDDD VDDD ph2 sky130_fd_sc_hd__buf_1

* NEGATIVE RAIL AND GATE DRIVE
xshwake VDDA VDDD_ANALOG VSS vneg AWAKE WAKE_NEG level_shifter
xwshwake VDDA VDDD_ANALOG VSS vneg level_shifter_wells
xpump VDDA VDDD_ANALOG VSS VREF vneg ph1 ph2 pump
xwpump VDDA VDDD_ANALOG VSS vneg pump_wells

* ESTIMATED WIRE LOADS
cw_ph1 ph1 VSS 5f
cw_ph2 ph2 VSS 5f
cw_vneg vneg VSS 30f
.ends

.subckt kahla_core VDDA VDDD VSS VREF VIN COMP SAMPLE RESET SLEEP AWAKE WAKE_NEG

* BIAS AND RAMP
xbias VDDA VSS SLEEP AWAKE WAKE_NEG vbp vbn vcas vstk bias
xwbias VDDA VSS bias_wells
xref VDDA VSS VREF SLEEP AWAKE WAKE_NEG vbp vbn vstk vg iref ref_cs ramp_ref
xwref VDDA VSS ref_cs ramp_ref_wells
xramp VDDA VSS vg RESET WAKE_NEG vstk ramp vcas iref ramp

* SAMPLING AND COMPARISON
xsh VIN hold SAMPLE VSS sample_hold
xcomp VDDA VDDD VSS ramp hold COMP RESET SLEEP AWAKE WAKE_NEG vstk vbp vbn comp_cs comparator

* WELL JUNCTIONS OF THE DRAWN CELLS
xwells VDDA VDDD VSS comp_cs core_wells

* ESTIMATED WIRE LOADS
cw_vbp vbp VSS 30f
cw_vbn vbn VSS 30f
cw_vcas vcas VSS 15f
cw_vg vg VSS 15f
cw_iref iref VSS 10f
cw_ramp ramp VSS 15f
cw_hold hold VSS 10f
cw_vstk vstk VSS 20f
.ends
