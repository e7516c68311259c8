* Behavioural stand-in for colmux

* Only the precharge of the slice inputs is kept, as a resistor to VDD on each.
.subckt colmux SA_P0 SA_P1 SA_P2 SA_P3 SA_N0 SA_N1 SA_N2 SA_N3
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ A0 A1 D0 D1 D2 D3 WEL CKR SAE PCH_N VDD VSS
R0 SA_P0 VDD 2k
R1 SA_P1 VDD 2k
R2 SA_P2 VDD 2k
R3 SA_P3 VDD 2k
R4 SA_N0 VDD 2k
R5 SA_N1 VDD 2k
R6 SA_N2 VDD 2k
R7 SA_N3 VDD 2k
.ends
