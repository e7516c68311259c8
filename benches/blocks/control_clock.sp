Arksense control: clock and precharge delays, input latches and Q drivers
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../spice/control.spice
.include ../../spice/timing.spice
.include ../../spice/decoder.spice
.include ../../spice/colmux.spice
.include ../../spice/array.spice
.param vdd=1.20
.temp 27
.options method=gear reltol=1e-4
* The operating point is found by source stepping after gmin stepping fails, so gmin stepping
* is skipped to keep its failure notes out of the log.
.options gminsteps=0

* supplies
VDD vdd 0 {vdd}
VSTIM vstim 0 {vdd}

* stimulus
* Three cycles of 8 ns with CLK high for 4 ns: a read of address 0, a write of D0 = 1 to
* address 1, and a trim strobe. The inputs of each next cycle change 2 ns into the high
* phase of the one before, while the latches must hold.
VCLK clk_in 0 pwl(0 0 1.0n 0 1.1n {vdd} 5.0n {vdd} 5.1n 0 9.0n 0 9.1n {vdd} 13.0n {vdd} 13.1n 0
+ 17.0n 0 17.1n {vdd} 21.0n {vdd} 21.1n 0)
VCE ce_in 0 {vdd}
VWE we_in 0 pwl(0 0 3.0n 0 3.1n {vdd} 11.0n {vdd} 11.1n 0)
VTRIM trim_in 0 pwl(0 0 11.0n 0 11.1n {vdd})
VA0 a0_in 0 pwl(0 0 3.0n 0 3.1n {vdd})
VD0 d0_in 0 pwl(0 0 3.0n 0 3.1n {vdd})
VSO so_in 0 pwl(0 0 3.0n 0 3.1n {vdd} 11.0n {vdd} 11.1n 0)
VLOW low_in 0 0
XCLK CLK clk_in vstim 0 sg13g2_buf_4
XCE CE ce_in vstim 0 sg13g2_buf_1
XWE WE we_in vstim 0 sg13g2_buf_1
XTRIM TRIM_EN trim_in vstim 0 sg13g2_buf_1
XA0 A0 a0_in vstim 0 sg13g2_buf_1
XD0 D0 d0_in vstim 0 sg13g2_buf_1
XSO SO0 so_in vstim 0 sg13g2_buf_1
XLOW low low_in vstim 0 sg13g2_buf_1

* control
xcontrol Q0 Q1 Q2 Q3 CKR CKT PCH_N SPCH_N AL0 AL1 AL2 AL3 AL4 AL5 DL0 DL1 DL2 DL3 WEL TRIML
+ CLK CE WE TRIM_EN A0 low low low low low D0 low low low SO0 low low low DWL vdd 0 control

* Q loads, 20 fF and a kit inverter each
CQ0 Q0 0 20f
CQ1 Q1 0 20f
CQ2 Q2 0 20f
CQ3 Q3 0 20f
XQ0 qload0 Q0 vdd 0 sg13g2_inv_1
XQ1 qload1 Q1 vdd 0 sg13g2_inv_1
XQ2 qload2 Q2 vdd 0 sg13g2_inv_1
XQ3 qload3 Q3 vdd 0 sg13g2_inv_1

* clock loads: timing with the dummy wordline it returns, decoder, column mux
xtiming SAE WLOFF DWL CKT WEL TRIML vdd 0 timing
xdecoder WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ CKR AL2 AL3 AL4 AL5 WLOFF vdd 0 decoder
xcolmux sa_p0 sa_p1 sa_p2 sa_p3 sa_n0 sa_n1 sa_n2 sa_n3
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ AL0 AL1 DL0 DL1 DL2 DL3 WEL CKR SAE SPCH_N vdd 0 colmux

* PCH_N load, the array's sixteen precharge and equalize cells
xp0 vdd vdd PCH_N vdd array_precharge
xp1 vdd vdd PCH_N vdd array_precharge
xp2 vdd vdd PCH_N vdd array_precharge
xp3 vdd vdd PCH_N vdd array_precharge
xp4 vdd vdd PCH_N vdd array_precharge
xp5 vdd vdd PCH_N vdd array_precharge
xp6 vdd vdd PCH_N vdd array_precharge
xp7 vdd vdd PCH_N vdd array_precharge
xp8 vdd vdd PCH_N vdd array_precharge
xp9 vdd vdd PCH_N vdd array_precharge
xp10 vdd vdd PCH_N vdd array_precharge
xp11 vdd vdd PCH_N vdd array_precharge
xp12 vdd vdd PCH_N vdd array_precharge
xp13 vdd vdd PCH_N vdd array_precharge
xp14 vdd vdd PCH_N vdd array_precharge
xp15 vdd vdd PCH_N vdd array_precharge

.control
set num_threads=1
save v(vdd) v(clk) v(ckr) v(ckt) v(pch_n) v(spch_n) v(dwl) v(so0) v(q0) v(al0) v(dl0) v(wel) v(triml)
tran 10p 24n

* set thresholds
let half = v(vdd)[0] / 2

* time the clocks and the precharge
meas tran to_ckr trig v(clk) val=$&half rise=1 targ v(ckr) val=$&half rise=1
meas tran to_ckt trig v(clk) val=$&half rise=1 targ v(ckt) val=$&half rise=1
meas tran release trig v(clk) val=$&half rise=1 targ v(pch_n) val=$&half rise=1
meas tran restore trig v(clk) val=$&half fall=1 targ v(pch_n) val=$&half fall=1
meas tran dwl_pch trig v(dwl) val=$&half fall=2 targ v(pch_n) val=$&half fall=2

* time the Q driver
meas tran q_rise trig v(so0) val=$&half rise=1 targ v(q0) val=$&half rise=1
meas tran q_fall trig v(so0) val=$&half fall=1 targ v(q0) val=$&half fall=1

* check the latches, holding in the read and capturing the write and the trim strobe
meas tran al0_read find v(al0) at=4.5n
meas tran dl0_read find v(dl0) at=4.5n
meas tran wel_read find v(wel) at=4.5n
meas tran al0_write find v(al0) at=12.5n
meas tran dl0_write find v(dl0) at=12.5n
meas tran wel_write find v(wel) at=12.5n
meas tran wel_trim find v(wel) at=20.5n
meas tran triml_trim find v(triml) at=20.5n
let wrong_latches = (al0_read gt half) + (dl0_read gt half) + (wel_read gt half)
let wrong_latches = wrong_latches + (al0_write lt half) + (dl0_write lt half) + (wel_write lt half)
let wrong_latches = wrong_latches + (wel_trim gt half) + (triml_trim lt half)

* check the trim strobe: CKT runs, CKR and PCH_N stay low
meas tran ckt_trim trig v(clk) val=$&half rise=3 targ v(ckt) val=$&half rise=3
meas tran ckr_peak max v(ckr) from=16.5n to=23n
meas tran pch_peak max v(pch_n) from=16.5n to=23n

* report figures
let clk_to_ckr_ns = to_ckr * 1e9
let clk_to_ckt_ns = to_ckt * 1e9
let clk_to_precharge_off_ns = release * 1e9
let clk_to_precharge_on_ns = restore * 1e9
let dwl_to_precharge_on_ns = dwl_pch * 1e9
let so_to_q_rise_ns = q_rise * 1e9
let so_to_q_fall_ns = q_fall * 1e9
let trim_clk_to_ckt_ns = ckt_trim * 1e9
let trim_ckr_peak_mv = ckr_peak * 1e3
let trim_pch_peak_mv = pch_peak * 1e3
print clk_to_ckr_ns clk_to_ckt_ns clk_to_precharge_off_ns clk_to_precharge_on_ns dwl_to_precharge_on_ns
print so_to_q_rise_ns so_to_q_fall_ns wrong_latches
print trim_clk_to_ckt_ns trim_ckr_peak_mv trim_pch_peak_mv
.endc
.end
