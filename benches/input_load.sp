* sense_core input load at codes 0, +31 and -31, slices in reset, from a small signal at 10 MHz
* Six copies of the core: for each code, one with the small signal on slice 0's INP and one on its INN.
* Every slice of a copy takes the same code; the other inputs sit at the same level with no signal.
* benches/input_load.py turns the six loads into the largest spread over the codes.

* supplies and levels
VDD vdd 0 {vdd}
VIN vin 0 {vdd-0.05} $ an input 50 mV into a read

* code 0, signal on INP of slice 0
Vpc0 apc0 0 {vdd-0.05} ac 1
Xpc0 sopc00 sopc01 sopc02 sopc03 apc0 vin vin vin vin vin vin vin 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd 0 sense_core

* code 0, signal on INN of slice 0
Vnc0 anc0 0 {vdd-0.05} ac 1
Xnc0 sonc00 sonc01 sonc02 sonc03 vin vin vin vin anc0 vin vin vin 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd 0 sense_core

* code +31, signal on INP of slice 0
Vpp31 app31 0 {vdd-0.05} ac 1
Xpp31 sopp310 sopp311 sopp312 sopp313 app31 vin vin vin vin vin vin vin 0
+ vdd vdd vdd vdd vdd 0 vdd vdd vdd vdd vdd 0 vdd vdd vdd vdd vdd 0 vdd vdd vdd vdd vdd 0
+ vdd 0 sense_core

* code +31, signal on INN of slice 0
Vnp31 anp31 0 {vdd-0.05} ac 1
Xnp31 sonp310 sonp311 sonp312 sonp313 vin vin vin vin anp31 vin vin vin 0
+ vdd vdd vdd vdd vdd 0 vdd vdd vdd vdd vdd 0 vdd vdd vdd vdd vdd 0 vdd vdd vdd vdd vdd 0
+ vdd 0 sense_core

* code -31, signal on INP of slice 0
Vpm31 apm31 0 {vdd-0.05} ac 1
Xpm31 sopm310 sopm311 sopm312 sopm313 apm31 vin vin vin vin vin vin vin 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 sense_core

* code -31, signal on INN of slice 0
Vnm31 anm31 0 {vdd-0.05} ac 1
Xnm31 sonm310 sonm311 sonm312 sonm313 vin vin vin vin anm31 vin vin vin 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 sense_core

.control
set num_threads=1
ac lin 1 10meg 10meg
* the source's current is -j w C for a load C
let w = 2 * 3.14159265358979 * 10e6
let load_inp_c0_ff = -imag(i(vpc0)) / w * 1e15
let load_inn_c0_ff = -imag(i(vnc0)) / w * 1e15
let load_inp_p31_ff = -imag(i(vpp31)) / w * 1e15
let load_inn_p31_ff = -imag(i(vnp31)) / w * 1e15
let load_inp_m31_ff = -imag(i(vpm31)) / w * 1e15
let load_inn_m31_ff = -imag(i(vnm31)) / w * 1e15
print load_inp_c0_ff load_inn_c0_ff load_inp_p31_ff load_inn_p31_ff load_inp_m31_ff load_inn_m31_ff
.endc
.end
