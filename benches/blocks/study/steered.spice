* Steered slice, drain-steered trim

.subckt steered_slice SO INP INN SAE T0 T1 T2 T3 T4 TS VDD VSS

* input pair and tails
XN0 dp INP tail VSS sg13_lv_nmos w=12.8u l=0.26u ng=8 $ 0.26u keeps the 2 nm length error near 1%
XN1 dn INN tail VSS sg13_lv_nmos w=12.8u l=0.26u ng=8
XN2 tail SAE VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3
* Each side's units take their current from a tail of their own, so the steered share is fixed
* whatever the input difference. On the main tail a 0.15u unit took 2% of a 9.6u pair's current,
* and the units of both sides, sharing one tail, acted as a second pair whose gain fell with the code.
XN3 trimp SAE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN4 trimn SAE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* latch
XN5 outn outp dp VSS sg13_lv_nmos w=3u l=0.26u ng=3 $ 0.26u halves the 2 nm length error; at 2/0.13u this latch set most of the offset sigma
XN6 outp outn dn VSS sg13_lv_nmos w=3u l=0.26u ng=3
XP0 outn outp VDD VDD sg13_lv_pmos w=1.5u l=0.26u ng=1 $ 0.26u for the same reason
XP1 outp outn VDD VDD sg13_lv_pmos w=1.5u l=0.26u ng=1

* reset
XP2 outn SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP3 outp SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP4 dp SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP5 dn SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* The tails are reset too, or they charge through the pair and the units to a level that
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
* Both outputs dip together before the latch regenerates, which took two plain inverters high
* at once and pulsed SO.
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
* pcode and ncode are low while the weight is steered, on the INP and the INN side. The
* switch gates are driven by inverters sized with the weight, because dp and dn swing rail to
* rail under them every strobe: with 0.3u drivers the weight-16 gates bounced far enough to
* move that weight's step by a fifth.
XP25 pcode0 T0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP26 pcode0 TS VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN19 pcode0 T0 pstack0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN20 pstack0 TS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP27 pkeep0 pcode0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN21 pkeep0 pcode0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP28 psteer0 pkeep0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN22 psteer0 pkeep0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP29 ncode0 T0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP30 ncode0 tsb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN23 ncode0 T0 nstack0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN24 nstack0 tsb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP31 nkeep0 ncode0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN25 nkeep0 ncode0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP32 nsteer0 nkeep0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN26 nsteer0 nkeep0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* weight 1 units and their switches
XN27 unitp0 INP trimp VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 $ minimum finger at the pair's length; the units' own tail, not their width, sets their share
XN28 unitn0 INN trimn VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XP33 dp pkeep0 unitp0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ one 0.15u finger a unit, so every unit sees the same drop
XP34 dn psteer0 unitp0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP35 dn nkeep0 unitn0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP36 dp nsteer0 unitn0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* weight 1 balance nodes
* A steered drain node takes its junctions and its switch's channel across with the current,
* which moved the offset about five times as far as the current did and the other way. Each
* balance node copies a unit's drain node and crosses the other way, so dp and dn carry the
* same capacitance at every code.
XN29 balancep0 VSS VSS VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XN30 balancen0 VSS VSS VSS sg13_lv_nmos w=0.15u l=0.26u ng=1
XP37 dp nkeep0 balancep0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP38 dn nsteer0 balancep0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP39 dn pkeep0 balancen0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP40 dp psteer0 balancen0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* weight 2 select
XP41 pcode1 T1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP42 pcode1 TS VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN31 pcode1 T1 pstack1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN32 pstack1 TS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP43 pkeep1 pcode1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN33 pkeep1 pcode1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP44 psteer1 pkeep1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN34 psteer1 pkeep1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP45 ncode1 T1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP46 ncode1 tsb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN35 ncode1 T1 nstack1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN36 nstack1 tsb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP47 nkeep1 ncode1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN37 nkeep1 ncode1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP48 nsteer1 nkeep1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN38 nsteer1 nkeep1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* weight 2 units and their switches
XN39 unitp1 INP trimp VSS sg13_lv_nmos w=0.3u l=0.26u ng=2
XN40 unitn1 INN trimn VSS sg13_lv_nmos w=0.3u l=0.26u ng=2
XP49 dp pkeep1 unitp1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=2
XP50 dn psteer1 unitp1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=2
XP51 dn nkeep1 unitn1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=2
XP52 dp nsteer1 unitn1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=2

* weight 2 balance nodes
XN41 balancep1 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=2
XN42 balancen1 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.26u ng=2
XP53 dp nkeep1 balancep1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=2
XP54 dn nsteer1 balancep1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=2
XP55 dn pkeep1 balancen1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=2
XP56 dp psteer1 balancen1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=2

* weight 4 select
XP57 pcode2 T2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP58 pcode2 TS VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN43 pcode2 T2 pstack2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN44 pstack2 TS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP59 pkeep2 pcode2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XN45 pkeep2 pcode2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XP60 psteer2 pkeep2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XN46 psteer2 pkeep2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XP61 ncode2 T2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP62 ncode2 tsb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN47 ncode2 T2 nstack2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN48 nstack2 tsb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP63 nkeep2 ncode2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XN49 nkeep2 ncode2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XP64 nsteer2 nkeep2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XN50 nsteer2 nkeep2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* weight 4 units and their switches
XN51 unitp2 INP trimp VSS sg13_lv_nmos w=0.6u l=0.26u ng=4
XN52 unitn2 INN trimn VSS sg13_lv_nmos w=0.6u l=0.26u ng=4
XP65 dp pkeep2 unitp2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=4
XP66 dn psteer2 unitp2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=4
XP67 dn nkeep2 unitn2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=4
XP68 dp nsteer2 unitn2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=4

* weight 4 balance nodes
XN53 balancep2 VSS VSS VSS sg13_lv_nmos w=0.6u l=0.26u ng=4
XN54 balancen2 VSS VSS VSS sg13_lv_nmos w=0.6u l=0.26u ng=4
XP69 dp nkeep2 balancep2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=4
XP70 dn nsteer2 balancep2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=4
XP71 dn pkeep2 balancen2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=4
XP72 dp psteer2 balancen2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=4

* weight 8 select
XP73 pcode3 T3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP74 pcode3 TS VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN55 pcode3 T3 pstack3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN56 pstack3 TS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP75 pkeep3 pcode3 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
XN57 pkeep3 pcode3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XP76 psteer3 pkeep3 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
XN58 psteer3 pkeep3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XP77 ncode3 T3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP78 ncode3 tsb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN59 ncode3 T3 nstack3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN60 nstack3 tsb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP79 nkeep3 ncode3 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
XN61 nkeep3 ncode3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XP80 nsteer3 nkeep3 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
XN62 nsteer3 nkeep3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1

* weight 8 units and their switches
XN63 unitp3 INP trimp VSS sg13_lv_nmos w=1.2u l=0.26u ng=8
XN64 unitn3 INN trimn VSS sg13_lv_nmos w=1.2u l=0.26u ng=8
XP81 dp pkeep3 unitp3 VDD sg13_lv_pmos w=1.2u l=0.13u ng=8
XP82 dn psteer3 unitp3 VDD sg13_lv_pmos w=1.2u l=0.13u ng=8
XP83 dn nkeep3 unitn3 VDD sg13_lv_pmos w=1.2u l=0.13u ng=8
XP84 dp nsteer3 unitn3 VDD sg13_lv_pmos w=1.2u l=0.13u ng=8

* weight 8 balance nodes
XN65 balancep3 VSS VSS VSS sg13_lv_nmos w=1.2u l=0.26u ng=8
XN66 balancen3 VSS VSS VSS sg13_lv_nmos w=1.2u l=0.26u ng=8
XP85 dp nkeep3 balancep3 VDD sg13_lv_pmos w=1.2u l=0.13u ng=8
XP86 dn nsteer3 balancep3 VDD sg13_lv_pmos w=1.2u l=0.13u ng=8
XP87 dn pkeep3 balancen3 VDD sg13_lv_pmos w=1.2u l=0.13u ng=8
XP88 dp psteer3 balancen3 VDD sg13_lv_pmos w=1.2u l=0.13u ng=8

* weight 16 select
XP89 pcode4 T4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP90 pcode4 TS VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN67 pcode4 T4 pstack4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN68 pstack4 TS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP91 pkeep4 pcode4 VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=1
XN69 pkeep4 pcode4 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1
XP92 psteer4 pkeep4 VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=1
XN70 psteer4 pkeep4 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1
XP93 ncode4 T4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP94 ncode4 tsb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN71 ncode4 T4 nstack4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN72 nstack4 tsb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP95 nkeep4 ncode4 VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=1
XN73 nkeep4 ncode4 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1
XP96 nsteer4 nkeep4 VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=1
XN74 nsteer4 nkeep4 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1

* weight 16 units and their switches
XN75 unitp4 INP trimp VSS sg13_lv_nmos w=2.4u l=0.26u ng=16
XN76 unitn4 INN trimn VSS sg13_lv_nmos w=2.4u l=0.26u ng=16
XP97 dp pkeep4 unitp4 VDD sg13_lv_pmos w=2.4u l=0.13u ng=16
XP98 dn psteer4 unitp4 VDD sg13_lv_pmos w=2.4u l=0.13u ng=16
XP99 dn nkeep4 unitn4 VDD sg13_lv_pmos w=2.4u l=0.13u ng=16
XP100 dp nsteer4 unitn4 VDD sg13_lv_pmos w=2.4u l=0.13u ng=16

* weight 16 balance nodes
XN77 balancep4 VSS VSS VSS sg13_lv_nmos w=2.4u l=0.26u ng=16
XN78 balancen4 VSS VSS VSS sg13_lv_nmos w=2.4u l=0.26u ng=16
XP101 dp nkeep4 balancep4 VDD sg13_lv_pmos w=2.4u l=0.13u ng=16
XP102 dn nsteer4 balancep4 VDD sg13_lv_pmos w=2.4u l=0.13u ng=16
XP103 dn pkeep4 balancen4 VDD sg13_lv_pmos w=2.4u l=0.13u ng=16
XP104 dp psteer4 balancen4 VDD sg13_lv_pmos w=2.4u l=0.13u ng=16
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
