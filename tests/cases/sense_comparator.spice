* Behavioural sense_core and colmux with known flip points

.subckt colmux SA_P0 SA_P1 SA_P2 SA_P3 SA_N0 SA_N1 SA_N2 SA_N3
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ A0 A1 D0 D1 D2 D3 WEL CKR SAE PCH_N VDD VSS
R0 BL0 SA_P0 1k
R1 BL4 SA_P1 1k
R2 BL8 SA_P2 1k
R3 BL12 SA_P3 1k
R4 BLB0 SA_N0 1k
R5 BLB4 SA_N1 1k
R6 BLB8 SA_N2 1k
R7 BLB12 SA_N3 1k
.ends

* flips at +7.3, -3.1, +0.6 and -21.7 mV
.subckt sense_core SO0 SO1 SO2 SO3 SA_P0 SA_P1 SA_P2 SA_P3 SA_N0 SA_N1 SA_N2 SA_N3 SAE
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11
+ TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 VDD VSS
X0 SO0 SA_P0 SA_N0 VDD VSS sense_core_model flip=7.3m
X1 SO1 SA_P1 SA_N1 VDD VSS sense_core_model flip=-3.1m
X2 SO2 SA_P2 SA_N2 VDD VSS sense_core_model flip=0.6m
X3 SO3 SA_P3 SA_N3 VDD VSS sense_core_model flip=-21.7m
.ends

.subckt sense_core_model SO INP INN VDD VSS flip=0
B0 outp VSS V = v(VDD, VSS) * (1 + tanh(1e6 * (v(INP, INN) - flip))) / 2
B1 outn VSS V = v(VDD, VSS) - v(outp, VSS)
B2 SO VSS V = v(outp, VSS)
R0 q VSS 1meg
R1 qb VSS 1meg
.ends
