Arksense column mux: read through the mux into the sense core, and write through the drivers
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../spice/array.spice
.include ../../spice/colmux.spice
.include ../../spice/sense_core.spice
.param vdd=1.20
.temp 27
.options method=gear reltol=1e-4

* supplies
VDD vdd 0 {vdd}
VSTIM vstim 0 {vdd}

* stimulus
* A read of row 0 from 1 to 5 ns with SAE 0.7 ns after the wordline, then a write of the
* opposite data from 6.5 to 9 ns. Column address 0 selects columns 0, 4, 8 and 12.
VPCH pch_in 0 pwl(0 0 1.0n 0 1.1n {vdd} 5.5n {vdd} 5.6n 0 6.5n 0 6.6n {vdd} 9.6n {vdd} 9.7n 0)
VCKR ckr_in 0 pwl(0 0 1.0n 0 1.1n {vdd} 5.0n {vdd} 5.1n 0 6.5n 0 6.6n {vdd} 9.0n {vdd} 9.1n 0)
VWL wl_in 0 pwl(0 0 1.3n 0 1.4n {vdd} 2.3n {vdd} 2.4n 0 6.8n 0 6.9n {vdd} 9.3n {vdd} 9.4n 0)
VSAE sae_in 0 pwl(0 0 2.0n 0 2.1n {vdd} 5.2n {vdd} 5.3n 0)
VWEL wel_in 0 pwl(0 0 5.5n 0 5.6n {vdd})
VONE one_in 0 {vdd}
VLOW low_in 0 0
XPCH PCH_N pch_in vstim 0 sg13g2_buf_4
XCKR CKR ckr_in vstim 0 sg13g2_buf_4
XWL WL0 wl_in vstim 0 sg13g2_buf_4
XSAE SAE sae_in vstim 0 sg13g2_buf_4
XWEL WEL wel_in vstim 0 sg13g2_buf_1
XONE one one_in vstim 0 sg13g2_buf_1
XLOW low low_in vstim 0 sg13g2_buf_1
XIDLE wl_idle low_in vstim 0 sg13g2_buf_4

* array, mux and sense core
* Row 0 holds 0, 1, 0, 1 in the selected columns, and D carries the opposite.
xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle
+ wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle
+ PCH_N vdd 0 array
xcolmux SA_P0 SA_P1 SA_P2 SA_P3 SA_N0 SA_N1 SA_N2 SA_N3
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ low low one low one low WEL CKR SAE PCH_N vdd 0 colmux
xsense SO0 SO1 SO2 SO3 SA_P0 SA_P1 SA_P2 SA_P3 SA_N0 SA_N1 SA_N2 SA_N3 SAE
+ low low low low low low low low low low low low low low low low low low low low low low low low vdd 0 sense_core
XQ0 qload0 SO0 vdd 0 sg13g2_inv_1
XQ1 qload1 SO1 vdd 0 sg13g2_inv_1
XQ2 qload2 SO2 vdd 0 sg13g2_inv_1
XQ3 qload3 SO3 vdd 0 sg13g2_inv_1

* cell data, checkerboard but for columns 4 and 12 of row 0
.ic v(xarray.xc_0_0.q)=0 v(xarray.xc_0_1.q)={vdd} v(xarray.xc_0_2.q)=0 v(xarray.xc_0_3.q)={vdd} v(xarray.xc_0_4.q)={vdd} v(xarray.xc_0_5.q)={vdd} v(xarray.xc_0_6.q)=0 v(xarray.xc_0_7.q)={vdd}
+ v(xarray.xc_0_8.q)=0 v(xarray.xc_0_9.q)={vdd} v(xarray.xc_0_10.q)=0 v(xarray.xc_0_11.q)={vdd} v(xarray.xc_0_12.q)={vdd} v(xarray.xc_0_13.q)={vdd} v(xarray.xc_0_14.q)=0 v(xarray.xc_0_15.q)={vdd}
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
+ v(xsense.x0.q)={vdd} v(xsense.x0.qb)=0 v(xsense.x1.q)=0 v(xsense.x1.qb)={vdd}
+ v(xsense.x2.q)={vdd} v(xsense.x2.qb)=0 v(xsense.x3.q)=0 v(xsense.x3.qb)={vdd}

.control
set num_threads=1
save v(vdd) v(wl0) v(sae) v(pch_n) v(bl0) v(blb0) v(sa_p0) v(sa_n0) v(xcolmux.rsn0)
+ v(so0) v(so1) v(so2) v(so3)
+ v(xarray.xc_0_0.q) v(xarray.xc_0_4.q) v(xarray.xc_0_8.q) v(xarray.xc_0_12.q)
tran 10p 10.5n

* set thresholds
let half = v(vdd)[0] / 2
let high = v(vdd)[0] * 9 / 10

* measure the read through the mux
meas tran tsae when v(sae)=$&half rise=1
meas tran bl_at_sae find v(bl0) at=$&tsae
meas tran blb_at_sae find v(blb0) at=$&tsae
meas tran sap_at_sae find v(sa_p0) at=$&tsae
meas tran san_at_sae find v(sa_n0) at=$&tsae
meas tran mux_off trig v(sae) val=$&half rise=1 targ v(xcolmux.rsn0) val=$&half rise=1
meas tran restore trig v(pch_n) val=$&half fall=1 targ v(sa_p0) val=$&high rise=1
meas tran read0 find v(so0) at=4.8n
meas tran read1 find v(so1) at=4.8n
meas tran read2 find v(so2) at=4.8n
meas tran read3 find v(so3) at=4.8n

* time the write, wordline at VDD/2 to the storage node at VDD/2
meas tran flip0 trig v(wl0) val=$&half rise=2 targ v(xarray.xc_0_0.q) val=$&half rise=1
meas tran flip1 trig v(wl0) val=$&half rise=2 targ v(xarray.xc_0_4.q) val=$&half fall=1
meas tran flip2 trig v(wl0) val=$&half rise=2 targ v(xarray.xc_0_8.q) val=$&half rise=1
meas tran flip3 trig v(wl0) val=$&half rise=2 targ v(xarray.xc_0_12.q) val=$&half fall=1
meas tran end0 find v(xarray.xc_0_0.q) at=10.4n
meas tran end1 find v(xarray.xc_0_4.q) at=10.4n
meas tran end2 find v(xarray.xc_0_8.q) at=10.4n
meas tran end3 find v(xarray.xc_0_12.q) at=10.4n

* count wrong data
let wrong_reads = (read0 gt half) + (read1 lt half) + (read2 gt half) + (read3 lt half)
let wrong_writes = (end0 lt half) + (end1 gt half) + (end2 lt half) + (end3 gt half)

* report figures
let bitline_split_mv = (blb_at_sae - bl_at_sae) * 1e3
let input_split_mv = (san_at_sae - sap_at_sae) * 1e3
let mux_pass_pct = 100 * input_split_mv / bitline_split_mv
let sae_to_mux_off_ns = mux_off * 1e9
let input_precharge_ns = restore * 1e9
* take the slowest flip, as max(a, b) = (a + b + abs(a - b)) / 2
let slow01 = (flip0 + flip1 + abs(flip0 - flip1)) / 2
let slow23 = (flip2 + flip3 + abs(flip2 - flip3)) / 2
let write_ns = (slow01 + slow23 + abs(slow01 - slow23)) / 2 * 1e9
print bitline_split_mv input_split_mv mux_pass_pct sae_to_mux_off_ns input_precharge_ns wrong_reads
print write_ns wrong_writes
.endc
.end
