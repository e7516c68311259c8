Arksense array read current and bitline leakage
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../spice/array.spice
.param vdd=1.20
.temp 27
.options method=gear reltol=1e-4

* supplies
VDD vdd 0 {vdd}
VSTIM vstim 0 {vdd}

* stimulus
VPCH pch_in 0 pwl(0 0 0.4n 0 0.5n {vdd})
VWL wl_in 0 pwl(0 0 0.6n 0 0.7n {vdd})
VIDLE idle_in 0 0
XPCH PCH_N pch_in vstim 0 sg13g2_buf_1
XWL WL0 wl_in vstim 0 sg13g2_buf_4
XIDLE wl_idle idle_in vstim 0 sg13g2_buf_4

* bitlines of columns 0 and 1 held at VDD through ammeters
VBL0 vdd BL0 0
VBLB0 vdd BLB0 0
VBL1 vdd BL1 0
VBLB1 vdd BLB1 0

xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle
+ wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle
+ PCH_N vdd 0 array

* cell data
* Row 0 stores 0 in column 0 and 1 in column 1, and every other row of those two columns stores
* the opposite value, so the leakage lands on the bitline that must stay high. The other columns
* hold a checkerboard.
.ic v(xarray.xc_0_0.q)=0 v(xarray.xc_0_1.q)={vdd} v(xarray.xc_0_2.q)=0 v(xarray.xc_0_3.q)={vdd} v(xarray.xc_0_4.q)=0 v(xarray.xc_0_5.q)={vdd} v(xarray.xc_0_6.q)=0 v(xarray.xc_0_7.q)={vdd}
+ v(xarray.xc_0_8.q)=0 v(xarray.xc_0_9.q)={vdd} v(xarray.xc_0_10.q)=0 v(xarray.xc_0_11.q)={vdd} v(xarray.xc_0_12.q)=0 v(xarray.xc_0_13.q)={vdd} v(xarray.xc_0_14.q)=0 v(xarray.xc_0_15.q)={vdd}
+ v(xarray.xc_1_0.q)={vdd} v(xarray.xc_1_1.q)=0 v(xarray.xc_1_2.q)={vdd} v(xarray.xc_1_3.q)=0 v(xarray.xc_1_4.q)={vdd} v(xarray.xc_1_5.q)=0 v(xarray.xc_1_6.q)={vdd} v(xarray.xc_1_7.q)=0
+ v(xarray.xc_1_8.q)={vdd} v(xarray.xc_1_9.q)=0 v(xarray.xc_1_10.q)={vdd} v(xarray.xc_1_11.q)=0 v(xarray.xc_1_12.q)={vdd} v(xarray.xc_1_13.q)=0 v(xarray.xc_1_14.q)={vdd} v(xarray.xc_1_15.q)=0
+ v(xarray.xc_2_0.q)={vdd} v(xarray.xc_2_1.q)=0 v(xarray.xc_2_2.q)=0 v(xarray.xc_2_3.q)={vdd} v(xarray.xc_2_4.q)=0 v(xarray.xc_2_5.q)={vdd} v(xarray.xc_2_6.q)=0 v(xarray.xc_2_7.q)={vdd}
+ v(xarray.xc_2_8.q)=0 v(xarray.xc_2_9.q)={vdd} v(xarray.xc_2_10.q)=0 v(xarray.xc_2_11.q)={vdd} v(xarray.xc_2_12.q)=0 v(xarray.xc_2_13.q)={vdd} v(xarray.xc_2_14.q)=0 v(xarray.xc_2_15.q)={vdd}
+ v(xarray.xc_3_0.q)={vdd} v(xarray.xc_3_1.q)=0 v(xarray.xc_3_2.q)={vdd} v(xarray.xc_3_3.q)=0 v(xarray.xc_3_4.q)={vdd} v(xarray.xc_3_5.q)=0 v(xarray.xc_3_6.q)={vdd} v(xarray.xc_3_7.q)=0
+ v(xarray.xc_3_8.q)={vdd} v(xarray.xc_3_9.q)=0 v(xarray.xc_3_10.q)={vdd} v(xarray.xc_3_11.q)=0 v(xarray.xc_3_12.q)={vdd} v(xarray.xc_3_13.q)=0 v(xarray.xc_3_14.q)={vdd} v(xarray.xc_3_15.q)=0
+ v(xarray.xc_4_0.q)={vdd} v(xarray.xc_4_1.q)=0 v(xarray.xc_4_2.q)=0 v(xarray.xc_4_3.q)={vdd} v(xarray.xc_4_4.q)=0 v(xarray.xc_4_5.q)={vdd} v(xarray.xc_4_6.q)=0 v(xarray.xc_4_7.q)={vdd}
+ v(xarray.xc_4_8.q)=0 v(xarray.xc_4_9.q)={vdd} v(xarray.xc_4_10.q)=0 v(xarray.xc_4_11.q)={vdd} v(xarray.xc_4_12.q)=0 v(xarray.xc_4_13.q)={vdd} v(xarray.xc_4_14.q)=0 v(xarray.xc_4_15.q)={vdd}
+ v(xarray.xc_5_0.q)={vdd} v(xarray.xc_5_1.q)=0 v(xarray.xc_5_2.q)={vdd} v(xarray.xc_5_3.q)=0 v(xarray.xc_5_4.q)={vdd} v(xarray.xc_5_5.q)=0 v(xarray.xc_5_6.q)={vdd} v(xarray.xc_5_7.q)=0
+ v(xarray.xc_5_8.q)={vdd} v(xarray.xc_5_9.q)=0 v(xarray.xc_5_10.q)={vdd} v(xarray.xc_5_11.q)=0 v(xarray.xc_5_12.q)={vdd} v(xarray.xc_5_13.q)=0 v(xarray.xc_5_14.q)={vdd} v(xarray.xc_5_15.q)=0
+ v(xarray.xc_6_0.q)={vdd} v(xarray.xc_6_1.q)=0 v(xarray.xc_6_2.q)=0 v(xarray.xc_6_3.q)={vdd} v(xarray.xc_6_4.q)=0 v(xarray.xc_6_5.q)={vdd} v(xarray.xc_6_6.q)=0 v(xarray.xc_6_7.q)={vdd}
+ v(xarray.xc_6_8.q)=0 v(xarray.xc_6_9.q)={vdd} v(xarray.xc_6_10.q)=0 v(xarray.xc_6_11.q)={vdd} v(xarray.xc_6_12.q)=0 v(xarray.xc_6_13.q)={vdd} v(xarray.xc_6_14.q)=0 v(xarray.xc_6_15.q)={vdd}
+ v(xarray.xc_7_0.q)={vdd} v(xarray.xc_7_1.q)=0 v(xarray.xc_7_2.q)={vdd} v(xarray.xc_7_3.q)=0 v(xarray.xc_7_4.q)={vdd} v(xarray.xc_7_5.q)=0 v(xarray.xc_7_6.q)={vdd} v(xarray.xc_7_7.q)=0
+ v(xarray.xc_7_8.q)={vdd} v(xarray.xc_7_9.q)=0 v(xarray.xc_7_10.q)={vdd} v(xarray.xc_7_11.q)=0 v(xarray.xc_7_12.q)={vdd} v(xarray.xc_7_13.q)=0 v(xarray.xc_7_14.q)={vdd} v(xarray.xc_7_15.q)=0
+ v(xarray.xc_8_0.q)={vdd} v(xarray.xc_8_1.q)=0 v(xarray.xc_8_2.q)=0 v(xarray.xc_8_3.q)={vdd} v(xarray.xc_8_4.q)=0 v(xarray.xc_8_5.q)={vdd} v(xarray.xc_8_6.q)=0 v(xarray.xc_8_7.q)={vdd}
+ v(xarray.xc_8_8.q)=0 v(xarray.xc_8_9.q)={vdd} v(xarray.xc_8_10.q)=0 v(xarray.xc_8_11.q)={vdd} v(xarray.xc_8_12.q)=0 v(xarray.xc_8_13.q)={vdd} v(xarray.xc_8_14.q)=0 v(xarray.xc_8_15.q)={vdd}
+ v(xarray.xc_9_0.q)={vdd} v(xarray.xc_9_1.q)=0 v(xarray.xc_9_2.q)={vdd} v(xarray.xc_9_3.q)=0 v(xarray.xc_9_4.q)={vdd} v(xarray.xc_9_5.q)=0 v(xarray.xc_9_6.q)={vdd} v(xarray.xc_9_7.q)=0
+ v(xarray.xc_9_8.q)={vdd} v(xarray.xc_9_9.q)=0 v(xarray.xc_9_10.q)={vdd} v(xarray.xc_9_11.q)=0 v(xarray.xc_9_12.q)={vdd} v(xarray.xc_9_13.q)=0 v(xarray.xc_9_14.q)={vdd} v(xarray.xc_9_15.q)=0
+ v(xarray.xc_10_0.q)={vdd} v(xarray.xc_10_1.q)=0 v(xarray.xc_10_2.q)=0 v(xarray.xc_10_3.q)={vdd} v(xarray.xc_10_4.q)=0 v(xarray.xc_10_5.q)={vdd} v(xarray.xc_10_6.q)=0 v(xarray.xc_10_7.q)={vdd}
+ v(xarray.xc_10_8.q)=0 v(xarray.xc_10_9.q)={vdd} v(xarray.xc_10_10.q)=0 v(xarray.xc_10_11.q)={vdd} v(xarray.xc_10_12.q)=0 v(xarray.xc_10_13.q)={vdd} v(xarray.xc_10_14.q)=0 v(xarray.xc_10_15.q)={vdd}
+ v(xarray.xc_11_0.q)={vdd} v(xarray.xc_11_1.q)=0 v(xarray.xc_11_2.q)={vdd} v(xarray.xc_11_3.q)=0 v(xarray.xc_11_4.q)={vdd} v(xarray.xc_11_5.q)=0 v(xarray.xc_11_6.q)={vdd} v(xarray.xc_11_7.q)=0
+ v(xarray.xc_11_8.q)={vdd} v(xarray.xc_11_9.q)=0 v(xarray.xc_11_10.q)={vdd} v(xarray.xc_11_11.q)=0 v(xarray.xc_11_12.q)={vdd} v(xarray.xc_11_13.q)=0 v(xarray.xc_11_14.q)={vdd} v(xarray.xc_11_15.q)=0
+ v(xarray.xc_12_0.q)={vdd} v(xarray.xc_12_1.q)=0 v(xarray.xc_12_2.q)=0 v(xarray.xc_12_3.q)={vdd} v(xarray.xc_12_4.q)=0 v(xarray.xc_12_5.q)={vdd} v(xarray.xc_12_6.q)=0 v(xarray.xc_12_7.q)={vdd}
+ v(xarray.xc_12_8.q)=0 v(xarray.xc_12_9.q)={vdd} v(xarray.xc_12_10.q)=0 v(xarray.xc_12_11.q)={vdd} v(xarray.xc_12_12.q)=0 v(xarray.xc_12_13.q)={vdd} v(xarray.xc_12_14.q)=0 v(xarray.xc_12_15.q)={vdd}
+ v(xarray.xc_13_0.q)={vdd} v(xarray.xc_13_1.q)=0 v(xarray.xc_13_2.q)={vdd} v(xarray.xc_13_3.q)=0 v(xarray.xc_13_4.q)={vdd} v(xarray.xc_13_5.q)=0 v(xarray.xc_13_6.q)={vdd} v(xarray.xc_13_7.q)=0
+ v(xarray.xc_13_8.q)={vdd} v(xarray.xc_13_9.q)=0 v(xarray.xc_13_10.q)={vdd} v(xarray.xc_13_11.q)=0 v(xarray.xc_13_12.q)={vdd} v(xarray.xc_13_13.q)=0 v(xarray.xc_13_14.q)={vdd} v(xarray.xc_13_15.q)=0
+ v(xarray.xc_14_0.q)={vdd} v(xarray.xc_14_1.q)=0 v(xarray.xc_14_2.q)=0 v(xarray.xc_14_3.q)={vdd} v(xarray.xc_14_4.q)=0 v(xarray.xc_14_5.q)={vdd} v(xarray.xc_14_6.q)=0 v(xarray.xc_14_7.q)={vdd}
+ v(xarray.xc_14_8.q)=0 v(xarray.xc_14_9.q)={vdd} v(xarray.xc_14_10.q)=0 v(xarray.xc_14_11.q)={vdd} v(xarray.xc_14_12.q)=0 v(xarray.xc_14_13.q)={vdd} v(xarray.xc_14_14.q)=0 v(xarray.xc_14_15.q)={vdd}
+ v(xarray.xc_15_0.q)={vdd} v(xarray.xc_15_1.q)=0 v(xarray.xc_15_2.q)={vdd} v(xarray.xc_15_3.q)=0 v(xarray.xc_15_4.q)={vdd} v(xarray.xc_15_5.q)=0 v(xarray.xc_15_6.q)={vdd} v(xarray.xc_15_7.q)=0
+ v(xarray.xc_15_8.q)={vdd} v(xarray.xc_15_9.q)=0 v(xarray.xc_15_10.q)={vdd} v(xarray.xc_15_11.q)=0 v(xarray.xc_15_12.q)={vdd} v(xarray.xc_15_13.q)=0 v(xarray.xc_15_14.q)={vdd} v(xarray.xc_15_15.q)=0

.control
set num_threads=1
save i(vbl0) i(vblb0) i(vbl1) i(vblb1)
tran 10p 2.5n

* measure currents once the wordline has settled
meas tran i_bl0 find i(vbl0) at=2.2n
meas tran i_blb0 find i(vblb0) at=2.2n
meas tran i_bl1 find i(vbl1) at=2.2n
meas tran i_blb1 find i(vblb1) at=2.2n

* report figures
* Currents are positive when drawn out of the bitline, so a negative leakage is a net current
* into it.
let read_bl_ua = i_bl0 * 1e6
let read_blb_ua = i_blb1 * 1e6
let leak_blb_ua = i_blb0 * 1e6
let leak_bl_ua = i_bl1 * 1e6
print read_bl_ua read_blb_ua leak_blb_ua leak_bl_ua
.endc
.end
