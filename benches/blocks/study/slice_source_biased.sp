Arksense slice study: source-switched trim units, biased
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../spice/colmux.spice
.include ../../benches/blocks/study/source_biased.spice
.param vdd=1.20
.options method=gear
.include ../../benches/blocks/study/study.spice
.end
