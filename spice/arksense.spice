* Arksense top

.subckt arksense Q0 Q1 Q2 Q3 CLK CE WE TRIM_EN A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 TRIM0 TRIM1 TRIM2 TRIM3
+ TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18
+ TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 VDD VSS

* control
xcontrol Q0 Q1 Q2 Q3 CKR CKT PCH_N SPCH_N AL0 AL1 AL2 AL3 AL4 AL5 DL0 DL1 DL2 DL3 WEL TRIML CLK CE WE
+ TRIM_EN A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 SO0 SO1 SO2 SO3 DWL VDD VSS control

* rows
xdecoder WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 CKR AL2 AL3 AL4 AL5
+ WLOFF VDD VSS decoder
xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4
+ BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8
+ WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N VDD VSS array

* columns
xcolmux SA_P0 SA_P1 SA_P2 SA_P3 SA_N0 SA_N1 SA_N2 SA_N3 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10
+ BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13
+ BLB14 BLB15 AL0 AL1 DL0 DL1 DL2 DL3 WEL CKR SAE SPCH_N VDD VSS colmux
xsense SO0 SO1 SO2 SO3 SA_P0 SA_P1 SA_P2 SA_P3 SA_N0 SA_N1 SA_N2 SA_N3 SAE TRIM0 TRIM1 TRIM2 TRIM3
+ TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18
+ TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 VDD VSS sense_core

* replica timing
xtiming SAE WLOFF DWL CKT WEL TRIML VDD VSS timing
.ends
