Arksense slice study: biased tail and trim tails of its own
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../spice/colmux.spice
.include ../../benches/blocks/study/biased.spice
.param vdd=1.20
.options method=gear
.include ../../benches/blocks/study/study.spice
.end
