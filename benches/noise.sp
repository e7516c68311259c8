* sense_core input-referred noise of the integration phase, an estimate from .noise

* supplies
VDD vdd 0 {vdd}
VSTIM vstim 0 {vdd}

* static inputs and SAE of the strobed copy
XBlow low low_in vstim 0 sg13g2_buf_1
Vlow low_in 0 0
XBpch pch_n pch_in vstim 0 sg13g2_buf_1
Vpch pch_in 0 {vdd}
XBsae sae sae_in vstim 0 sg13g2_buf_4
Vsae sae_in 0 pwl(0 0 0.15n 0 0.25n {vdd})

* bitlines at the precharge level, no input difference
RB0 vstim bl0 10k
RBB0 vstim blb0 10k
CB0 bl0 0 8f
CBB0 blb0 0 8f

* strobed copy, to find the integration operating point
Xmux sa_p0 sa_p1 sa_p2 sa_p3 sa_n0 sa_n1 sa_n2 sa_n3
+ bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0 bl0
+ blb0 blb0 blb0 blb0 blb0 blb0 blb0 blb0 blb0 blb0 blb0 blb0 blb0 blb0 blb0 blb0
+ low low low low low low low low sae pch_n vdd 0 colmux
Xcore so0 so1 so2 so3 sa_p0 sa_p1 sa_p2 sa_p3 sa_n0 sa_n1 sa_n2 sa_n3 sae
+ low low low low low low low low low low low low low low low low low low low low low low low low vdd 0 sense_core
XL0 load0 so0 vdd 0 sg13g2_inv_1
XL1 load1 so1 vdd 0 sg13g2_inv_1
XL2 load2 so2 vdd 0 sg13g2_inv_1
XL3 load3 so3 vdd 0 sg13g2_inv_1

* held copy: SAE high, slice 0 inputs and integration nodes set from the strobe
XBhigh high high_in vstim 0 sg13g2_buf_1
Vhigh high_in 0 {vdd}
Xcoreh soh0 soh1 soh2 soh3 inp inh inh inh inn low low low high
+ low low low low low low low low low low low low low low low low low low low low low low low low vdd 0 sense_core
XLh0 loadh0 soh0 vdd 0 sg13g2_inv_1
Vinp inp 0 {vdd} ac 1
Vinn inn 0 {vdd}
Vinh inh 0 {vdd}
Vdp xcoreh.x0.dp hdp 0
Vdn xcoreh.x0.dn hdn 0
Vhdp hdp 0 {vdd}
Vhdn hdn 0 {vdd}
Vop xcoreh.x0.outp 0 {vdd}
Von xcoreh.x0.outn 0 {vdd}

* differential current into the held integration nodes, read as a voltage
Hp senp 0 Vdp 1k
Hn senn 0 Vdn 1k

.ic v(xcore.x0.q)=0 v(xcore.x0.qb)={vdd}
.options sparse

.control
set num_threads=1
save v(vdd) v(sae) v(sa_p0) v(sa_n0) v(xcore.x0.dp) v(xcore.x0.dn) v(xcore.x0.outp) v(xcore.x0.outn)
tran 10p 1.5n

* integration runs from SAE at half supply until dp has fallen 0.4 V, where the latch NMOS turn on
let half = v(vdd)[0] / 2
let middle = v(vdd)[0] - 0.2
let bottom = v(vdd)[0] - 0.4
meas tran tsae when v(sae)=$&half rise=1
meas tran tmid when v(xcore.x0.dp)=$&middle fall=1
meas tran tend when v(xcore.x0.dp)=$&bottom fall=1
meas tran vinmid find v(sa_p0) at=$&tmid
meas tran vdpmid find v(xcore.x0.dp) at=$&tmid
meas tran vopmid find v(xcore.x0.outp) at=$&tmid
let tint = tend - tsae
let fnb = 0.5 / tint
print tint fnb vinmid vdpmid vopmid

* hold the copy at the mid-integration point
alter vinp dc = vinmid
alter vinn dc = vinmid
alter vinh dc = vinmid
alter vhdp dc = vdpmid
alter vhdn dc = vdpmid
alter vop dc = vopmid
alter von dc = vopmid
set band = $&fnb
save all
noise v(senp,senn) vinp lin 1 $band $band
setplot noise1
let density = inoise_spectrum
let noise_mv = 1000 * density * sqrt($band)
print density
print noise_mv
.endc

.end
