* Source-switched slice on a biased tail: the tail switch's source on a current source from a threshold-referenced cell

.include source_slice.spice
.include bias.spice

.subckt study_slice SO INP INN SAE T0 T1 T2 T3 T4 TS VDD VSS
X0 SO INP INN SAE T0 T1 T2 T3 T4 TS VDD VSS foot sense_source_slice
XN0 foot tail_bias VSS VSS sg13_lv_nmos w=43.2u l=0.26u ng=144 $ 72 times the bias diode's two fingers
XB VDD VSS tail_bias sense_tail_bias
.ends

.subckt sense_core SO0 SO1 SO2 SO3 SA_P0 SA_P1 SA_P2 SA_P3 SA_N0 SA_N1 SA_N2 SA_N3 SAE
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11
+ TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 VDD VSS
X0 SO0 SA_P0 SA_N0 SAE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD VSS foot0 sense_source_slice
XN0 foot0 tail_bias VSS VSS sg13_lv_nmos w=43.2u l=0.26u ng=144 $ 72 times the bias diode's two fingers
X1 SO1 SA_P1 SA_N1 SAE TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 VDD VSS foot1 sense_source_slice
XN1 foot1 tail_bias VSS VSS sg13_lv_nmos w=43.2u l=0.26u ng=144 $ 72 times the bias diode's two fingers
X2 SO2 SA_P2 SA_N2 SAE TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 VDD VSS foot2 sense_source_slice
XN2 foot2 tail_bias VSS VSS sg13_lv_nmos w=43.2u l=0.26u ng=144 $ 72 times the bias diode's two fingers
X3 SO3 SA_P3 SA_N3 SAE TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 VDD VSS foot3 sense_source_slice
XN3 foot3 tail_bias VSS VSS sg13_lv_nmos w=43.2u l=0.26u ng=144 $ 72 times the bias diode's two fingers
XB VDD VSS tail_bias sense_tail_bias
.ends
