Arksense slice study: the first slice, gate-switched trim
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../spice/colmux.spice
.include ../../benches/blocks/study/first.spice
.param vdd=1.20
.options method=gear
.include ../../benches/blocks/study/study.spice
.end
