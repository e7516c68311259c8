Kit resistor deck with two resistor corner lines
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.20
.temp 27

* rppd 1 um by 10 um from a 1 V source
VR top 0 1
XR top 0 0 rppd w=1e-6 l=10e-6

* MIM 10 um by 10 um charged at 1 V/ns
VC plate 0 pwl(0 0 1n 1)
XC plate 0 cap_cmim w=10e-6 l=10e-6

.control
set num_threads=1
tran 10p 1n
meas tran current_r find i(vr) at=0.5n
meas tran current_c find i(vc) at=0.5n
let r_kohm = -1 / current_r / 1e3
let c_ff = -current_c / 1e9 * 1e15
print r_kohm c_ff
.endc
.end
