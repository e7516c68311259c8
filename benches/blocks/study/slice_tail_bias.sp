Arksense tail bias: start-up and supply range
.lib cornerMOSlv.lib mos_tt
.include ../../benches/blocks/study/bias.spice
.param vdd=1.20
.options method=gear

* supply ramp from an idle 0 V
VDD vdd 0 pwl(0 0 1u {vdd})
XB vdd 0 tail_bias sense_tail_bias

* one finger of a slice's tail source, drain where a strobe holds it
XN0 tail_drain tail_bias 0 0 sg13_lv_nmos w=0.3u l=0.26u ng=1
VTAIL tail_drain 0 0.4

.control
set num_threads=1

* ramp the supply and hold it
echo ramping the supply from 0 V in 1 us
tran 1n 3u
let tail = -144e6 * i(vtail)
let last = length(tail) - 1
let tail_final = tail[last]

* find when the tail current last left a 1 % band round its final value
let k = 0
let settle = 0
while k le last
  if abs(tail[k] - tail_final) gt 0.01 * abs(tail_final)
    let settle = time[k]
  end
  let k = k + 1
end
let tail_current_ua = tail_final
let bias_supply_ua = -1e6 * i(vdd)[last]
let settle_after_ramp_ns = 1e9 * (settle - 1e-6)
print tail_current_ua bias_supply_ua settle_after_ramp_ns

* sweep the supply over its range
echo sweeping the supply from 1.08 to 1.32 V
dc vdd 1.08 1.32 0.02
let sweep = -144e6 * i(vtail)
let tail_min_ua = vecmin(sweep)
let tail_max_ua = vecmax(sweep)
let tail_supply_spread_pct = 100 * (tail_max_ua - tail_min_ua) / tail_min_ua
print tail_min_ua tail_max_ua tail_supply_spread_pct
.endc
.end
