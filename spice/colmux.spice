* Arksense column mux and write drivers

.subckt colmux SA_P0 SA_P1 SA_P2 SA_P3 SA_N0 SA_N1 SA_N2 SA_N3
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ A0 A1 D0 D1 D2 D3 WEL CKR SAE PCH_N VDD VSS

* address and enables
XP0 a0b A0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN0 a0b A0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP1 a1b A1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN1 a1b A1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP2 saeb SAE VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XN2 saeb SAE VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XP3 wenb WEL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP4 wenb CKR VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN3 wenb WEL nwen VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XN4 nwen CKR VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1

* slice input precharge, on while PCH_N (SPCH_N at the top) and SAE are both low, so it never
* returns while a slice is still evaluating
XP5 pchb PCH_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN5 pchb PCH_N VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP6 pren pchb VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XP7 pren saeb VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XN6 pren pchb npre VSS sg13_lv_nmos w=1.6u l=0.13u ng=2
XN7 npre saeb VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=2

* column selects
X0 rsn0 wsel0 a1b a0b saeb wenb VDD VSS colmux_select
X1 rsn1 wsel1 a1b A0 saeb wenb VDD VSS colmux_select
X2 rsn2 wsel2 A1 a0b saeb wenb VDD VSS colmux_select
X3 rsn3 wsel3 A1 A0 saeb wenb VDD VSS colmux_select

* bits
X4 SA_P0 SA_N0 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 rsn0 rsn1 rsn2 rsn3 wsel0 wsel1 wsel2 wsel3 D0 pren VDD VSS colmux_bit
X5 SA_P1 SA_N1 BL4 BL5 BL6 BL7 BLB4 BLB5 BLB6 BLB7 rsn0 rsn1 rsn2 rsn3 wsel0 wsel1 wsel2 wsel3 D1 pren VDD VSS colmux_bit
X6 SA_P2 SA_N2 BL8 BL9 BL10 BL11 BLB8 BLB9 BLB10 BLB11 rsn0 rsn1 rsn2 rsn3 wsel0 wsel1 wsel2 wsel3 D2 pren VDD VSS colmux_bit
X7 SA_P3 SA_N3 BL12 BL13 BL14 BL15 BLB12 BLB13 BLB14 BLB15 rsn0 rsn1 rsn2 rsn3 wsel0 wsel1 wsel2 wsel3 D3 pren VDD VSS colmux_bit

* select and precharge line wire estimates, 60 um each
C0 rsn0 VSS 12f
C1 rsn1 VSS 12f
C2 rsn2 VSS 12f
C3 rsn3 VSS 12f
C4 wsel0 VSS 12f
C5 wsel1 VSS 12f
C6 wsel2 VSS 12f
C7 wsel3 VSS 12f
C8 pren VSS 12f
.ends

.subckt colmux_select RSN WSEL A B SAEB WENB VDD VSS

* read select, low while selected and SAE low
XP0 RSN A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP1 RSN B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP2 RSN SAEB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN0 RSN A net1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XN1 net1 B net2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XN2 net2 SAEB VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1

* write select
XP3 seln A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP4 seln B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN3 seln A net3 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XN4 net3 B VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XP5 net4 seln VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XP6 WSEL WENB net4 VDD sg13_lv_pmos w=2u l=0.13u ng=2
XN5 WSEL seln VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN6 WSEL WENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends

.subckt colmux_bit SA_P SA_N BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 RSN0 RSN1 RSN2 RSN3
+ WSEL0 WSEL1 WSEL2 WSEL3 D PRE_N VDD VSS

* read mux
XP0 SA_P RSN0 BL0 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XP1 SA_P RSN1 BL1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XP2 SA_P RSN2 BL2 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XP3 SA_P RSN3 BL3 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XP4 SA_N RSN0 BLB0 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XP5 SA_N RSN1 BLB1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XP6 SA_N RSN2 BLB2 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XP7 SA_N RSN3 BLB3 VDD sg13_lv_pmos w=1u l=0.13u ng=1

* precharge and equalize
XP8 SA_P PRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP9 SA_N PRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP10 SA_P PRE_N SA_N VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* write driver
XP11 dn D VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN0 dn D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP12 wbl dn VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XN1 wbl dn VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XP13 wblb D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XN2 wblb D VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2

* write pass
XN3 BL0 WSEL0 wbl VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN4 BL1 WSEL1 wbl VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN5 BL2 WSEL2 wbl VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN6 BL3 WSEL3 wbl VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN7 BLB0 WSEL0 wblb VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN8 BLB1 WSEL1 wblb VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN9 BLB2 WSEL2 wblb VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN10 BLB3 WSEL3 wblb VSS sg13_lv_nmos w=1u l=0.13u ng=1

* input line wire estimates, 10 um each
C0 SA_P VSS 2f
C1 SA_N VSS 2f
.ends
