Arksense biased slice: bias block start-up and supply range
.lib cornerMOSlv.lib mos_tt
.include ../../benches/blocks/study/bias.spice
.param vdd=1.20
.options method=gear

* supply ramp from an idle 0 V
VDD vdd 0 pwl(0 0 1u {vdd})
XB vdd 0 tail_bias trim_bias reset_level sense_biased_bias

* one tail source finger and one LSB trim tail as loads, drains held where a strobe holds them
XN0 tail_drain tail_bias 0 0 sg13_lv_nmos w=0.3u l=0.26u ng=1
VTAIL tail_drain 0 0.4
XN1 trim_drain trim_bias trim_foot 0 sg13_lv_nmos w=0.3u l=0.26u ng=2
XN2 trim_foot vdd trim_select 0 sg13_lv_nmos w=0.6u l=0.13u ng=2
XN3 trim_select vdd trim_enable 0 sg13_lv_nmos w=0.6u l=0.13u ng=2
XN4 trim_enable vdd 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=2
VTRIM trim_drain 0 0.5

.control
set num_threads=1
* ramp the supply and hold it
echo ramping the supply from 0 V in 1 us
tran 1n 3u
let tail = -48e6 * i(vtail)
let trim = -1e6 * i(vtrim)
let last = length(tail) - 1
let tail_final = tail[last]
let trim_final = trim[last]

* find when both currents last left a 1 % band round their final values
let k = 0
let settle = 0
while k le last
  if abs(tail[k] - tail_final) gt 0.01 * abs(tail_final)
    let settle = time[k]
  end
  if abs(trim[k] - trim_final) gt 0.01 * abs(trim_final)
    let settle = time[k]
  end
  let k = k + 1
end
let tail_current_ua = tail_final
let trim_unit_ua = trim_final
let supply_current_ua = -1e6 * i(vdd)[last]
let settle_ns = 1e9 * settle
let settle_after_ramp_ns = 1e9 * (settle - 1e-6)
print tail_current_ua trim_unit_ua supply_current_ua settle_ns settle_after_ramp_ns

* sweep the supply over its range
echo sweeping the supply from 1.08 to 1.32 V
dc vdd 1.08 1.32 0.12
let tail_current_low_ua = -48e6 * i(vtail)[0]
let tail_current_high_ua = -48e6 * i(vtail)[2]
let trim_unit_low_ua = -1e6 * i(vtrim)[0]
let trim_unit_high_ua = -1e6 * i(vtrim)[2]
let supply_current_low_ua = -1e6 * i(vdd)[0]
let supply_current_high_ua = -1e6 * i(vdd)[2]
print tail_current_low_ua tail_current_high_ua trim_unit_low_ua trim_unit_high_ua
print supply_current_low_ua supply_current_high_ua
.endc
.end
