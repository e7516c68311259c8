* Arksense sense amplifiers: four StrongARM slices with a source-switched trim, each on a tail
* current source that one threshold-referenced bias cell sets for the whole core

.subckt sense_core SO0 SO1 SO2 SO3 SA_P0 SA_P1 SA_P2 SA_P3 SA_N0 SA_N1 SA_N2 SA_N3 SAE
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11
+ TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 VDD VSS
X0 SO0 SA_P0 SA_N0 SAE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD VSS vtail sense_core_slice
X1 SO1 SA_P1 SA_N1 SAE TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 VDD VSS vtail sense_core_slice
X2 SO2 SA_P2 SA_N2 SAE TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 VDD VSS vtail sense_core_slice
X3 SO3 SA_P3 SA_N3 SAE TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 VDD VSS vtail sense_core_slice
XB VDD VSS vtail sense_tail_bias
.ends

* Tail bias. A threshold-referenced cell sets a current that falls as the threshold falls, so the
* tail's overdrive, and with it the trim step, moves less from ss to ff than on a tail switch alone
* (step spread 3.2 against 3.8 in the slice study at tt, ss and ff).
.subckt sense_tail_bias VDD VSS VTAIL
XN0 sense level VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 $ long, so its threshold and not its length sets the level
XR0 level VSS VSS rppd w=0.5u l=300u $ about 150 kOhm, about 3 uA at the threshold
XN1 mirror sense level VSS sg13_lv_nmos w=16u l=0.5u ng=2 $ wide, for headroom at 1.08 V and -20 C
XP0 sense mirror VDD VDD sg13_lv_pmos w=4u l=1u ng=1
XP1 mirror mirror VDD VDD sg13_lv_pmos w=4u l=1u ng=1
* start-up
XP2 start VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ weak pull-up, about 0.1 uA
XN2 start VTAIL VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1
XN3 mirror start VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 $ weak, so the cell can take over while it still pulls
* tail diode
XP3 VTAIL mirror VDD VDD sg13_lv_pmos w=8u l=1u ng=2 $ four times the cell's current
XN4 VTAIL VTAIL VSS VSS sg13_lv_nmos w=0.6u l=0.26u ng=2 $ two fingers of a tail source's 144
* decoupling, against SAE's kick through the four tail sources
XC0 VSS VTAIL VSS VSS sg13_lv_nmos w=4u l=4u ng=2
.ends

.subckt sense_core_slice SO INP INN SAE T0 T1 T2 T3 T4 TS VDD VSS VTAIL

* input pair and tail
XN0 dp INP tail VSS sg13_lv_nmos w=9.6u l=0.26u ng=8 $ 0.26u keeps the 2 nm length error near 1 %; 9.6u gives a range of 42 mV a side at ss, where 14.4u gave 27 mV
XN1 dn INN tail VSS sg13_lv_nmos w=9.6u l=0.26u ng=8
XN2 tail SAE foot VSS sg13_lv_nmos w=6u l=0.13u ng=6 $ tail switch, short for a low drop above the current source
XN3 foot VTAIL VSS VSS sg13_lv_nmos w=43.2u l=0.26u ng=144 $ 72 times the bias diode's two fingers: about 0.4 mA at tt

* latch
XN4 outn outp dp VSS sg13_lv_nmos w=6u l=0.26u ng=6 $ 0.26u and 6u took the untrimmed sigma from 6.1 to 3.7 mV over 120 values; decides in 0.68 ns at ss
XN5 outp outn dn VSS sg13_lv_nmos w=6u l=0.26u ng=6
XP0 outn outp VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 $ small, so the latch's load stays light
XP1 outp outn VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2

* reset
XP2 outn SAE VDD VDD sg13_lv_pmos w=0.3u l=0.26u ng=1 $ 0.26u halves the length error of their turn-off under SAE
XP3 outp SAE VDD VDD sg13_lv_pmos w=0.3u l=0.26u ng=1
XP4 dp SAE VDD VDD sg13_lv_pmos w=0.3u l=0.26u ng=1
XP5 dn SAE VDD VDD sg13_lv_pmos w=0.3u l=0.26u ng=1
* The tail is reset too, so its level at SAE does not depend on the time since the last strobe.
XP6 tail SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* Equalizers, in mirrored halves: the reset devices alone left the nodes apart after a decision,
* which the next strobe took as an offset toward the last decision.
XP7 outp SAE outn VDD sg13_lv_pmos w=0.3u l=0.26u ng=1
XP8 outn SAE outp VDD sg13_lv_pmos w=0.3u l=0.26u ng=1
XP9 dp SAE dn VDD sg13_lv_pmos w=0.3u l=0.26u ng=1
XP10 dn SAE dp VDD sg13_lv_pmos w=0.3u l=0.26u ng=1

* output buffers, equal latch loads in either SR state
XP11 seti outn VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ threshold near half supply, above the outputs' common dip
XN6 seti outn VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP12 clri outp VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN7 clri outp VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1

* set and clear. Both outputs dip together before the latch regenerates, so set and clear are
* NOR-gated: two plain inverters went high at once and pulsed SO.
XP13 setx outn VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ series pull-up of the NOR
XP14 set clri setx VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN8 set outn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ drives only the SR latch's two gates
XN9 set clri VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP15 clrx outp VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP16 clr seti clrx VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN10 clr outp VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN11 clr seti VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* SR latch
XP17 nq clr VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP18 q qb nq VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN12 q clr VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN13 q qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP19 nqb set VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP20 qb q nqb VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN14 qb set VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN15 qb q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* output driver
XP21 SO qb VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ drives the control block's Q latch and its wire
XN16 SO qb VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1

* sign
XP22 tsb TS VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN17 tsb TS VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1

* Trim. A unit is one 0.15/0.26 um device on each input, both draining into the same side and
* switched in their common source, so its gates never leave their inputs and each input's load
* does not move with the code (0.07 % in the slice study). A unit on its own input alone moved
* that input more than its current moved the flip, and the trim ran backwards; with a twin on
* the other input the pull is common to both. Weight W is W units in parallel, written with the
* kit's multiplier m=W: the kit scales the threshold and mobility mismatch by 1/sqrt(m), as for W
* separate units, and draws the 4 nm width error once for all W, which errs on the wide side.
* Positive codes (TS low) pull dp, negative codes dn.

* weight 1, bit T0
XSp1a selp1b T0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ NAND of the bit and the sign
XSp1b selp1b tsb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XSp1c selp1b T0 selp1x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSp1d selp1x tsb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSp1e selp1 selp1b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ scales with the weight, so every select line dips alike when its switches turn on at SAE
XSp1f selp1 selp1b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XSn1a seln1b T0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XSn1b seln1b TS VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XSn1c seln1b T0 seln1x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSn1d seln1x TS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSn1e seln1 seln1b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XSn1f seln1 seln1b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XUp1a dp INP srcp1 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 m=1 $ the pair's length at minimum width
XUp1b dp INN srcp1 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 m=1 $ twin on the other input, so the unit's pull on the floating inputs is common
XUp1c srcp1 selp1 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ source switch, off between strobes
XUn1a dn INN srcn1 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 m=1
XUn1b dn INP srcn1 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 m=1
XUn1c srcn1 seln1 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* weight 2, bit T1
XSp2a selp2b T1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XSp2b selp2b tsb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XSp2c selp2b T1 selp2x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSp2d selp2x tsb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSp2e selp2 selp2b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=2
XSp2f selp2 selp2b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=2
XSn2a seln2b T1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XSn2b seln2b TS VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XSn2c seln2b T1 seln2x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSn2d seln2x TS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSn2e seln2 seln2b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=2
XSn2f seln2 seln2b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=2
XUp2a dp INP srcp2 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 m=2
XUp2b dp INN srcp2 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 m=2
XUp2c srcp2 selp2 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2
XUn2a dn INN srcn2 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 m=2
XUn2b dn INP srcn2 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 m=2
XUn2c srcn2 seln2 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2

* weight 4, bit T2
XSp4a selp4b T2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XSp4b selp4b tsb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XSp4c selp4b T2 selp4x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSp4d selp4x tsb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSp4e selp4 selp4b VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=4
XSp4f selp4 selp4b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4
XSn4a seln4b T2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XSn4b seln4b TS VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XSn4c seln4b T2 seln4x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSn4d seln4x TS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSn4e seln4 seln4b VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=4
XSn4f seln4 seln4b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=4
XUp4a dp INP srcp4 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 m=4
XUp4b dp INN srcp4 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 m=4
XUp4c srcp4 selp4 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4
XUn4a dn INN srcn4 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 m=4
XUn4b dn INP srcn4 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 m=4
XUn4c srcn4 seln4 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4

* weight 8, bit T3
XSp8a selp8b T3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XSp8b selp8b tsb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XSp8c selp8b T3 selp8x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSp8d selp8x tsb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSp8e selp8 selp8b VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=8
XSp8f selp8 selp8b VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=8
XSn8a seln8b T3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XSn8b seln8b TS VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XSn8c seln8b T3 seln8x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSn8d seln8x TS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSn8e seln8 seln8b VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=8
XSn8f seln8 seln8b VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=8
XUp8a dp INP srcp8 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 m=8
XUp8b dp INN srcp8 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 m=8
XUp8c srcp8 selp8 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8
XUn8a dn INN srcn8 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 m=8
XUn8b dn INP srcn8 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 m=8
XUn8c srcn8 seln8 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8

* weight 16, bit T4
XSp16a selp16b T4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XSp16b selp16b tsb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XSp16c selp16b T4 selp16x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSp16d selp16x tsb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSp16e selp16 selp16b VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=16
XSp16f selp16 selp16b VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
XSn16a seln16b T4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XSn16b seln16b TS VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XSn16c seln16b T4 seln16x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSn16d seln16x TS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSn16e seln16 seln16b VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=16
XSn16f seln16 seln16b VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
XUp16a dp INP srcp16 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 m=16
XUp16b dp INN srcp16 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 m=16
XUp16c srcp16 selp16 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16
XUn16a dn INN srcn16 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 m=16
XUn16b dn INP srcn16 VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 m=16
XUn16c srcn16 seln16 tail VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16
.ends
