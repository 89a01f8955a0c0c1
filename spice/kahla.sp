.subckt kahla VDDA VDDD VSS VREF VIN COMP SAMPLE_L RESET_L SLEEP_L PH1_L PH2_L

* LOGIC TO ANALOG BUFFERS ON VDDD
xbsample SAMPLE_L VSS VSS VDDD VDDD sample sky130_fd_sc_hd__buf_1
xbreset RESET_L VSS VSS VDDD VDDD reset sky130_fd_sc_hd__buf_1
xbsleep SLEEP_L VSS VSS VDDD VDDD sleep sky130_fd_sc_hd__buf_1
xbwake SLEEP_L VSS VSS VDDD VDDD wake sky130_fd_sc_hd__inv_1
xbph1 PH1_L VSS VSS VDDD VDDD ph1 sky130_fd_sc_hd__buf_1
xbph2 PH2_L VSS VSS VDDD VDDD ph2 sky130_fd_sc_hd__buf_1

* NEGATIVE RAIL AND GATE DRIVE
xshwake VDDA VDDD VSS vneg wake wake_neg level_shifter
xshph1 VDDA VDDD VSS vneg ph1 ph1_neg level_shifter
xshph2 VDDA VDDD VSS vneg ph2 ph2_neg level_shifter
xpump VDDA VSS VREF vneg ph1_neg ph2_neg pump

xcore VDDA VDDD VSS VREF VIN COMP sample reset sleep wake_neg kahla_core

* ESTIMATED WIRE LOADS
* about 0.15 fF/um of metal 2 to 4 over the routes of a 300 x 300 um macro
cw_sample sample VSS 15f
cw_reset reset VSS 20f
cw_sleep sleep VSS 40f
cw_wake wake VSS 5f
cw_ph1 ph1 VSS 5f
cw_ph2 ph2 VSS 5f
cw_wake_neg wake_neg VSS 45f
cw_ph1_neg ph1_neg VSS 10f
cw_ph2_neg ph2_neg VSS 10f
cw_vneg vneg VSS 30f
cw_comp COMP VSS 10f
cw_vin VIN VSS 10f
.ends

.subckt kahla_core VDDA VDDD VSS VREF VIN COMP SAMPLE RESET SLEEP WAKE_NEG

* BIAS AND RAMP
xbias VDDA VSS SLEEP WAKE_NEG vbp vbn vcas bias
xref VDDA VSS VREF SLEEP WAKE_NEG vbp vbn vg iref ramp_ref
xramp VDDA VSS vg RESET WAKE_NEG ramp vcas iref ramp

* SAMPLING AND COMPARISON
xsh VIN hold SAMPLE VSS sample_hold
xcomp VDDA VDDD VSS ramp hold COMP SLEEP WAKE_NEG vbp vbn comparator

* ESTIMATED WIRE LOADS
cw_vbp vbp VSS 30f
cw_vbn vbn VSS 30f
cw_vcas vcas VSS 15f
cw_vg vg VSS 15f
cw_iref iref VSS 10f
cw_ramp ramp VSS 15f
cw_hold hold VSS 10f
.ends
