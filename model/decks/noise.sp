KAHLA model characterisation: noise of the ramp source and of the comparator from .noise

* The leakage that sets gmin=1e-15 elsewhere does not matter here, and the default gmin
* lets each operating point converge without stepping.
.option gmin=1e-12

* SUPPLIES, AWAKE
vdda VDDA 0 {vdd}
vddd VDDD 0 {vdd}
vslp SLEEP 0 0
vaw AWAKE 0 {vdd}
vwk WAKE_NEG 0 {vdd}
vrf vref_src 0 {vref} ac 1
rrf vref_src VREF 100

* RAMP SOURCE INTO A HELD NODE
* hsense turns the ramp current into a voltage, 1 V per A
xbr VDDA 0 SLEEP AWAKE WAKE_NEG vbpr vbnr vcasr vstkr bias
xwbr VDDA 0 bias_wells
xar VDDA 0 VREF SLEEP AWAKE WAKE_NEG vbpr vbnr vstkr vgr irefr cs_ar ramp_ref
xwar VDDA 0 cs_ar ramp_ref_wells
xrr VDDA 0 vgr 0 WAKE_NEG vstkr rampr vcasr irefr ramp
vheld rampr 0 0.25
hsense isense 0 vheld 1

* COMPARATOR AT ITS TRIP POINT
xbc VDDA 0 SLEEP AWAKE WAKE_NEG vbpc vbnc vcasc vstkc bias
xwbc VDDA 0 bias_wells
vhold HOLD 0 0.25
vramp RAMP 0 0.25 ac 1
xdut VDDA VDDD 0 RAMP HOLD COMP 0 SLEEP AWAKE WAKE_NEG vstkc vbpc vbnc CS comparator
xwells VDDA VDDD 0 CS core_wells
xload COMP 0 0 VDDD VDDD COMP_BUF sky130_fd_sc_hd__buf_1

.control
set num_threads=1

* RAMP CURRENT AGAINST RAMP VOLTAGE
dc vheld 0 0.6 0.01
wrdata ramp_iv.txt i(vheld)

* RAMP CURRENT NOISE AT MID-SCALE
alter vheld dc = 0.25
noise v(isense) vrf dec 10 1 1e8
setplot noise1
wrdata ramp_noise.txt onoise_spectrum

* COMPARATOR NOISE AT ITS INPUT, THROUGH THE FOLD NODES
noise v(xdut.d2, xdut.d1) vramp dec 10 1 1e8
setplot noise3
wrdata comparator_noise.txt onoise_spectrum inoise_spectrum
.endc
.end
