* Source-switched slice, latch at its default size (NMOS 3/0.13 um ng=3, PMOS 3/0.13 um ng=2)

.include source_slice.spice

.subckt study_slice SO INP INN SAE T0 T1 T2 T3 T4 TS VDD VSS
X0 SO INP INN SAE T0 T1 T2 T3 T4 TS VDD VSS VSS sense_source_slice
.ends

.subckt sense_core SO0 SO1 SO2 SO3 SA_P0 SA_P1 SA_P2 SA_P3 SA_N0 SA_N1 SA_N2 SA_N3 SAE
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11
+ TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 VDD VSS
X0 SO0 SA_P0 SA_N0 SAE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD VSS VSS sense_source_slice
X1 SO1 SA_P1 SA_N1 SAE TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 VDD VSS VSS sense_source_slice
X2 SO2 SA_P2 SA_N2 SAE TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 VDD VSS VSS sense_source_slice
X3 SO3 SA_P3 SA_N3 SAE TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 VDD VSS VSS sense_source_slice
.ends
