* Source-switched trim slice
*
* FOOT is the tail switch's source: VSS, or a bias current source below it. The latch's NMOS and
* PMOS sizes are parameters, so that the study's latch sweep instantiates one netlist.

.subckt sense_source_slice SO INP INN SAE T0 T1 T2 T3 T4 TS VDD VSS FOOT
+ params: latch_nw=3u latch_nl=0.13u latch_nng=3 latch_pw=3u latch_pl=0.13u latch_png=2

* input pair and tail
XN0 dp INP tail VSS sg13_lv_nmos w=14.4u l=0.26u ng=12 $ a code's two minimum units are 2 % of a side
XN1 dn INN tail VSS sg13_lv_nmos w=14.4u l=0.26u ng=12
XN2 tail SAE FOOT VSS sg13_lv_nmos w=6u l=0.13u ng=6 $ twice the first slice's tail, for the wider pair and the units

* latch
XN3 outn outp dp VSS sg13_lv_nmos w={latch_nw} l={latch_nl} ng={latch_nng} $ 3/0.13 um ng=3 unless set: short and small for speed, since the pair sets most of the offset
XN4 outp outn dn VSS sg13_lv_nmos w={latch_nw} l={latch_nl} ng={latch_nng}
XP0 outn outp VDD VDD sg13_lv_pmos w={latch_pw} l={latch_pl} ng={latch_png} $ 3/0.13 um ng=2 unless set
XP1 outp outn VDD VDD sg13_lv_pmos w={latch_pw} l={latch_pl} ng={latch_png}

* reset
XP2 outn SAE VDD VDD sg13_lv_pmos w=0.3u l=0.26u ng=1
XP3 outp SAE VDD VDD sg13_lv_pmos w=0.3u l=0.26u ng=1
XP4 dp SAE VDD VDD sg13_lv_pmos w=0.3u l=0.26u ng=1
XP5 dn SAE VDD VDD sg13_lv_pmos w=0.3u l=0.26u ng=1
* The tail is reset too, so its level at SAE does not depend on the time since the last strobe.
XP6 tail SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* equalizers
XP7 outp SAE outn VDD sg13_lv_pmos w=0.3u l=0.26u ng=1
XP8 outn SAE outp VDD sg13_lv_pmos w=0.3u l=0.26u ng=1
XP9 dp SAE dn VDD sg13_lv_pmos w=0.3u l=0.26u ng=1
XP10 dn SAE dp VDD sg13_lv_pmos w=0.3u l=0.26u ng=1

* output buffers
XP11 seti outn VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ threshold near half supply, above the outputs' common dip
XN5 seti outn VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP12 clri outp VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN6 clri outp VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1

* set and clear
* Both outputs dip together before the latch regenerates, so set and clear are NOR-gated.
XP13 setx outn VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP14 set clri setx VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN7 set outn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN8 set clri VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP15 clrx outp VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP16 clr seti clrx VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN9 clr outp VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN10 clr seti VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* SR latch
XP17 nq clr VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP18 q qb nq VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN11 q clr VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN12 q qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP19 nqb set VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP20 qb q nqb VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN13 qb set VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN14 qb q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* output driver
XP21 SO qb VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XN15 SO qb VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1

* sign
XP22 tsb TS VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN16 tsb TS VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1

* Trim units
* A unit is one 0.15/0.26 um device on each input, both draining into the same side and
* switched together in their common source. The inputs float from SAE on, so a unit whose
* channel forms pulls its input down. A unit on its own input alone moved that input more
* than its current moved the flip, and the trim ran backwards. With a twin on the other
* input the pull is common to both. Every device is its own instance, because one
* multi-finger device a weight gave a unit current that grew with the finger count.

* weight 1 select
XP23 selp1b T0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP24 selp1b tsb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN17 selp1b T0 selp1x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN18 selp1x tsb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP25 selp1 selp1b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ scales with the weight, so every select line dips alike when its switches turn on at SAE
XN19 selp1 selp1b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP26 seln1b T0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP27 seln1b TS VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN20 seln1b T0 seln1x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN21 seln1x TS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP28 seln1 seln1b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN22 seln1 seln1b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* weight 1 units, dp
XN23 dp INP srcp1_0 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 $ pair's length at minimum width
XN24 dp INN srcp1_0 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 $ twin on the other input
XN25 srcp1_0 selp1 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* weight 1 units, dn
XN26 dn INN srcn1_0 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN27 dn INP srcn1_0 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN28 srcn1_0 seln1 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* weight 2 select
XP29 selp2b T1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP30 selp2b tsb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN29 selp2b T1 selp2x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN30 selp2x tsb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP31 selp2 selp2b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=2
XN31 selp2 selp2b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=2
XP32 seln2b T1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP33 seln2b TS VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN32 seln2b T1 seln2x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN33 seln2x TS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP34 seln2 seln2b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=2
XN34 seln2 seln2b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=2

* weight 2 units, dp
XN35 dp INP srcp2_0 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN36 dp INN srcp2_0 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN37 srcp2_0 selp2 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN38 dp INP srcp2_1 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN39 dp INN srcp2_1 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN40 srcp2_1 selp2 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* weight 2 units, dn
XN41 dn INN srcn2_0 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN42 dn INP srcn2_0 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN43 srcn2_0 seln2 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN44 dn INN srcn2_1 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN45 dn INP srcn2_1 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN46 srcn2_1 seln2 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* weight 4 select
XP35 selp4b T2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP36 selp4b tsb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN47 selp4b T2 selp4x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN48 selp4x tsb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP37 selp4 selp4b VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=4
XN49 selp4 selp4b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4
XP38 seln4b T2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP39 seln4b TS VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN50 seln4b T2 seln4x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN51 seln4x TS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP40 seln4 seln4b VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=4
XN52 seln4 seln4b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4

* weight 4 units, dp
XN53 dp INP srcp4_0 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN54 dp INN srcp4_0 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN55 srcp4_0 selp4 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN56 dp INP srcp4_1 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN57 dp INN srcp4_1 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN58 srcp4_1 selp4 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN59 dp INP srcp4_2 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN60 dp INN srcp4_2 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN61 srcp4_2 selp4 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN62 dp INP srcp4_3 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN63 dp INN srcp4_3 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN64 srcp4_3 selp4 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* weight 4 units, dn
XN65 dn INN srcn4_0 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN66 dn INP srcn4_0 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN67 srcn4_0 seln4 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN68 dn INN srcn4_1 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN69 dn INP srcn4_1 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN70 srcn4_1 seln4 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN71 dn INN srcn4_2 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN72 dn INP srcn4_2 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN73 srcn4_2 seln4 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN74 dn INN srcn4_3 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN75 dn INP srcn4_3 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN76 srcn4_3 seln4 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* weight 8 select
XP41 selp8b T3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP42 selp8b tsb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN77 selp8b T3 selp8x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN78 selp8x tsb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP43 selp8 selp8b VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=8
XN79 selp8 selp8b VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=8
XP44 seln8b T3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP45 seln8b TS VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN80 seln8b T3 seln8x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN81 seln8x TS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP46 seln8 seln8b VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=8
XN82 seln8 seln8b VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=8

* weight 8 units, dp
XN83 dp INP srcp8_0 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN84 dp INN srcp8_0 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN85 srcp8_0 selp8 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN86 dp INP srcp8_1 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN87 dp INN srcp8_1 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN88 srcp8_1 selp8 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN89 dp INP srcp8_2 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN90 dp INN srcp8_2 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN91 srcp8_2 selp8 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN92 dp INP srcp8_3 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN93 dp INN srcp8_3 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN94 srcp8_3 selp8 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN95 dp INP srcp8_4 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN96 dp INN srcp8_4 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN97 srcp8_4 selp8 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN98 dp INP srcp8_5 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN99 dp INN srcp8_5 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN100 srcp8_5 selp8 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN101 dp INP srcp8_6 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN102 dp INN srcp8_6 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN103 srcp8_6 selp8 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN104 dp INP srcp8_7 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN105 dp INN srcp8_7 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN106 srcp8_7 selp8 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* weight 8 units, dn
XN107 dn INN srcn8_0 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN108 dn INP srcn8_0 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN109 srcn8_0 seln8 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN110 dn INN srcn8_1 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN111 dn INP srcn8_1 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN112 srcn8_1 seln8 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN113 dn INN srcn8_2 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN114 dn INP srcn8_2 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN115 srcn8_2 seln8 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN116 dn INN srcn8_3 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN117 dn INP srcn8_3 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN118 srcn8_3 seln8 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN119 dn INN srcn8_4 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN120 dn INP srcn8_4 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN121 srcn8_4 seln8 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN122 dn INN srcn8_5 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN123 dn INP srcn8_5 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN124 srcn8_5 seln8 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN125 dn INN srcn8_6 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN126 dn INP srcn8_6 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN127 srcn8_6 seln8 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN128 dn INN srcn8_7 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN129 dn INP srcn8_7 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN130 srcn8_7 seln8 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* weight 16 select
XP47 selp16b T4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP48 selp16b tsb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN131 selp16b T4 selp16x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN132 selp16x tsb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP49 selp16 selp16b VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=16
XN133 selp16 selp16b VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
XP50 seln16b T4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP51 seln16b TS VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN134 seln16b T4 seln16x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN135 seln16x TS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP52 seln16 seln16b VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=16
XN136 seln16 seln16b VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=16

* weight 16 units, dp
XN137 dp INP srcp16_0 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN138 dp INN srcp16_0 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN139 srcp16_0 selp16 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN140 dp INP srcp16_1 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN141 dp INN srcp16_1 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN142 srcp16_1 selp16 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN143 dp INP srcp16_2 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN144 dp INN srcp16_2 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN145 srcp16_2 selp16 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN146 dp INP srcp16_3 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN147 dp INN srcp16_3 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN148 srcp16_3 selp16 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN149 dp INP srcp16_4 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN150 dp INN srcp16_4 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN151 srcp16_4 selp16 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN152 dp INP srcp16_5 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN153 dp INN srcp16_5 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN154 srcp16_5 selp16 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN155 dp INP srcp16_6 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN156 dp INN srcp16_6 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN157 srcp16_6 selp16 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN158 dp INP srcp16_7 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN159 dp INN srcp16_7 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN160 srcp16_7 selp16 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN161 dp INP srcp16_8 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN162 dp INN srcp16_8 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN163 srcp16_8 selp16 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN164 dp INP srcp16_9 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN165 dp INN srcp16_9 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN166 srcp16_9 selp16 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN167 dp INP srcp16_10 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN168 dp INN srcp16_10 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN169 srcp16_10 selp16 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN170 dp INP srcp16_11 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN171 dp INN srcp16_11 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN172 srcp16_11 selp16 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN173 dp INP srcp16_12 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN174 dp INN srcp16_12 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN175 srcp16_12 selp16 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN176 dp INP srcp16_13 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN177 dp INN srcp16_13 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN178 srcp16_13 selp16 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN179 dp INP srcp16_14 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN180 dp INN srcp16_14 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN181 srcp16_14 selp16 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN182 dp INP srcp16_15 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN183 dp INN srcp16_15 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN184 srcp16_15 selp16 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* weight 16 units, dn
XN185 dn INN srcn16_0 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN186 dn INP srcn16_0 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN187 srcn16_0 seln16 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN188 dn INN srcn16_1 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN189 dn INP srcn16_1 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN190 srcn16_1 seln16 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN191 dn INN srcn16_2 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN192 dn INP srcn16_2 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN193 srcn16_2 seln16 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN194 dn INN srcn16_3 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN195 dn INP srcn16_3 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN196 srcn16_3 seln16 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN197 dn INN srcn16_4 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN198 dn INP srcn16_4 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN199 srcn16_4 seln16 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN200 dn INN srcn16_5 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN201 dn INP srcn16_5 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN202 srcn16_5 seln16 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN203 dn INN srcn16_6 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN204 dn INP srcn16_6 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN205 srcn16_6 seln16 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN206 dn INN srcn16_7 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN207 dn INP srcn16_7 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN208 srcn16_7 seln16 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN209 dn INN srcn16_8 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN210 dn INP srcn16_8 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN211 srcn16_8 seln16 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN212 dn INN srcn16_9 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN213 dn INP srcn16_9 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN214 srcn16_9 seln16 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN215 dn INN srcn16_10 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN216 dn INP srcn16_10 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN217 srcn16_10 seln16 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN218 dn INN srcn16_11 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN219 dn INP srcn16_11 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN220 srcn16_11 seln16 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN221 dn INN srcn16_12 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN222 dn INP srcn16_12 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN223 srcn16_12 seln16 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN224 dn INN srcn16_13 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN225 dn INP srcn16_13 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN226 srcn16_13 seln16 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN227 dn INN srcn16_14 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN228 dn INP srcn16_14 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN229 srcn16_14 seln16 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN230 dn INN srcn16_15 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN231 dn INP srcn16_15 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN232 srcn16_15 seln16 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends
