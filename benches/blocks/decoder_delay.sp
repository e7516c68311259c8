Arksense row decoder delay and wordline edges
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../spice/decoder.spice
.include ../../spice/array.spice
.param vdd=1.20
.temp 27
.options method=gear reltol=1e-4

* supplies
VDD vdd 0 {vdd}
VSTIM vstim 0 {vdd}

* stimulus
* Row 0 is read in the first cycle and row 15 in the second. WLOFF ends each wordline, and the
* address changes only while CKR is low.
VCKR ckr_in 0 pwl(0 0 1.0n 0 1.1n {vdd} 3.0n {vdd} 3.1n 0 5.0n 0 5.1n {vdd} 7.0n {vdd} 7.1n 0)
VOFF wloff_in 0 pwl(0 0 2.0n 0 2.1n {vdd} 3.5n {vdd} 3.6n 0 6.0n 0 6.1n {vdd} 7.5n {vdd} 7.6n 0)
VADDR addr_in 0 pwl(0 0 4.0n 0 4.1n {vdd})
VPCH pch_in 0 0
XCKR CKR ckr_in vstim 0 sg13g2_buf_8
XOFF WLOFF wloff_in vstim 0 sg13g2_buf_4
XA2 A2 addr_in vstim 0 sg13g2_buf_1
XA3 A3 addr_in vstim 0 sg13g2_buf_1
XA4 A4 addr_in vstim 0 sg13g2_buf_1
XA5 A5 addr_in vstim 0 sg13g2_buf_1
XPCH PCH_N pch_in vstim 0 sg13g2_buf_1

* decoder loaded by the array, precharge on
xdecoder WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ CKR A2 A3 A4 A5 WLOFF vdd 0 decoder
xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_N vdd 0 array

* cell data, checkerboard
.ic v(xarray.xc_0_0.q)=0 v(xarray.xc_0_1.q)={vdd} v(xarray.xc_0_2.q)=0 v(xarray.xc_0_3.q)={vdd} v(xarray.xc_0_4.q)=0 v(xarray.xc_0_5.q)={vdd} v(xarray.xc_0_6.q)=0 v(xarray.xc_0_7.q)={vdd}
+ v(xarray.xc_0_8.q)=0 v(xarray.xc_0_9.q)={vdd} v(xarray.xc_0_10.q)=0 v(xarray.xc_0_11.q)={vdd} v(xarray.xc_0_12.q)=0 v(xarray.xc_0_13.q)={vdd} v(xarray.xc_0_14.q)=0 v(xarray.xc_0_15.q)={vdd}
+ v(xarray.xc_1_0.q)={vdd} v(xarray.xc_1_1.q)=0 v(xarray.xc_1_2.q)={vdd} v(xarray.xc_1_3.q)=0 v(xarray.xc_1_4.q)={vdd} v(xarray.xc_1_5.q)=0 v(xarray.xc_1_6.q)={vdd} v(xarray.xc_1_7.q)=0
+ v(xarray.xc_1_8.q)={vdd} v(xarray.xc_1_9.q)=0 v(xarray.xc_1_10.q)={vdd} v(xarray.xc_1_11.q)=0 v(xarray.xc_1_12.q)={vdd} v(xarray.xc_1_13.q)=0 v(xarray.xc_1_14.q)={vdd} v(xarray.xc_1_15.q)=0
+ v(xarray.xc_2_0.q)=0 v(xarray.xc_2_1.q)={vdd} v(xarray.xc_2_2.q)=0 v(xarray.xc_2_3.q)={vdd} v(xarray.xc_2_4.q)=0 v(xarray.xc_2_5.q)={vdd} v(xarray.xc_2_6.q)=0 v(xarray.xc_2_7.q)={vdd}
+ v(xarray.xc_2_8.q)=0 v(xarray.xc_2_9.q)={vdd} v(xarray.xc_2_10.q)=0 v(xarray.xc_2_11.q)={vdd} v(xarray.xc_2_12.q)=0 v(xarray.xc_2_13.q)={vdd} v(xarray.xc_2_14.q)=0 v(xarray.xc_2_15.q)={vdd}
+ v(xarray.xc_3_0.q)={vdd} v(xarray.xc_3_1.q)=0 v(xarray.xc_3_2.q)={vdd} v(xarray.xc_3_3.q)=0 v(xarray.xc_3_4.q)={vdd} v(xarray.xc_3_5.q)=0 v(xarray.xc_3_6.q)={vdd} v(xarray.xc_3_7.q)=0
+ v(xarray.xc_3_8.q)={vdd} v(xarray.xc_3_9.q)=0 v(xarray.xc_3_10.q)={vdd} v(xarray.xc_3_11.q)=0 v(xarray.xc_3_12.q)={vdd} v(xarray.xc_3_13.q)=0 v(xarray.xc_3_14.q)={vdd} v(xarray.xc_3_15.q)=0
+ v(xarray.xc_4_0.q)=0 v(xarray.xc_4_1.q)={vdd} v(xarray.xc_4_2.q)=0 v(xarray.xc_4_3.q)={vdd} v(xarray.xc_4_4.q)=0 v(xarray.xc_4_5.q)={vdd} v(xarray.xc_4_6.q)=0 v(xarray.xc_4_7.q)={vdd}
+ v(xarray.xc_4_8.q)=0 v(xarray.xc_4_9.q)={vdd} v(xarray.xc_4_10.q)=0 v(xarray.xc_4_11.q)={vdd} v(xarray.xc_4_12.q)=0 v(xarray.xc_4_13.q)={vdd} v(xarray.xc_4_14.q)=0 v(xarray.xc_4_15.q)={vdd}
+ v(xarray.xc_5_0.q)={vdd} v(xarray.xc_5_1.q)=0 v(xarray.xc_5_2.q)={vdd} v(xarray.xc_5_3.q)=0 v(xarray.xc_5_4.q)={vdd} v(xarray.xc_5_5.q)=0 v(xarray.xc_5_6.q)={vdd} v(xarray.xc_5_7.q)=0
+ v(xarray.xc_5_8.q)={vdd} v(xarray.xc_5_9.q)=0 v(xarray.xc_5_10.q)={vdd} v(xarray.xc_5_11.q)=0 v(xarray.xc_5_12.q)={vdd} v(xarray.xc_5_13.q)=0 v(xarray.xc_5_14.q)={vdd} v(xarray.xc_5_15.q)=0
+ v(xarray.xc_6_0.q)=0 v(xarray.xc_6_1.q)={vdd} v(xarray.xc_6_2.q)=0 v(xarray.xc_6_3.q)={vdd} v(xarray.xc_6_4.q)=0 v(xarray.xc_6_5.q)={vdd} v(xarray.xc_6_6.q)=0 v(xarray.xc_6_7.q)={vdd}
+ v(xarray.xc_6_8.q)=0 v(xarray.xc_6_9.q)={vdd} v(xarray.xc_6_10.q)=0 v(xarray.xc_6_11.q)={vdd} v(xarray.xc_6_12.q)=0 v(xarray.xc_6_13.q)={vdd} v(xarray.xc_6_14.q)=0 v(xarray.xc_6_15.q)={vdd}
+ v(xarray.xc_7_0.q)={vdd} v(xarray.xc_7_1.q)=0 v(xarray.xc_7_2.q)={vdd} v(xarray.xc_7_3.q)=0 v(xarray.xc_7_4.q)={vdd} v(xarray.xc_7_5.q)=0 v(xarray.xc_7_6.q)={vdd} v(xarray.xc_7_7.q)=0
+ v(xarray.xc_7_8.q)={vdd} v(xarray.xc_7_9.q)=0 v(xarray.xc_7_10.q)={vdd} v(xarray.xc_7_11.q)=0 v(xarray.xc_7_12.q)={vdd} v(xarray.xc_7_13.q)=0 v(xarray.xc_7_14.q)={vdd} v(xarray.xc_7_15.q)=0
+ v(xarray.xc_8_0.q)=0 v(xarray.xc_8_1.q)={vdd} v(xarray.xc_8_2.q)=0 v(xarray.xc_8_3.q)={vdd} v(xarray.xc_8_4.q)=0 v(xarray.xc_8_5.q)={vdd} v(xarray.xc_8_6.q)=0 v(xarray.xc_8_7.q)={vdd}
+ v(xarray.xc_8_8.q)=0 v(xarray.xc_8_9.q)={vdd} v(xarray.xc_8_10.q)=0 v(xarray.xc_8_11.q)={vdd} v(xarray.xc_8_12.q)=0 v(xarray.xc_8_13.q)={vdd} v(xarray.xc_8_14.q)=0 v(xarray.xc_8_15.q)={vdd}
+ v(xarray.xc_9_0.q)={vdd} v(xarray.xc_9_1.q)=0 v(xarray.xc_9_2.q)={vdd} v(xarray.xc_9_3.q)=0 v(xarray.xc_9_4.q)={vdd} v(xarray.xc_9_5.q)=0 v(xarray.xc_9_6.q)={vdd} v(xarray.xc_9_7.q)=0
+ v(xarray.xc_9_8.q)={vdd} v(xarray.xc_9_9.q)=0 v(xarray.xc_9_10.q)={vdd} v(xarray.xc_9_11.q)=0 v(xarray.xc_9_12.q)={vdd} v(xarray.xc_9_13.q)=0 v(xarray.xc_9_14.q)={vdd} v(xarray.xc_9_15.q)=0
+ v(xarray.xc_10_0.q)=0 v(xarray.xc_10_1.q)={vdd} v(xarray.xc_10_2.q)=0 v(xarray.xc_10_3.q)={vdd} v(xarray.xc_10_4.q)=0 v(xarray.xc_10_5.q)={vdd} v(xarray.xc_10_6.q)=0 v(xarray.xc_10_7.q)={vdd}
+ v(xarray.xc_10_8.q)=0 v(xarray.xc_10_9.q)={vdd} v(xarray.xc_10_10.q)=0 v(xarray.xc_10_11.q)={vdd} v(xarray.xc_10_12.q)=0 v(xarray.xc_10_13.q)={vdd} v(xarray.xc_10_14.q)=0 v(xarray.xc_10_15.q)={vdd}
+ v(xarray.xc_11_0.q)={vdd} v(xarray.xc_11_1.q)=0 v(xarray.xc_11_2.q)={vdd} v(xarray.xc_11_3.q)=0 v(xarray.xc_11_4.q)={vdd} v(xarray.xc_11_5.q)=0 v(xarray.xc_11_6.q)={vdd} v(xarray.xc_11_7.q)=0
+ v(xarray.xc_11_8.q)={vdd} v(xarray.xc_11_9.q)=0 v(xarray.xc_11_10.q)={vdd} v(xarray.xc_11_11.q)=0 v(xarray.xc_11_12.q)={vdd} v(xarray.xc_11_13.q)=0 v(xarray.xc_11_14.q)={vdd} v(xarray.xc_11_15.q)=0
+ v(xarray.xc_12_0.q)=0 v(xarray.xc_12_1.q)={vdd} v(xarray.xc_12_2.q)=0 v(xarray.xc_12_3.q)={vdd} v(xarray.xc_12_4.q)=0 v(xarray.xc_12_5.q)={vdd} v(xarray.xc_12_6.q)=0 v(xarray.xc_12_7.q)={vdd}
+ v(xarray.xc_12_8.q)=0 v(xarray.xc_12_9.q)={vdd} v(xarray.xc_12_10.q)=0 v(xarray.xc_12_11.q)={vdd} v(xarray.xc_12_12.q)=0 v(xarray.xc_12_13.q)={vdd} v(xarray.xc_12_14.q)=0 v(xarray.xc_12_15.q)={vdd}
+ v(xarray.xc_13_0.q)={vdd} v(xarray.xc_13_1.q)=0 v(xarray.xc_13_2.q)={vdd} v(xarray.xc_13_3.q)=0 v(xarray.xc_13_4.q)={vdd} v(xarray.xc_13_5.q)=0 v(xarray.xc_13_6.q)={vdd} v(xarray.xc_13_7.q)=0
+ v(xarray.xc_13_8.q)={vdd} v(xarray.xc_13_9.q)=0 v(xarray.xc_13_10.q)={vdd} v(xarray.xc_13_11.q)=0 v(xarray.xc_13_12.q)={vdd} v(xarray.xc_13_13.q)=0 v(xarray.xc_13_14.q)={vdd} v(xarray.xc_13_15.q)=0
+ v(xarray.xc_14_0.q)=0 v(xarray.xc_14_1.q)={vdd} v(xarray.xc_14_2.q)=0 v(xarray.xc_14_3.q)={vdd} v(xarray.xc_14_4.q)=0 v(xarray.xc_14_5.q)={vdd} v(xarray.xc_14_6.q)=0 v(xarray.xc_14_7.q)={vdd}
+ v(xarray.xc_14_8.q)=0 v(xarray.xc_14_9.q)={vdd} v(xarray.xc_14_10.q)=0 v(xarray.xc_14_11.q)={vdd} v(xarray.xc_14_12.q)=0 v(xarray.xc_14_13.q)={vdd} v(xarray.xc_14_14.q)=0 v(xarray.xc_14_15.q)={vdd}
+ v(xarray.xc_15_0.q)={vdd} v(xarray.xc_15_1.q)=0 v(xarray.xc_15_2.q)={vdd} v(xarray.xc_15_3.q)=0 v(xarray.xc_15_4.q)={vdd} v(xarray.xc_15_5.q)=0 v(xarray.xc_15_6.q)={vdd} v(xarray.xc_15_7.q)=0
+ v(xarray.xc_15_8.q)={vdd} v(xarray.xc_15_9.q)=0 v(xarray.xc_15_10.q)={vdd} v(xarray.xc_15_11.q)=0 v(xarray.xc_15_12.q)={vdd} v(xarray.xc_15_13.q)=0 v(xarray.xc_15_14.q)={vdd} v(xarray.xc_15_15.q)=0

.control
set num_threads=1
save v(ckr) v(wloff) v(wl0) v(wl15) v(wl1) v(wl4) v(wl14) v(vdd)
tran 10p 8n

* set thresholds
let half = v(vdd)[0] / 2
let low = v(vdd)[0] / 10
let high = v(vdd)[0] * 9 / 10

* measure row 0
meas tran ckr_wl0 trig v(ckr) val=$&half rise=1 targ v(wl0) val=$&half rise=1
meas tran rise_wl0 trig v(wl0) val=$&low rise=1 targ v(wl0) val=$&high rise=1
meas tran fall_wl0 trig v(wl0) val=$&high fall=1 targ v(wl0) val=$&low fall=1
meas tran off_wl0 trig v(wloff) val=$&half rise=1 targ v(wl0) val=$&half fall=1

* measure row 15
meas tran ckr_wl15 trig v(ckr) val=$&half rise=2 targ v(wl15) val=$&half rise=1
meas tran rise_wl15 trig v(wl15) val=$&low rise=1 targ v(wl15) val=$&high rise=1
meas tran fall_wl15 trig v(wl15) val=$&high fall=1 targ v(wl15) val=$&low fall=1
meas tran off_wl15 trig v(wloff) val=$&half rise=2 targ v(wl15) val=$&half fall=1

* check unselected rows that share a predecode line
meas tran peak_wl1 max v(wl1)
meas tran peak_wl4 max v(wl4)
meas tran peak_wl14 max v(wl14)

* report figures
let ckr_to_wl0_ns = ckr_wl0 * 1e9
let wl0_rise_ps = rise_wl0 * 1e12
let wl0_fall_ps = fall_wl0 * 1e12
let wloff_to_wl0_ns = off_wl0 * 1e9
let ckr_to_wl15_ns = ckr_wl15 * 1e9
let wl15_rise_ps = rise_wl15 * 1e12
let wl15_fall_ps = fall_wl15 * 1e12
let wloff_to_wl15_ns = off_wl15 * 1e9
let idle_wl1_mv = peak_wl1 * 1e3
let idle_wl4_mv = peak_wl4 * 1e3
let idle_wl14_mv = peak_wl14 * 1e3
print ckr_to_wl0_ns wl0_rise_ps wl0_fall_ps wloff_to_wl0_ns
print ckr_to_wl15_ns wl15_rise_ps wl15_fall_ps wloff_to_wl15_ns
print idle_wl1_mv idle_wl4_mv idle_wl14_mv
.endc
.end
