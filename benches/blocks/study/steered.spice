* Steered slice, drain-steered trim

.subckt steered_slice SO INP INN SAE T0 T1 T2 T3 T4 TS VDD VSS

* input pair and tails
XN0 dp INP tail VSS sg13_lv_nmos w=9.6u l=0.26u ng=8 $ 0.26u keeps the 2 nm length error near 1%
XN1 dn INN tail VSS sg13_lv_nmos w=9.6u l=0.26u ng=8
XN2 tail SAE VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3
* Each side's units take their current from a tail of their own, so the steered share is fixed
* whatever the input difference. On the main tail a 0.15u unit took 2% of the pair's current,
* and the units of both sides, sharing one tail, acted as a second pair whose gain fell with the code.
XN3 trimp SAE VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XN4 trimn SAE VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* latch
XN5 outn outp dp VSS sg13_lv_nmos w=2u l=0.13u ng=2
XN6 outp outn dn VSS sg13_lv_nmos w=2u l=0.13u ng=2
XP0 outn outp VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XP1 outp outn VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* reset
XP2 outn SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP3 outp SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP4 dp SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP5 dn SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* Both tails are reset too, or they charge through the pair and the units to a level that
* depends on how long ago the last strobe was.
XP6 tail SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP7 trimp SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP8 trimn SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* equalizers
XP9 outp SAE outn VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP10 outn SAE outp VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ XP9's mirror half
XP11 dp SAE dn VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP12 dn SAE dp VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ XP11's mirror half

* output buffers, equal latch loads in either SR state
XP13 seti outn VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN7 seti outn VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP14 clri outp VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN8 clri outp VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1

* set = outp high and outn low, clr the reverse
* Both outputs dip together before the latch regenerates, so each NOR waits for its own
* output to fall as well as for the other buffer to rise.
XP15 nset outn VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP16 set clri nset VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN9 set outn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN10 set clri VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP17 nclr outp VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP18 clr seti nclr VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN11 clr outp VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN12 clr seti VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* SR latch
XP19 nq clr VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP20 q qb nq VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN13 q clr VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN14 q qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP21 nqb set VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP22 qb q nqb VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN15 qb set VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN16 qb q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* output driver
XP23 SO qb VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XN17 SO qb VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1

* sign
XP24 tsb TS VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN18 tsb TS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* weight 1 select
* psteer is low while the INP unit drains to dn, nsteer while the INN unit drains to dp, and
* pkeep and nkeep are their inverses.
XP25 psteer0 T0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP26 psteer0 TS VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN19 psteer0 T0 pstack0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN20 pstack0 TS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP27 pkeep0 psteer0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN21 pkeep0 psteer0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP28 nsteer0 T0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP29 nsteer0 tsb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN22 nsteer0 T0 nstack0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN23 nstack0 tsb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP30 nkeep0 nsteer0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN24 nkeep0 nsteer0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* weight 1 units and their switches
XN25 unitp0 INP trimp VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 $ 0.15u fingers at the pair's length, so a unit tracks the pair's fingers
XN26 unitn0 INN trimn VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XP31 dp pkeep0 unitp0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ one 0.15u finger a unit, so every unit sees the same drop
XP32 dn psteer0 unitp0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP33 dn nkeep0 unitn0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP34 dp nsteer0 unitn0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* weight 1 balance nodes
* A steered drain node takes its junctions and its switch's channel across with the current,
* which moved the offset about five times as far as the current did and the other way. Each
* balance node copies a unit's drain node and crosses the other way, so dp and dn carry the
* same capacitance at every code.
XN27 balancep0 VSS VSS VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN28 balancen0 VSS VSS VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XP35 dp nkeep0 balancep0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP36 dn nsteer0 balancep0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP37 dn pkeep0 balancen0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP38 dp psteer0 balancen0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* weight 2 select
XP39 psteer1 T1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP40 psteer1 TS VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN29 psteer1 T1 pstack1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN30 pstack1 TS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP41 pkeep1 psteer1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN31 pkeep1 psteer1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP42 nsteer1 T1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP43 nsteer1 tsb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN32 nsteer1 T1 nstack1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN33 nstack1 tsb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP44 nkeep1 nsteer1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN34 nkeep1 nsteer1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* weight 2 units and their switches
XN35 unitp1 INP trimp VSS sg13_lv_nmos w=0.3u l=0.26u ng=2
XN36 unitn1 INN trimn VSS sg13_lv_nmos w=0.3u l=0.26u ng=2
XP45 dp pkeep1 unitp1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=2
XP46 dn psteer1 unitp1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=2
XP47 dn nkeep1 unitn1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=2
XP48 dp nsteer1 unitn1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=2

* weight 2 balance nodes
XN37 balancep1 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=2
XN38 balancen1 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=2
XP49 dp nkeep1 balancep1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=2
XP50 dn nsteer1 balancep1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=2
XP51 dn pkeep1 balancen1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=2
XP52 dp psteer1 balancen1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=2

* weight 4 select
XP53 psteer2 T2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP54 psteer2 TS VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN39 psteer2 T2 pstack2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN40 pstack2 TS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP55 pkeep2 psteer2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN41 pkeep2 psteer2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP56 nsteer2 T2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP57 nsteer2 tsb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN42 nsteer2 T2 nstack2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN43 nstack2 tsb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP58 nkeep2 nsteer2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN44 nkeep2 nsteer2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* weight 4 units and their switches
XN45 unitp2 INP trimp VSS sg13_lv_nmos w=0.6u l=0.26u ng=4
XN46 unitn2 INN trimn VSS sg13_lv_nmos w=0.6u l=0.26u ng=4
XP59 dp pkeep2 unitp2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=4
XP60 dn psteer2 unitp2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=4
XP61 dn nkeep2 unitn2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=4
XP62 dp nsteer2 unitn2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=4

* weight 4 balance nodes
XN47 balancep2 VSS VSS VSS sg13_lv_nmos w=0.6u l=0.26u ng=4
XN48 balancen2 VSS VSS VSS sg13_lv_nmos w=0.6u l=0.26u ng=4
XP63 dp nkeep2 balancep2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=4
XP64 dn nsteer2 balancep2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=4
XP65 dn pkeep2 balancen2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=4
XP66 dp psteer2 balancen2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=4

* weight 8 select
XP67 psteer3 T3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP68 psteer3 TS VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN49 psteer3 T3 pstack3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN50 pstack3 TS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP69 pkeep3 psteer3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN51 pkeep3 psteer3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP70 nsteer3 T3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP71 nsteer3 tsb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN52 nsteer3 T3 nstack3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN53 nstack3 tsb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP72 nkeep3 nsteer3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN54 nkeep3 nsteer3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* weight 8 units and their switches
XN55 unitp3 INP trimp VSS sg13_lv_nmos w=1.2u l=0.26u ng=8
XN56 unitn3 INN trimn VSS sg13_lv_nmos w=1.2u l=0.26u ng=8
XP73 dp pkeep3 unitp3 VDD sg13_lv_pmos w=1.2u l=0.13u ng=8
XP74 dn psteer3 unitp3 VDD sg13_lv_pmos w=1.2u l=0.13u ng=8
XP75 dn nkeep3 unitn3 VDD sg13_lv_pmos w=1.2u l=0.13u ng=8
XP76 dp nsteer3 unitn3 VDD sg13_lv_pmos w=1.2u l=0.13u ng=8

* weight 8 balance nodes
XN57 balancep3 VSS VSS VSS sg13_lv_nmos w=1.2u l=0.26u ng=8
XN58 balancen3 VSS VSS VSS sg13_lv_nmos w=1.2u l=0.26u ng=8
XP77 dp nkeep3 balancep3 VDD sg13_lv_pmos w=1.2u l=0.13u ng=8
XP78 dn nsteer3 balancep3 VDD sg13_lv_pmos w=1.2u l=0.13u ng=8
XP79 dn pkeep3 balancen3 VDD sg13_lv_pmos w=1.2u l=0.13u ng=8
XP80 dp psteer3 balancen3 VDD sg13_lv_pmos w=1.2u l=0.13u ng=8

* weight 16 select
XP81 psteer4 T4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP82 psteer4 TS VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN59 psteer4 T4 pstack4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN60 pstack4 TS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP83 pkeep4 psteer4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN61 pkeep4 psteer4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP84 nsteer4 T4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP85 nsteer4 tsb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN62 nsteer4 T4 nstack4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN63 nstack4 tsb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP86 nkeep4 nsteer4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN64 nkeep4 nsteer4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* weight 16 units and their switches
XN65 unitp4 INP trimp VSS sg13_lv_nmos w=2.4u l=0.26u ng=16
XN66 unitn4 INN trimn VSS sg13_lv_nmos w=2.4u l=0.26u ng=16
XP87 dp pkeep4 unitp4 VDD sg13_lv_pmos w=2.4u l=0.13u ng=16
XP88 dn psteer4 unitp4 VDD sg13_lv_pmos w=2.4u l=0.13u ng=16
XP89 dn nkeep4 unitn4 VDD sg13_lv_pmos w=2.4u l=0.13u ng=16
XP90 dp nsteer4 unitn4 VDD sg13_lv_pmos w=2.4u l=0.13u ng=16

* weight 16 balance nodes
XN67 balancep4 VSS VSS VSS sg13_lv_nmos w=2.4u l=0.26u ng=16
XN68 balancen4 VSS VSS VSS sg13_lv_nmos w=2.4u l=0.26u ng=16
XP91 dp nkeep4 balancep4 VDD sg13_lv_pmos w=2.4u l=0.13u ng=16
XP92 dn nsteer4 balancep4 VDD sg13_lv_pmos w=2.4u l=0.13u ng=16
XP93 dn pkeep4 balancen4 VDD sg13_lv_pmos w=2.4u l=0.13u ng=16
XP94 dp psteer4 balancen4 VDD sg13_lv_pmos w=2.4u l=0.13u ng=16
.ends

.subckt study_slice SO INP INN SAE T0 T1 T2 T3 T4 TS VDD VSS
X0 SO INP INN SAE T0 T1 T2 T3 T4 TS VDD VSS steered_slice
.ends

.subckt sense_core SO0 SO1 SO2 SO3 SA_P0 SA_P1 SA_P2 SA_P3 SA_N0 SA_N1 SA_N2 SA_N3 SAE
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11
+ TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 VDD VSS
X0 SO0 SA_P0 SA_N0 SAE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD VSS steered_slice
X1 SO1 SA_P1 SA_N1 SAE TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 VDD VSS steered_slice
X2 SO2 SA_P2 SA_N2 SAE TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 VDD VSS steered_slice
X3 SO3 SA_P3 SA_N3 SAE TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 VDD VSS steered_slice
.ends
