* Biased-tail slice, trim tails of its own

.include bias.spice

.subckt sense_biased_slice SO INP INN SAE T0 T1 T2 T3 T4 TS VDD VSS VTAIL VTRIM VREST

* input pair and biased tail
XN0 dp INP tail VSS sg13_lv_nmos w=9.6u l=0.26u ng=8 $ the first slice's pair, which now sets the offset alone
XN1 dn INN tail VSS sg13_lv_nmos w=9.6u l=0.26u ng=8
XN2 tail SAE sink VSS sg13_lv_nmos w=4u l=0.13u ng=4 $ above the current source, so its drop does not move the tail current
XN3 sink VTAIL VSS VSS sg13_lv_nmos w=14.4u l=0.26u ng=48 $ 48 copies of the bias block's 0.3/0.26 um diode, about 300 uA at tt

* latch
XN4 outn outp dp VSS sg13_lv_nmos w=2u l=0.13u ng=2
XN5 outp outn dn VSS sg13_lv_nmos w=2u l=0.13u ng=2
XP0 outn outp VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XP1 outp outn VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* reset
* Short reset and equalize devices halve the channel charge that SAE's rise throws onto the small
* latch nodes, which lifted both outputs 0.15 V above the supply at 0.26 um.
XP2 outn SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP3 outp SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP4 dp SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP5 dn SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP6 tail SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP7 outp SAE outn VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP8 outn SAE outp VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ XP7's mirror half
XP9 dp SAE dn VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP10 dn SAE dp VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ XP9's mirror half

* output buffers, equal latch loads in either SR state
XP11 seti outn VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN6 seti outn VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP12 clri outp VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN7 clri outp VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1

* set = outp high and outn low, clr the reverse
XP13 ns1 outn VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP14 set clri ns1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN8 set outn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN9 set clri VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP15 nc1 outp VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP16 clr seti nc1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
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
XP21 SO qb VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XN16 SO qb VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1

* sign and reset enable
XP22 tsb TS VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN17 tsb TS VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP23 saeb SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN18 saeb SAE VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1

* trim units
* Each unit sits on its own input and drains into its own side, and a trim tail under it carries
* a fixed current from VTRIM. The bit and sign switch a side's trim tail on below its source, and
* SAE gates each weight. Every weight is built of 0.15 um fingers in even numbers with the unit's
* source node on the device's inner (drain) diffusions, so the node's junction grows exactly with
* the weight: with one-finger units the LSB came out 25 % weaker per unit than the MSB. In reset the
* sources are held at VREST, just above the level at which they run, so every strobe starts the
* same however long the slice was idle.

* weight 1
XN40 source_p0 INP dp VSS sg13_lv_nmos w=0.3u l=0.26u ng=2 $ the pair's length; drain terminal on the source node, see above
XN41 source_p0 VTRIM foot_p0 VSS sg13_lv_nmos w=0.3u l=0.26u ng=2 $ copies of the bias block's trim diode finger
XN42 foot_p0 T0 select_p0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XN43 select_p0 tsb enable0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XN44 source_p0 saeb VREST VSS sg13_lv_nmos w=0.3u l=0.13u ng=2
XN45 source_n0 INN dn VSS sg13_lv_nmos w=0.3u l=0.26u ng=2
XN46 source_n0 VTRIM foot_n0 VSS sg13_lv_nmos w=0.3u l=0.26u ng=2
XN47 foot_n0 T0 select_n0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XN48 select_n0 TS enable0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XN49 source_n0 saeb VREST VSS sg13_lv_nmos w=0.3u l=0.13u ng=2
XN50 enable0 SAE VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=4

* weight 2
XN51 source_p1 INP dp VSS sg13_lv_nmos w=0.6u l=0.26u ng=4
XN52 source_p1 VTRIM foot_p1 VSS sg13_lv_nmos w=0.6u l=0.26u ng=4
XN53 foot_p1 T1 select_p1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=4
XN54 select_p1 tsb enable1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=4
XN55 source_p1 saeb VREST VSS sg13_lv_nmos w=0.6u l=0.13u ng=4
XN56 source_n1 INN dn VSS sg13_lv_nmos w=0.6u l=0.26u ng=4
XN57 source_n1 VTRIM foot_n1 VSS sg13_lv_nmos w=0.6u l=0.26u ng=4
XN58 foot_n1 T1 select_n1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=4
XN59 select_n1 TS enable1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=4
XN60 source_n1 saeb VREST VSS sg13_lv_nmos w=0.6u l=0.13u ng=4
XN61 enable1 SAE VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=8

* weight 4
XN62 source_p2 INP dp VSS sg13_lv_nmos w=1.2u l=0.26u ng=8
XN63 source_p2 VTRIM foot_p2 VSS sg13_lv_nmos w=1.2u l=0.26u ng=8
XN64 foot_p2 T2 select_p2 VSS sg13_lv_nmos w=2.4u l=0.13u ng=8
XN65 select_p2 tsb enable2 VSS sg13_lv_nmos w=2.4u l=0.13u ng=8
XN66 source_p2 saeb VREST VSS sg13_lv_nmos w=1.2u l=0.13u ng=8
XN67 source_n2 INN dn VSS sg13_lv_nmos w=1.2u l=0.26u ng=8
XN68 source_n2 VTRIM foot_n2 VSS sg13_lv_nmos w=1.2u l=0.26u ng=8
XN69 foot_n2 T2 select_n2 VSS sg13_lv_nmos w=2.4u l=0.13u ng=8
XN70 select_n2 TS enable2 VSS sg13_lv_nmos w=2.4u l=0.13u ng=8
XN71 source_n2 saeb VREST VSS sg13_lv_nmos w=1.2u l=0.13u ng=8
XN72 enable2 SAE VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=16

* weight 8
XN73 source_p3 INP dp VSS sg13_lv_nmos w=2.4u l=0.26u ng=16
XN74 source_p3 VTRIM foot_p3 VSS sg13_lv_nmos w=2.4u l=0.26u ng=16
XN75 foot_p3 T3 select_p3 VSS sg13_lv_nmos w=4.8u l=0.13u ng=16
XN76 select_p3 tsb enable3 VSS sg13_lv_nmos w=4.8u l=0.13u ng=16
XN77 source_p3 saeb VREST VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
XN78 source_n3 INN dn VSS sg13_lv_nmos w=2.4u l=0.26u ng=16
XN79 source_n3 VTRIM foot_n3 VSS sg13_lv_nmos w=2.4u l=0.26u ng=16
XN80 foot_n3 T3 select_n3 VSS sg13_lv_nmos w=4.8u l=0.13u ng=16
XN81 select_n3 TS enable3 VSS sg13_lv_nmos w=4.8u l=0.13u ng=16
XN82 source_n3 saeb VREST VSS sg13_lv_nmos w=2.4u l=0.13u ng=16
XN83 enable3 SAE VSS VSS sg13_lv_nmos w=9.6u l=0.13u ng=32

* weight 16
XN84 source_p4 INP dp VSS sg13_lv_nmos w=4.8u l=0.26u ng=32
XN85 source_p4 VTRIM foot_p4 VSS sg13_lv_nmos w=4.8u l=0.26u ng=32
XN86 foot_p4 T4 select_p4 VSS sg13_lv_nmos w=9.6u l=0.13u ng=32
XN87 select_p4 tsb enable4 VSS sg13_lv_nmos w=9.6u l=0.13u ng=32
XN88 source_p4 saeb VREST VSS sg13_lv_nmos w=4.8u l=0.13u ng=32
XN89 source_n4 INN dn VSS sg13_lv_nmos w=4.8u l=0.26u ng=32
XN90 source_n4 VTRIM foot_n4 VSS sg13_lv_nmos w=4.8u l=0.26u ng=32
XN91 foot_n4 T4 select_n4 VSS sg13_lv_nmos w=9.6u l=0.13u ng=32
XN92 select_n4 TS enable4 VSS sg13_lv_nmos w=9.6u l=0.13u ng=32
XN93 source_n4 saeb VREST VSS sg13_lv_nmos w=4.8u l=0.13u ng=32
XN94 enable4 SAE VSS VSS sg13_lv_nmos w=19.2u l=0.13u ng=64
.ends

.subckt study_slice SO INP INN SAE T0 T1 T2 T3 T4 TS VDD VSS
X0 SO INP INN SAE T0 T1 T2 T3 T4 TS VDD VSS tail_bias trim_bias reset_level sense_biased_slice
XB VDD VSS tail_bias trim_bias reset_level sense_biased_bias
.ends

.subckt sense_core SO0 SO1 SO2 SO3 SA_P0 SA_P1 SA_P2 SA_P3 SA_N0 SA_N1 SA_N2 SA_N3 SAE
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11
+ TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 VDD VSS
X0 SO0 SA_P0 SA_N0 SAE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD VSS tail_bias trim_bias reset_level sense_biased_slice
X1 SO1 SA_P1 SA_N1 SAE TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 VDD VSS tail_bias trim_bias reset_level sense_biased_slice
X2 SO2 SA_P2 SA_N2 SAE TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 VDD VSS tail_bias trim_bias reset_level sense_biased_slice
X3 SO3 SA_P3 SA_N3 SAE TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 VDD VSS tail_bias trim_bias reset_level sense_biased_slice
XB VDD VSS tail_bias trim_bias reset_level sense_biased_bias
.ends
