* ramp_ref loop gain, broken at VG between the amplifier output and the ramp mirror gates

* SUPPLIES AND CONTROLS
vdd vdda 0 {vdd}
vrf vref_src 0 {vref}
rrf vref_src vref 1k
vwk wake_neg 0 {vdd}
vsl sleep 0 0
vaw awake 0 {vdd}
vrs reset 0 0

* VOLTAGE INJECTION COPY
xbv vdda 0 sleep awake wake_neg vbpv vbnv vcasv vstkv bias
xwbv vdda 0 bias_wells
vamp vampv 0 {vdd}
xav vampv 0 vref sleep awake wake_neg vbpv vbnv vstkv vgxv irefv cs_av ramp_ref
xwav vampv 0 cs_av ramp_ref_wells
vinj vgyv vgxv dc 0 ac 1
virf irefr irefv 0
xrv vdda 0 vgyv reset wake_neg vstkv rampv vcasv irefr ramp
cwv vgxv 0 5f
clv rampv 0 30f

* CURRENT INJECTION COPY
xbi vdda 0 sleep awake wake_neg vbpi vbni vcasi vstki bias
xwbi vdda 0 bias_wells
xai vdda 0 vref sleep awake wake_neg vbpi vbni vstki vgxi irefi cs_ai ramp_ref
xwai vdda 0 cs_ai ramp_ref_wells
vmeas vgxi vgyi dc 0
iinj 0 vgyi dc 0 ac 1
xri vdda 0 vgyi reset wake_neg vstki rampi vcasi irefi ramp
cwi vgxi 0 5f
cli rampi 0 30f

.control
set num_threads=1
op
let vg_v = v(vgxv)
let iref_ua = 1e6*i(virf)
let amp_ua = -1e6*i(vamp)
echo "vg_v = $&vg_v"
echo "iref_ua = $&iref_ua"
echo "amp_supply_ua = $&amp_ua"
ac dec 40 10 100meg
let tv = -v(vgxv)/v(vgyv)
let ti = -i(vmeas)/(i(vmeas)+1)
let tl = (tv*ti-1)/(tv+ti+2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac dc_gain_db find tdb at=10
meas ac dc_phase find tph at=10
meas ac ugf_hz when tdb=0 fall=1
meas ac ph_ugf find tph when tdb=0 fall=1
let pm = 180 + ph_ugf
echo "phase_margin_deg = $&pm"
.endc
.end
