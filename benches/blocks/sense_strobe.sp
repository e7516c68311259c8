Arksense sense core: strobes at codes 0, +31 and -31 with a small input difference of each sign
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../spice/colmux.spice
.include ../../spice/sense_core.spice
.param vdd=1.20
.param half_mv=2.5
.options method=gear reltol=1e-4

* supplies
VDD vdd 0 {vdd}
VSTIM vstim 0 {vdd}

* strobes
* Six strobes of 5 ns, SAE high from 2 to 4 ns of each and the input precharge released 1 ns
* before it. Codes and differences change at 4.3 ns of a cycle, while the slices are in reset.
*   strobe      1    2    3    4    5    6
*   code        0    0  +31  -31  +31  -31
*   difference +5   -5   -5   +5   +5   -5 mV
*   SO          1    0    1    0    1    0
* Every strobe toggles SO, so a decision that does not come shows as a missing edge.
VSAE sae_in 0 pulse(0 {vdd} 2.0n 0.1n 0.1n 1.9n 5n)
VPCH pch_in 0 pulse(0 {vdd} 1.0n 0.1n 0.1n 3.1n 5n)
VMAG mag_in 0 pwl(0 0 9.3n 0 9.4n {vdd})
VSIGN sign_in 0 pwl(0 0 14.3n 0 14.4n {vdd} 19.3n {vdd} 19.4n 0 24.3n 0 24.4n {vdd})
VP sp 0 pwl(0 {vdd+half_mv/1000} 4.3n {vdd+half_mv/1000} 4.4n {vdd-half_mv/1000}
+ 14.3n {vdd-half_mv/1000} 14.4n {vdd+half_mv/1000} 24.3n {vdd+half_mv/1000} 24.4n {vdd-half_mv/1000})
VN sn 0 pwl(0 {vdd-half_mv/1000} 4.3n {vdd-half_mv/1000} 4.4n {vdd+half_mv/1000}
+ 14.3n {vdd+half_mv/1000} 14.4n {vdd-half_mv/1000} 24.3n {vdd-half_mv/1000} 24.4n {vdd+half_mv/1000})
VLOW low_in 0 0
XSAE SAE sae_in vstim 0 sg13g2_buf_4
XPCH pch_n pch_in vstim 0 sg13g2_buf_1
XMAG mag mag_in vstim 0 sg13g2_buf_4
XSIGN sign sign_in vstim 0 sg13g2_buf_4 $ the sign pins of four slices, 11 um of gate each
XLOW low low_in vstim 0 sg13g2_buf_1

* bitlines of the selected columns, through a source impedance
RB0 sp bl0 10k
RBB0 sn blb0 10k
RB4 sp bl4 10k
RBB4 sn blb4 10k
RB8 sp bl8 10k
RBB8 sn blb8 10k
RB12 sp bl12 10k
RBB12 sn blb12 10k
CB0 bl0 0 8f
CBB0 blb0 0 8f
CB4 bl4 0 8f
CBB4 blb4 0 8f
CB8 bl8 0 8f
CBB8 blb8 0 8f
CB12 bl12 0 8f
CBB12 blb12 0 8f

* mux, sense core and the control inputs that SO drives
xcolmux sa_p0 sa_p1 sa_p2 sa_p3 sa_n0 sa_n1 sa_n2 sa_n3
+ bl0 vdd vdd vdd bl4 vdd vdd vdd bl8 vdd vdd vdd bl12 vdd vdd vdd
+ blb0 vdd vdd vdd blb4 vdd vdd vdd blb8 vdd vdd vdd blb12 vdd vdd vdd
+ low low low low low low low low SAE pch_n vdd 0 colmux
xsense so0 so1 so2 so3 sa_p0 sa_p1 sa_p2 sa_p3 sa_n0 sa_n1 sa_n2 sa_n3 SAE
+ mag mag mag mag mag sign mag mag mag mag mag sign mag mag mag mag mag sign mag mag mag mag mag sign
+ vdd 0 sense_core
XQ0 qload0 so0 vdd 0 sg13g2_inv_1
XQ1 qload1 so1 vdd 0 sg13g2_inv_1
XQ2 qload2 so2 vdd 0 sg13g2_inv_1
XQ3 qload3 so3 vdd 0 sg13g2_inv_1
CQ0 so0 0 4f $ wire estimate, 20 um
CQ1 so1 0 4f
CQ2 so2 0 4f
CQ3 so3 0 4f

* SR latches start at 0
.ic v(xsense.x0.q)=0 v(xsense.x0.qb)={vdd} v(xsense.x1.q)=0 v(xsense.x1.qb)={vdd}
+ v(xsense.x2.q)=0 v(xsense.x2.qb)={vdd} v(xsense.x3.q)=0 v(xsense.x3.qb)={vdd}

.control
set num_threads=1
save v(vdd) v(sae) v(sa_p0) v(sa_n0) v(so0) v(so1) v(so2) v(so3)
+ v(xsense.x0.outp) v(xsense.x0.outn) v(xsense.x3.outp) v(xsense.x3.outn)
tran 10p 30n

* set thresholds
let half = v(vdd)[0] / 2
let latch0 = abs(v(xsense.x0.outp) - v(xsense.x0.outn))
let latch3 = abs(v(xsense.x3.outp) - v(xsense.x3.outn))

* judge each strobe
let wrong_decisions = 0
let decide_ns = 0
let output_ns = 0
let input_min_mv = 1e3
let k = 1
while k le 6
  let expect = k - 2 * floor(k / 2)
  let sample = (5 * k - 1.1) * 1e-9
  meas tran so0_k find v(so0) at=$&sample
  meas tran so1_k find v(so1) at=$&sample
  meas tran so2_k find v(so2) at=$&sample
  meas tran so3_k find v(so3) at=$&sample
  let wrong_decisions = wrong_decisions + ((so0_k gt half) ne expect) + ((so1_k gt half) ne expect)
  let wrong_decisions = wrong_decisions + ((so2_k gt half) ne expect) + ((so3_k gt half) ne expect)

  * time the latch and SO of the end slices
  meas tran tsae when v(sae)=$&half rise=$&k
  meas tran latch0_k trig v(sae) val=$&half rise=$&k targ latch0 val=$&half rise=$&k
  meas tran latch3_k trig v(sae) val=$&half rise=$&k targ latch3 val=$&half rise=$&k
  * a wrong decision leaves SO where it was, so its edge may be missing: the time then stays 0
  let so0_t = 0
  let so3_t = 0
  meas tran so0_t trig v(sae) val=$&half rise=$&k targ v(so0) val=$&half cross=$&k
  meas tran so3_t trig v(sae) val=$&half rise=$&k targ v(so3) val=$&half cross=$&k
  meas tran inp_k find v(sa_p0) at=$&tsae
  meas tran inn_k find v(sa_n0) at=$&tsae
  if latch0_k * 1e9 gt decide_ns
    let decide_ns = latch0_k * 1e9
  end
  if latch3_k * 1e9 gt decide_ns
    let decide_ns = latch3_k * 1e9
  end
  if so0_t * 1e9 gt output_ns
    let output_ns = so0_t * 1e9
  end
  if so3_t * 1e9 gt output_ns
    let output_ns = so3_t * 1e9
  end
  if abs(inp_k - inn_k) * 1e3 lt input_min_mv
    let input_min_mv = abs(inp_k - inn_k) * 1e3
  end
  let k = k + 1
end

* report figures
* decide_ns runs from SAE to the latch outputs apart by VDD/2, output_ns from SAE to SO at VDD/2.
print wrong_decisions decide_ns output_ns input_min_mv
.endc
.end
