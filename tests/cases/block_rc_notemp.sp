RC step with a known time constant of 1 ns (no temperature line of its own)
.lib cornerMOSlv.lib mos_tt
.param vdd=1.20
Vin in 0 pwl(0 0 1n 0 1.001n 1)
R1 in out 10k
C1 out 0 100f
.control
set num_threads=1
tran 10p 6n
meas tran tau_s trig v(in) val=0.5 rise=1 targ v(out) val=0.632 rise=1
let tau_ns = tau_s * 1e9
print tau_ns
.endc
.end
