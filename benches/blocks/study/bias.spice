* Bias block of the biased-tail slices: tail and trim currents, reset level of the trim units

* The rppd resistors need the kit's resistor models, here so that every deck and the offset
* search find them.
.lib cornerRES.lib res_typ

* The tail current comes from a constant-gm cell, whose current rises with temperature, and the
* trim current from a threshold-referenced cell, whose current falls with it. With the tail's
* current alone held fixed the step fell from 2.5 mV at ff to 1.0 mV at ss, since a larger tail
* throws a larger common kick onto the floating inputs, which the trim tails must follow, so the
* step goes with the ratio of trim to tail current.
.subckt sense_biased_bias VDD VSS VTAIL VTRIM VREST

* tail current, constant gm
XN0 VTAIL VTAIL VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=1 $ one finger of the tail source, so VTAIL is its gate
XN1 wide VTAIL degenerate VSS sg13_lv_nmos w=1.2u l=0.26u ng=4 $ four such fingers
XR0 degenerate VSS VSS rppd w=0.5u l=33u
XP0 wide wide VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XP1 VTAIL wide VDD VDD sg13_lv_pmos w=4u l=2u ng=1

* start-up of the tail cell
XP2 start_tail VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ weak pull-up, about 0.1 uA
XN2 start_tail VTAIL VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1
XN3 wide start_tail VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 $ weak, so the cell can take over while it still pulls

* trim current, threshold referenced
XN4 sense level VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1
XR1 level VSS VSS rppd w=0.5u l=300u $ about 150 kOhm
XN5 mirror sense level VSS sg13_lv_nmos w=16u l=0.5u ng=2 $ wide, for headroom at 1.08 V and -20 C
XP3 sense mirror VDD VDD sg13_lv_pmos w=4u l=1u ng=1
XP4 mirror mirror VDD VDD sg13_lv_pmos w=4u l=1u ng=1

* start-up of the trim cell
XP5 start_trim VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ weak pull-up, about 0.1 uA
XN6 start_trim VTRIM VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1
XN7 mirror start_trim VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 $ weak, so the cell can take over while it still pulls

* trim diode, with a copy of a trim tail's three switches
XP6 VTRIM mirror VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XN8 VTRIM VTRIM trim_foot VSS sg13_lv_nmos w=0.75u l=0.26u ng=5 $ five fingers against the LSB's two, 0.4 of the mirrored current a unit
XN9 trim_foot VDD trim_select VSS sg13_lv_nmos w=1.5u l=0.13u ng=5
XN10 trim_select VDD trim_enable VSS sg13_lv_nmos w=1.5u l=0.13u ng=5
XN11 trim_enable VDD VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=5

* reset level of the trim units
XN12 VREST level VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 $ XN4's copy, so the follower sinks the trim cell's current
XN13 VDD VDD VREST VSS sg13_lv_nmos w=1.2u l=0.26u ng=8 $ eight unit fingers, at the input's precharge level

* decoupling
XC0 VSS VTAIL VSS VSS sg13_lv_nmos w=4u l=4u ng=2
XC1 VSS VTRIM VSS VSS sg13_lv_nmos w=4u l=4u ng=2
XC2 VSS VREST VSS VSS sg13_lv_nmos w=4u l=4u ng=2
.ends

* A tail current that falls with temperature holds the pair's overdrive, where the constant-gm cell's
* rising current let the source-switched step follow the mobility from 0.64 mV at ss to 2.66 mV at ff.
.subckt sense_tail_bias VDD VSS VTAIL

* threshold-referenced cell
XN0 sense level VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1
XR0 level VSS VSS rppd w=0.5u l=300u $ about 150 kOhm
XN1 mirror sense level VSS sg13_lv_nmos w=16u l=0.5u ng=2 $ wide, for headroom at 1.08 V and -20 C
XP0 sense mirror VDD VDD sg13_lv_pmos w=4u l=1u ng=1
XP1 mirror mirror VDD VDD sg13_lv_pmos w=4u l=1u ng=1

* start-up
XP2 start VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ weak pull-up, about 0.1 uA
XN2 start VTAIL VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1
XN3 mirror start VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 $ weak, so the cell can take over while it still pulls

* tail diode
XP3 VTAIL mirror VDD VDD sg13_lv_pmos w=8u l=1u ng=2 $ four times the cell's current
XN4 VTAIL VTAIL VSS VSS sg13_lv_nmos w=0.6u l=0.26u ng=2 $ two fingers of the tail source

* decoupling
XC0 VSS VTAIL VSS VSS sg13_lv_nmos w=4u l=4u ng=2
.ends
