.subckt sample_hold VIN HOLD SAMPLE VSS
xsw VIN SAMPLE HOLD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 15 pF, so the input pair's gate charge gives a gain error near 1.5%
xch HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=87 l=87
.ends
