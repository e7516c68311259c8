* Slice study bench

* supplies
VDD vdd 0 {vdd}
VSTIM vstim 0 {vdd}
VSLH vslh 0 {vdd}
VSLF vslf 0 {vdd}
VSAEH vsaeh 0 {vdd}
VSAEF vsaef 0 {vdd}

* trim code, bits 0 to 4 then sign, set by the control section
VT0 t0_in 0 0
VT1 t1_in 0 0
VT2 t2_in 0 0
VT3 t3_in 0 0
VT4 t4_in 0 0
VTS ts_in 0 0
XT0 t0 t0_in vstim 0 sg13g2_buf_1
XT1 t1 t1_in vstim 0 sg13g2_buf_1
XT2 t2 t2_in vstim 0 sg13g2_buf_1
XT3 t3 t3_in vstim 0 sg13g2_buf_1
XT4 t4 t4_in vstim 0 sg13g2_buf_1
XTS ts ts_in vstim 0 sg13g2_buf_1

* strobes at 100 MHz
* SAE rises at 1.5 ns of each cycle and falls at 6.0 ns. The slice-input precharge restores the
* inputs from 6.4 to 7.5 ns, after which they settle to the bitlines for 3.5 ns. The floating
* copy's bitlines are let go at 1.0 ns and taken back at 6.4 ns; the held copy's stay on their
* sources, as the array precharge holds them in trim mode. Letting the bitlines go together with
* the input precharge would share an input's charge with its bitline and shrink the difference.
VPCH pch_in 0 pulse({vdd} 0 6.4n 0.1n 0.1n 1.0n 10n)
VHOLD hold_in 0 pulse(0 {vdd} 1.0n 0.1n 0.1n 5.3n 10n)
VSAE sae_in 0 pulse(0 {vdd} 1.5n 0.1n 0.1n 4.4n 10n)
VLOW low_in 0 0
XPCH pch_n pch_in vstim 0 sg13g2_buf_1
XHOLD hold hold_in vstim 0 sg13g2_buf_1
XSAEH saeh sae_in vsaeh 0 sg13g2_buf_4
XSAEF saef sae_in vsaef 0 sg13g2_buf_4
XLOW low low_in vstim 0 sg13g2_buf_1
CSAEH saeh 0 40f $ a quarter of the drawn core's 144 fF of SAE wire
CSAEF saef 0 40f

* bitline differences, set by the control section
VPH sph 0 {vdd}
VNH snh 0 {vdd}
VPF spf 0 {vdd}
VNF snf 0 {vdd}

* selected bitlines of each copy
* Each has the array precharge's 0.5u device to its source and 30 fF of cell junctions and wire.
XPBH blh 0 sph vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XPBBH blbh 0 snh vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XPBF blf hold spf vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XPBBF blbf hold snf vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
CBH blh 0 30f
CBBH blbh 0 30f
CBF blf 0 30f
CBBF blbf 0 30f

* column mux and both copies
* Column address 0 selects column 0 for the held copy and column 4 for the floating copy.
XMUX sa_ph sa_pf nc_p2 nc_p3 sa_nh sa_nf nc_n2 nc_n3
+ blh vdd vdd vdd blf vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ blbh vdd vdd vdd blbf vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ low low low low low low low low saeh pch_n vdd 0 colmux
XH soh sa_ph sa_nh saeh t0 t1 t2 t3 t4 ts vslh 0 study_slice
XF sof sa_pf sa_nf saef t0 t1 t2 t3 t4 ts vslf 0 study_slice
XQH qh soh vdd 0 sg13g2_inv_1
XQF qf sof vdd 0 sg13g2_inv_1

* input load copies in reset, 50 mV into a read
VLP lp 0 {vdd-0.05} ac 1
VLN ln 0 {vdd-0.05} ac 1
VLI li 0 {vdd-0.05}
XLP sol1 lp li low t0 t1 t2 t3 t4 ts vdd 0 study_slice
XLN sol2 li ln low t0 t1 t2 t3 t4 ts vdd 0 study_slice

.control
set num_threads=1
option reltol=1e-4
let supply = @vdd[dc]
let half = supply / 2
compose codes values 0 1 (-1) 7 8 (-7) (-8) 15 16 (-15) (-16) 30 31 (-30) (-31)
let count = length(codes)

* measure the input loads at 10 MHz in reset
* The extremes go in shell variables, which outlive the plot of each analysis.
set load_max = 0
set load_min = 1e6
let k = 0
while k lt count
  let code = codes[k]
  let magnitude = abs(code)
  let level0 = supply * (magnitude - 2 * floor(magnitude / 2))
  let level1 = supply * (floor(magnitude / 2) - 2 * floor(magnitude / 4))
  let level2 = supply * (floor(magnitude / 4) - 2 * floor(magnitude / 8))
  let level3 = supply * (floor(magnitude / 8) - 2 * floor(magnitude / 16))
  let level4 = supply * floor(magnitude / 16)
  let levels = supply * (code lt 0)
  alter vt0 dc = $&level0
  alter vt1 dc = $&level1
  alter vt2 dc = $&level2
  alter vt3 dc = $&level3
  alter vt4 dc = $&level4
  alter vts dc = $&levels
  ac lin 1 10meg 10meg
  let load_p = -imag(i(vlp)) / (2 * pi * 10e6) * 1e15
  let load_n = -imag(i(vln)) / (2 * pi * 10e6) * 1e15
  echo load at code $&code: INP $&load_p fF, INN $&load_n fF
  let top = $load_max
  let bottom = $load_min
  let top = (top + load_p + abs(top - load_p)) / 2
  let top = (top + load_n + abs(top - load_n)) / 2
  let bottom = (bottom + load_p - abs(bottom - load_p)) / 2
  let bottom = (bottom + load_n - abs(bottom - load_n)) / 2
  set load_max = "$&top"
  set load_min = "$&bottom"
  let k = k + 1
end
let load_max_ff = $load_max
let load_min_ff = $load_min
let load_spread_pct = 100 * (load_max_ff - load_min_ff) / load_min_ff
print load_max_ff load_min_ff load_spread_pct

* start the strobes at 100 MHz
* One transient runs on from strobe to strobe. Each stops in the reset phase at 7 ns of its
* cycle, where the code and the differences of the next are set.
save v(saef) v(sa_pf) v(sa_nf) v(xh.x0.outp) v(xh.x0.outn) v(xf.x0.outp) v(xf.x0.outn) i(vslf) i(vsaef)
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vts dc = 0
stop when time > 7n
tran 20p 100u 0 0.25n
let cycle = 1
let steps = 10
let offset_held = codes * 0
let offset_floating = codes * 0
let window_hits = 0
let undecided = 0

* search each code's flip, held and floating copies at once
* A code's window is centred where the last code's slope puts its flip. Code 1 has no slope
* to go by yet, so its window is wide.
let k = 0
while k lt count
  let code = codes[k]
  let magnitude = abs(code)
  let level0 = supply * (magnitude - 2 * floor(magnitude / 2))
  let level1 = supply * (floor(magnitude / 2) - 2 * floor(magnitude / 4))
  let level2 = supply * (floor(magnitude / 4) - 2 * floor(magnitude / 8))
  let level3 = supply * (floor(magnitude / 8) - 2 * floor(magnitude / 16))
  let level4 = supply * floor(magnitude / 16)
  let levels = supply * (code lt 0)
  alter vt0 dc = $&level0
  alter vt1 dc = $&level1
  alter vt2 dc = $&level2
  alter vt3 dc = $&level3
  alter vt4 dc = $&level4
  alter vts dc = $&levels
  if k eq 0
    let centre_held = 0
    let centre_floating = 0
    let width_held = 30
    let width_floating = 30
  else
    let last = codes[k - 1]
    if last eq 0
      let slope_held = 0
      let slope_floating = 0
      let spread_held = 12
      let spread_floating = 12
    else
      let slope_held = (offset_held[k - 1] - offset_held[0]) / last
      let slope_floating = (offset_floating[k - 1] - offset_floating[0]) / last
      let spread_held = 2 + 0.15 * abs(code * slope_held)
      let spread_floating = 2 + 0.15 * abs(code * slope_floating)
    end
    let centre_held = offset_held[0] + code * slope_held
    let centre_floating = offset_floating[0] + code * slope_floating
    let width_held = spread_held
    let width_floating = spread_floating
  end
  let tries = 0
  let searching = 1
  while searching
    let low_held = -(centre_held + width_held) / 1000
    let high_held = -(centre_held - width_held) / 1000
    let low_floating = -(centre_floating + width_floating) / 1000
    let high_floating = -(centre_floating - width_floating) / 1000
    let step = 0
    while step lt steps
      let middle_held = (low_held + high_held) / 2
      let middle_floating = (low_floating + high_floating) / 2
      let level_ph = supply + middle_held / 2
      let level_nh = supply - middle_held / 2
      let level_pf = supply + middle_floating / 2
      let level_nf = supply - middle_floating / 2
      alter vph dc = $&level_ph
      alter vnh dc = $&level_nh
      alter vpf dc = $&level_pf
      alter vnf dc = $&level_nf
      let pause = cycle * 10e-9 + 7e-9
      delete all
      stop when time > $&pause
      resume
      let sample = cycle * 10e-9 + 5.5e-9
      meas tran held_p find v(xh.x0.outp) at=$&sample
      meas tran held_n find v(xh.x0.outn) at=$&sample
      meas tran floating_p find v(xf.x0.outp) at=$&sample
      meas tran floating_n find v(xf.x0.outn) at=$&sample
      let undecided = undecided + (abs(held_p - held_n) lt half) + (abs(floating_p - floating_n) lt half)
      if held_p gt held_n
        let high_held = middle_held
      else
        let low_held = middle_held
      end
      if floating_p gt floating_n
        let high_floating = middle_floating
      else
        let low_floating = middle_floating
      end
      let cycle = cycle + 1
      let step = step + 1
    end

    * search again in a window four times as wide about a flip found at the edge
    let flip_held = (low_held + high_held) / 2
    let flip_floating = (low_floating + high_floating) / 2
    let hit_held = abs(flip_held + centre_held / 1000) gt 0.98 * width_held / 1000
    let hit_floating = abs(flip_floating + centre_floating / 1000) gt 0.98 * width_floating / 1000
    if (hit_held + hit_floating) * (tries lt 2)
      if hit_held
        let centre_held = -1000 * flip_held
        let width_held = 4 * width_held
      end
      if hit_floating
        let centre_floating = -1000 * flip_floating
        let width_floating = 4 * width_floating
      end
      let tries = tries + 1
    else
      let window_hits = window_hits + hit_held + hit_floating
      let searching = 0
    end
  end
  let offset_held[k] = -1000 * flip_held
  let offset_floating[k] = -1000 * flip_floating
  let k = k + 1
end
print codes offset_held offset_floating

* take steps at zero and at the major carries
* Steps are the offset's change from the code nearer zero, so a trim that runs backwards gives
* negative steps.
compose lower values 0 7 15 30 0 (-7) (-15) (-30)
compose upper values 1 8 16 31 (-1) (-8) (-16) (-31)
let step_held = lower * 0
let step_floating = lower * 0
let k = 0
while k lt 8
  let a = 0
  let b = 0
  let j = 0
  while j lt count
    if codes[j] eq lower[k]
      let a = j
    end
    if codes[j] eq upper[k]
      let b = j
    end
    let j = j + 1
  end
  let direction = (upper[k] gt lower[k]) * 2 - 1
  let step_held[k] = direction * (offset_held[b] - offset_held[a])
  let step_floating[k] = direction * (offset_floating[b] - offset_floating[a])
  let k = k + 1
end
let k = 0
while k lt 8
  let from_code = lower[k]
  let to_code = upper[k]
  let held = step_held[k]
  let floating = step_floating[k]
  echo step from $&from_code to $&to_code: held $&held mV, floating $&floating mV
  let k = k + 1
end
let step_held_min_mv = vecmin(step_held)
let step_held_max_mv = vecmax(step_held)
let step_floating_min_mv = vecmin(step_floating)
let step_floating_max_mv = vecmax(step_floating)
let range_floating_pos_mv = offset_floating[12] - offset_floating[0]
let range_floating_neg_mv = offset_floating[0] - offset_floating[14]
let range_held_pos_mv = offset_held[12] - offset_held[0]
let range_held_neg_mv = offset_held[0] - offset_held[14]
let offset_code0_mv = offset_floating[0]
print step_held_min_mv step_held_max_mv step_floating_min_mv step_floating_max_mv
print range_held_pos_mv range_held_neg_mv range_floating_pos_mv range_floating_neg_mv offset_code0_mv
print window_hits undecided

* time the decision with 2 mV beyond the flip
* Four strobes at code 0 then two each at +31 and -31, alternating in sign, on the floating copy.
compose final_codes values 0 0 0 0 31 31 (-31) (-31)
compose final_index values 0 0 0 0 12 12 14 14
compose final_sign values 1 (-1) 1 (-1) 1 (-1) 1 (-1)
let first_final = cycle
let k = 0
while k lt 8
  let code = final_codes[k]
  let magnitude = abs(code)
  let level0 = supply * (magnitude - 2 * floor(magnitude / 2))
  let level1 = supply * (floor(magnitude / 2) - 2 * floor(magnitude / 4))
  let level2 = supply * (floor(magnitude / 4) - 2 * floor(magnitude / 8))
  let level3 = supply * (floor(magnitude / 8) - 2 * floor(magnitude / 16))
  let level4 = supply * floor(magnitude / 16)
  let levels = supply * (code lt 0)
  alter vt0 dc = $&level0
  alter vt1 dc = $&level1
  alter vt2 dc = $&level2
  alter vt3 dc = $&level3
  alter vt4 dc = $&level4
  alter vts dc = $&levels
  let difference = (-offset_floating[final_index[k]] + 2 * final_sign[k]) / 1000
  let level_pf = supply + difference / 2
  let level_nf = supply - difference / 2
  alter vpf dc = $&level_pf
  alter vnf dc = $&level_nf
  let pause = cycle * 10e-9 + 7e-9
  delete all
  stop when time > $&pause
  resume
  let cycle = cycle + 1
  let k = k + 1
end

* measure the final strobes
let latch = abs(v(xf.x0.outp) - v(xf.x0.outn))
let common = (v(sa_pf) + v(sa_nf)) / 2
let differential = v(sa_pf) - v(sa_nf)
let decide_ns = 0
let kick_mv = 0
let k = 0
while k lt 8
  let start = (first_final + k) * 10e-9
  meas tran sae_at when v(saef)=$&half rise=1 td=$&start
  meas tran decide trig v(saef) val=$&half rise=1 td=$&start targ latch val=$&half rise=1 td=$&start
  let settled = sae_at + 0.3e-9
  meas tran common_at find common at=$&sae_at
  meas tran common_low min common from=$&sae_at to=$&settled
  meas tran differential_at find differential at=$&sae_at
  meas tran differential_late find differential at=$&settled
  let decide_ns = (decide_ns + 1e9 * decide + abs(decide_ns - 1e9 * decide)) / 2
  let kick = 1e3 * (common_at - common_low)
  let kick_mv = (kick_mv + kick + abs(kick_mv - kick)) / 2
  if k eq 0
    let kick_diff_code0_mv = 1e3 * (differential_late - differential_at)
  end
  if k eq 4
    let kick_diff_p31_mv = 1e3 * (differential_late - differential_at)
  end
  if k eq 6
    let kick_diff_m31_mv = 1e3 * (differential_late - differential_at)
  end
  let k = k + 1
end

* switched charge of a strobe at code 0
let from = first_final * 10e-9
let to = (first_final + 4) * 10e-9
meas tran slice_charge integ i(vslf) from=$&from to=$&to
meas tran sae_charge integ i(vsaef) from=$&from to=$&to
let slice_cap_ff = -1e15 * slice_charge / (4 * supply)
let sae_cap_ff = -1e15 * sae_charge / (4 * supply)
let strobes = cycle - 1
print decide_ns kick_mv kick_diff_code0_mv kick_diff_p31_mv kick_diff_m31_mv
print slice_cap_ff sae_cap_ff strobes
rusage trantime traniter tranpoints
.endc
