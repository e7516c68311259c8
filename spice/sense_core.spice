* Arksense sense amplifiers

.subckt sense_core SO0 SO1 SO2 SO3 SA_P0 SA_P1 SA_P2 SA_P3 SA_N0 SA_N1 SA_N2 SA_N3 SAE
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11
+ TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 VDD VSS
X0 SO0 SA_P0 SA_N0 SAE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD VSS sense_core_slice
X1 SO1 SA_P1 SA_N1 SAE TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 VDD VSS sense_core_slice
X2 SO2 SA_P2 SA_N2 SAE TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 VDD VSS sense_core_slice
X3 SO3 SA_P3 SA_N3 SAE TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 VDD VSS sense_core_slice

.ends

.subckt sense_core_slice SO INP INN SAE T0 T1 T2 T3 T4 TS VDD VSS

* input pair and tail
XN0 dp INP tail VSS sg13_lv_nmos w=9.6u l=0.26u ng=8 $ 0.26u keeps the 2 nm length error near 1%
XN1 dn INN tail VSS sg13_lv_nmos w=9.6u l=0.26u ng=8
XN2 tail SAE VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3

* latch
XN3 outn outp dp VSS sg13_lv_nmos w=16u l=0.5u ng=8 $ 0.5u cuts the 2 nm length error, which set the offset at 0.13u; longer slows the decision and the offset rises again
XN4 outp outn dn VSS sg13_lv_nmos w=16u l=0.5u ng=8
XP0 outn outp VDD VDD sg13_lv_pmos w=6u l=0.26u ng=4 $ 0.26u halves the length error; 6u holds the outputs' common dip near 0.45 V at ss 100 C, where 3u let them regenerate from 0.40 V in 1.2 ns
XP1 outp outn VDD VDD sg13_lv_pmos w=6u l=0.26u ng=4

* reset
XP2 outn SAE VDD VDD sg13_lv_pmos w=0.5u l=0.26u ng=1 $ 0.26u halves the length error of their turn-off under SAE
XP3 outp SAE VDD VDD sg13_lv_pmos w=0.5u l=0.26u ng=1
XP4 dp SAE VDD VDD sg13_lv_pmos w=0.5u l=0.26u ng=1
XP5 dn SAE VDD VDD sg13_lv_pmos w=0.5u l=0.26u ng=1
* The tail is reset too, or it charges through the pair to a level that depends on how long
* ago the last strobe was, and a trim found at 100 MHz would not hold after idle.
XP74 tail SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* Equalizers: the reset devices alone left outp and outn 4 to 14 mV apart 2 ns after a
* decision, which the next strobe took as an offset toward the last decision.
XP75 outp SAE outn VDD sg13_lv_pmos w=0.5u l=0.26u ng=1 $ shorts outp to outn in reset; its charge at turn-off goes to both sides
XP81 outn SAE outp VDD sg13_lv_pmos w=0.5u l=0.26u ng=1 $ XP75's mirror half, so the drawn row is mirrored about the pair's axis
XP76 dp SAE dn VDD sg13_lv_pmos w=0.5u l=0.26u ng=1 $ the same for dp and dn, whose reset the trim fingers load unequally at +-31
XP82 dn SAE dp VDD sg13_lv_pmos w=0.5u l=0.26u ng=1 $ XP76's mirror half

* output buffers, equal latch loads in either SR state
XP6 seti outn VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ threshold near VDD/2, above the 0.44 V to which both outputs dip
XN5 seti outn VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP7 clri outp VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN6 clri outp VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1

* set = outp high and outn low, clr the reverse. Both outputs dip together to about 0.45 V before
* the latch regenerates, which took two plain inverters high at once and pulsed SO.
XP77 ns1 outn VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ NOR2 series pull-up, twice the inverter's PMOS in effect halved
XP78 set clri ns1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN217 set outn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ drives only the SR latch's two gates
XN218 set clri VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP79 nc1 outp VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP80 clr seti nc1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN219 clr outp VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN220 clr seti VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* SR latch
XP8 nq clr VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP9 q qb nq VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN7 q clr VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN8 q qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP10 nqb set VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP11 qb q nqb VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN9 qb set VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN10 qb q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* output driver
XP12 SO qb VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XN11 SO qb VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1

* sign
XP13 tsb TS VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 $ drives the sign inputs of all five xsn NANDs, 7.2 um of gate, and 51 fF of wire
XN12 tsb TS VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1

* weight 1 select
XP14 ysn0 T0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ fanout near 3 into the 4 um inverter
XP15 ysn0 TS VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN13 ysn0 T0 nys0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XN14 nys0 TS VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XP16 xsn0 T0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP17 xsn0 tsb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN15 xsn0 T0 nxs0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XN16 nxs0 tsb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XP18 bn0 ysn0 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 $ every select inverter drives 66 to 121 fF of wire from the select strip to the switch rows on the drawn core; 0.3u/0.2u left a code change half-done 2 ns later, with a switch and its pull-down both partly on
XN17 bn0 ysn0 VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XP19 ap0 bn0 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
XN18 ap0 bn0 VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XP20 bp0 xsn0 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
XN19 bp0 xsn0 VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XP21 an0 bp0 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
XN20 an0 bp0 VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1

* weight 1 halves, gates switched to the input or to ground
XN21 dp gap0 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1 $ half unit, one device a finger keeps the fringe per unit equal
XN22 INP ap0 gap0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ single finger at every weight keeps the junction per unit equal
XP22 INP bn0 gap0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN23 gap0 bn0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN24 dp gbp0 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN25 INP bp0 gbp0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP23 INP an0 gbp0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN26 gbp0 an0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN27 dn gan0 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN28 INN an0 gan0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP24 INN bp0 gan0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN29 gan0 bp0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN30 dn gbn0 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN31 INN bn0 gbn0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP25 INN ap0 gbn0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN32 gbn0 ap0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* weight 2 select
XP26 ysn1 T1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP27 ysn1 TS VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN33 ysn1 T1 nys1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XN34 nys1 TS VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XP28 xsn1 T1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP29 xsn1 tsb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN35 xsn1 T1 nxs1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XN36 nxs1 tsb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XP30 bn1 ysn1 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
XN37 bn1 ysn1 VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XP31 ap1 bn1 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
XN38 ap1 bn1 VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XP32 bp1 xsn1 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
XN39 bp1 xsn1 VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XP33 an1 bp1 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
XN40 an1 bp1 VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1

* weight 2 halves, gates switched to the input or to ground
XN41 dp gap1 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN42 dp gap1 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN43 INP ap1 gap1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XP34 INP bn1 gap1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN44 gap1 bn1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN45 dp gbp1 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN46 dp gbp1 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN47 INP bp1 gbp1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XP35 INP an1 gbp1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN48 gbp1 an1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN49 dn gan1 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN50 dn gan1 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN51 INN an1 gan1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XP36 INN bp1 gan1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN52 gan1 bp1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN53 dn gbn1 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN54 dn gbn1 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN55 INN bn1 gbn1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XP37 INN ap1 gbn1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN56 gbn1 ap1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* weight 4 select
XP38 ysn2 T2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP39 ysn2 TS VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN57 ysn2 T2 nys2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XN58 nys2 TS VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XP40 xsn2 T2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP41 xsn2 tsb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN59 xsn2 T2 nxs2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XN60 nxs2 tsb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XP42 bn2 ysn2 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
XN61 bn2 ysn2 VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XP43 ap2 bn2 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
XN62 ap2 bn2 VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XP44 bp2 xsn2 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
XN63 bp2 xsn2 VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XP45 an2 bp2 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
XN64 an2 bp2 VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1

* weight 4 halves, gates switched to the input or to ground
XN65 dp gap2 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN66 dp gap2 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN67 dp gap2 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN68 dp gap2 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN69 INP ap2 gap2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XP46 INP bn2 gap2 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XN70 gap2 bn2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XN71 dp gbp2 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN72 dp gbp2 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN73 dp gbp2 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN74 dp gbp2 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN75 INP bp2 gbp2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XP47 INP an2 gbp2 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XN76 gbp2 an2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XN77 dn gan2 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN78 dn gan2 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN79 dn gan2 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN80 dn gan2 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN81 INN an2 gan2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XP48 INN bp2 gan2 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XN82 gan2 bp2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XN83 dn gbn2 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN84 dn gbn2 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN85 dn gbn2 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN86 dn gbn2 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN87 INN bn2 gbn2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XP49 INN ap2 gbn2 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XN88 gbn2 ap2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* weight 8 select
XP50 ysn3 T3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP51 ysn3 TS VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN89 ysn3 T3 nys3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XN90 nys3 TS VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XP52 xsn3 T3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP53 xsn3 tsb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN91 xsn3 T3 nxs3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XN92 nxs3 tsb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XP54 bn3 ysn3 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
XN93 bn3 ysn3 VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XP55 ap3 bn3 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
XN94 ap3 bn3 VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XP56 bp3 xsn3 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
XN95 bp3 xsn3 VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
XP57 an3 bp3 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
XN96 an3 bp3 VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1

* weight 8 halves, gates switched to the input or to ground
XN97 dp gap3 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN98 dp gap3 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN99 dp gap3 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN100 dp gap3 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN101 dp gap3 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN102 dp gap3 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN103 dp gap3 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN104 dp gap3 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN105 INP ap3 gap3 VSS sg13_lv_nmos w=2.4u l=0.13u ng=1
XP58 INP bn3 gap3 VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
XN106 gap3 bn3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XN107 dp gbp3 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN108 dp gbp3 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN109 dp gbp3 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN110 dp gbp3 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN111 dp gbp3 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN112 dp gbp3 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN113 dp gbp3 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN114 dp gbp3 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN115 INP bp3 gbp3 VSS sg13_lv_nmos w=2.4u l=0.13u ng=1
XP59 INP an3 gbp3 VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
XN116 gbp3 an3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XN117 dn gan3 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN118 dn gan3 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN119 dn gan3 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN120 dn gan3 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN121 dn gan3 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN122 dn gan3 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN123 dn gan3 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN124 dn gan3 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN125 INN an3 gan3 VSS sg13_lv_nmos w=2.4u l=0.13u ng=1
XP60 INN bp3 gan3 VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
XN126 gan3 bp3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XN127 dn gbn3 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN128 dn gbn3 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN129 dn gbn3 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN130 dn gbn3 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN131 dn gbn3 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN132 dn gbn3 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN133 dn gbn3 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN134 dn gbn3 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN135 INN bn3 gbn3 VSS sg13_lv_nmos w=2.4u l=0.13u ng=1
XP61 INN ap3 gbn3 VDD sg13_lv_pmos w=2.4u l=0.13u ng=1
XN136 gbn3 ap3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1

* weight 16 select
XP62 ysn4 T4 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XP63 ysn4 TS VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XN137 ysn4 T4 nys4 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XN138 nys4 TS VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XP64 xsn4 T4 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XP65 xsn4 tsb VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XN139 xsn4 T4 nxs4 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XN140 nxs4 tsb VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XP66 bn4 ysn4 VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=1
XN141 bn4 ysn4 VSS VSS sg13_lv_nmos w=3.2u l=0.13u ng=1
XP67 ap4 bn4 VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=1
XN142 ap4 bn4 VSS VSS sg13_lv_nmos w=3.2u l=0.13u ng=1
XP68 bp4 xsn4 VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=1
XN143 bp4 xsn4 VSS VSS sg13_lv_nmos w=3.2u l=0.13u ng=1
XP69 an4 bp4 VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=1
XN144 an4 bp4 VSS VSS sg13_lv_nmos w=3.2u l=0.13u ng=1

* weight 16 halves, gates switched to the input or to ground
XN145 dp gap4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN146 dp gap4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN147 dp gap4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN148 dp gap4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN149 dp gap4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN150 dp gap4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN151 dp gap4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN152 dp gap4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN153 dp gap4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN154 dp gap4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN155 dp gap4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN156 dp gap4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN157 dp gap4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN158 dp gap4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN159 dp gap4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN160 dp gap4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN161 INP ap4 gap4 VSS sg13_lv_nmos w=4.8u l=0.13u ng=1
XP70 INP bn4 gap4 VDD sg13_lv_pmos w=4.8u l=0.13u ng=1
XN162 gap4 bn4 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1
XN163 dp gbp4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN164 dp gbp4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN165 dp gbp4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN166 dp gbp4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN167 dp gbp4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN168 dp gbp4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN169 dp gbp4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN170 dp gbp4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN171 dp gbp4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN172 dp gbp4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN173 dp gbp4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN174 dp gbp4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN175 dp gbp4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN176 dp gbp4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN177 dp gbp4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN178 dp gbp4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN179 INP bp4 gbp4 VSS sg13_lv_nmos w=4.8u l=0.13u ng=1
XP71 INP an4 gbp4 VDD sg13_lv_pmos w=4.8u l=0.13u ng=1
XN180 gbp4 an4 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1
XN181 dn gan4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN182 dn gan4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN183 dn gan4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN184 dn gan4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN185 dn gan4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN186 dn gan4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN187 dn gan4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN188 dn gan4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN189 dn gan4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN190 dn gan4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN191 dn gan4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN192 dn gan4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN193 dn gan4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN194 dn gan4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN195 dn gan4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN196 dn gan4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN197 INN an4 gan4 VSS sg13_lv_nmos w=4.8u l=0.13u ng=1
XP72 INN bp4 gan4 VDD sg13_lv_pmos w=4.8u l=0.13u ng=1
XN198 gan4 bp4 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1
XN199 dn gbn4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN200 dn gbn4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN201 dn gbn4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN202 dn gbn4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN203 dn gbn4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN204 dn gbn4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN205 dn gbn4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN206 dn gbn4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN207 dn gbn4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN208 dn gbn4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN209 dn gbn4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN210 dn gbn4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN211 dn gbn4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN212 dn gbn4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN213 dn gbn4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN214 dn gbn4 tail VSS sg13_lv_nmos w=0.15u l=0.45u ng=1
XN215 INN bn4 gbn4 VSS sg13_lv_nmos w=4.8u l=0.13u ng=1
XP73 INN ap4 gbn4 VDD sg13_lv_pmos w=4.8u l=0.13u ng=1
XN216 gbn4 ap4 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1
.ends
