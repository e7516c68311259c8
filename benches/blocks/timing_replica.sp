Arksense replica timing: wordline to SAE, wordline end, write and trim cycles
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../spice/timing.spice
.include ../../spice/decoder.spice
.include ../../spice/colmux.spice
.include ../../spice/sense_core.spice
.param vdd=1.20
.temp 27
.options method=gear reltol=1e-4
* At ss_hot the operating point is found by source stepping after gmin stepping fails, so gmin
* stepping is skipped to keep its failure notes out of the log.
.options gminsteps=0

* supplies
VDD vdd 0 {vdd}
VSTIM vstim 0 {vdd}

* stimulus
* Three cycles of 8 ns, CKT high for 4 ns in each: a read, a write (WEL high) and a trim
* strobe (TRIML high). WEL and TRIML change only while CKT is low.
VCKT ckt_in 0 pwl(0 0 1.0n 0 1.1n {vdd} 5.0n {vdd} 5.1n 0 9.0n 0 9.1n {vdd} 13.0n {vdd} 13.1n 0
+ 17.0n 0 17.1n {vdd} 21.0n {vdd} 21.1n 0)
VWEL wel_in 0 pwl(0 0 6.5n 0 6.6n {vdd} 14.5n {vdd} 14.6n 0)
VTRIM triml_in 0 pwl(0 0 14.5n 0 14.6n {vdd})
VLOW low_in 0 0
XCKT CKT ckt_in vstim 0 sg13g2_buf_4
XWEL WEL wel_in vstim 0 sg13g2_buf_1
XTRIM TRIML triml_in vstim 0 sg13g2_buf_1
XLOW low low_in vstim 0 sg13g2_buf_1

* replica timing
xtiming SAE WLOFF DWL CKT WEL TRIML vdd 0 timing

* WLOFF load, the decoder's sixteen NOR gates, rows idle
xdecoder WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ low low low low low WLOFF vdd 0 decoder

* SAE load, the column mux and the sense core
* Column 0 of each group carries a 10 mV difference through a source impedance, so the slices
* resolve at once rather than sit at their balance point.
VP sp 0 {vdd+0.005}
VN sn 0 {vdd-0.005}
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
xcolmux sa_p0 sa_p1 sa_p2 sa_p3 sa_n0 sa_n1 sa_n2 sa_n3
+ bl0 vdd vdd vdd bl4 vdd vdd vdd bl8 vdd vdd vdd bl12 vdd vdd vdd
+ blb0 vdd vdd vdd blb4 vdd vdd vdd blb8 vdd vdd vdd blb12 vdd vdd vdd
+ low low low low low low WEL low SAE CKT vdd 0 colmux
xsense so0 so1 so2 so3 sa_p0 sa_p1 sa_p2 sa_p3 sa_n0 sa_n1 sa_n2 sa_n3 SAE
+ low low low low low low low low low low low low low low low low low low low low low low low low vdd 0 sense_core

* SR latches start at 0
* Without a start state the operating point can leave them balanced at mid-supply.
.ic v(xsense.x0.q)=0 v(xsense.x0.qb)={vdd} v(xsense.x1.q)=0 v(xsense.x1.qb)={vdd}
+ v(xsense.x2.q)=0 v(xsense.x2.qb)={vdd} v(xsense.x3.q)=0 v(xsense.x3.qb)={vdd}

.control
set num_threads=1
save v(ckt) v(sae) v(wloff) v(dwl) v(xtiming.rwl) v(xtiming.rbl) v(vdd)
tran 10p 23n

* set thresholds
let half = v(vdd)[0] / 2
let tenth = v(vdd)[0] / 10

* time the read
meas tran rwl trig v(ckt) val=$&half rise=1 targ v(xtiming.rwl) val=$&half rise=1
meas tran rwl_sae trig v(xtiming.rwl) val=$&half rise=1 targ v(sae) val=$&half rise=1
meas tran dwl_sae trig v(dwl) val=$&half rise=1 targ v(sae) val=$&half rise=1
meas tran sae_wloff trig v(sae) val=$&half rise=1 targ v(wloff) val=$&half rise=1
meas tran wloff_dwl trig v(wloff) val=$&half rise=1 targ v(dwl) val=$&half fall=1
meas tran wloff_clear trig v(ckt) val=$&half fall=1 targ v(wloff) val=$&half fall=1
meas tran sae_reset trig v(ckt) val=$&half fall=1 targ v(sae) val=$&half fall=1
meas tran rbl_low min v(xtiming.rbl) from=1n to=5n

* check the write cycle
meas tran sae_write max v(sae) from=8.5n to=14.5n
meas tran wloff_write max v(wloff) from=8.5n to=14.5n
meas tran dwl_write trig v(ckt) val=$&half fall=2 targ v(dwl) val=$&half fall=2

* time the trim strobe
meas tran ckt_sae_trim trig v(ckt) val=$&half rise=3 targ v(sae) val=$&half rise=2

* report figures
let ckt_to_rwl_ns = rwl * 1e9
let rwl_to_sae_ns = rwl_sae * 1e9
let wordline_to_sae_ns = dwl_sae * 1e9
let sae_to_wloff_ns = sae_wloff * 1e9
let wloff_to_wordline_end_ns = wloff_dwl * 1e9
let wloff_clear_ns = wloff_clear * 1e9
let sae_reset_ns = sae_reset * 1e9
let rbl_low_mv = rbl_low * 1e3
let sae_write_peak_mv = sae_write * 1e3
let wloff_write_peak_mv = wloff_write * 1e3
let write_wordline_end_ns = dwl_write * 1e9
let trim_ckt_to_sae_ns = ckt_sae_trim * 1e9
print ckt_to_rwl_ns rwl_to_sae_ns wordline_to_sae_ns sae_to_wloff_ns wloff_to_wordline_end_ns
print wloff_clear_ns sae_reset_ns rbl_low_mv
print sae_write_peak_mv wloff_write_peak_mv write_wordline_end_ns trim_ckt_to_sae_ns
.endc
.end
