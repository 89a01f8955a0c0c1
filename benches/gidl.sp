gated nfet_01v8 drain current against gate voltage

* The footer device of every branch, with its drain at the full supply as the worst case.
.param wg=1 lg=0.15
.option gmin=1e-15
vdd vdd 0 {vdd}
vg g 0 0
xg vdd g 0 0 sky130_fd_pr__nfet_01v8 w={wg} l={lg} ad={0.29*wg} as={0.29*wg} pd={2*(wg+0.29)} ps={2*(wg+0.29)}

.control
set num_threads=1
dc vg -0.6 0.4 0.005
let id_pa = -i(vdd)*1e12

* floor from the deepest gate bias, where only the drain junction conducts
let floor_pa = id_pa[0]
let knee_pa = 2*floor_pa
meas dc vg_floor_v when id_pa=knee_pa cross=1
meas dc id_vneg_pa find id_pa at=-0.25
meas dc id_0v_pa find id_pa at=0
let ratio = id_0v_pa/id_vneg_pa
echo "floor_pa = $&floor_pa"
echo "id_vneg_pa = $&id_vneg_pa"
echo "id_0v_pa = $&id_0v_pa"
echo "vg_floor_v = $&vg_floor_v"
echo "device_ratio = $&ratio"
wrdata gidl_sweep.txt id_pa
.endc
.end
