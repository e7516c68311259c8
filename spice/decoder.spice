* Arksense row decoder, hand-written

.subckt decoder_inv Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
.ends

.subckt decoder_predecode PD CKR A B VDD VSS
* nand3
XN0 nand CKR net1 VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XN1 net1 A net2 VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XN2 net2 B VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1
XP0 nand CKR VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XP1 nand A VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XP2 nand B VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1

* line driver
XN3 PD nand VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
XP3 PD nand VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=2

* wire estimate, 25 um at 0.2 fF/um
C0 PD VSS 5f
.ends

.subckt decoder_row WL PDL PDH WLOFF VDD VSS
* nand2
XN0 nand PDL net1 VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XN1 net1 PDH VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1
XP0 nand PDL VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1
XP1 nand PDH VDD VDD sg13_lv_pmos w=0.40u l=0.13u ng=1

* nor2 with WLOFF
XN2 sel nand VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XN3 sel WLOFF VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XP2 net2 WLOFF VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XP3 sel nand net2 VDD sg13_lv_pmos w=1.20u l=0.13u ng=1

* wordline driver
XN4 sel_n sel VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XP4 sel_n sel VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
XN5 WL sel_n VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=2 $ 50 to 80 ps edges into 32 access gates and 11 fF
XP5 WL sel_n VDD VDD sg13_lv_pmos w=4.00u l=0.13u ng=4 $ 50 to 80 ps edges into 32 access gates and 11 fF
.ends

.subckt decoder WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ CKR A2 A3 A4 A5 WLOFF VDD VSS
* address complements
XI0 A2_N A2 VDD VSS decoder_inv
XI1 A3_N A3 VDD VSS decoder_inv
XI2 A4_N A4 VDD VSS decoder_inv
XI3 A5_N A5 VDD VSS decoder_inv

* low predecoder, A3 A2
XL0 PDL0 CKR A3_N A2_N VDD VSS decoder_predecode
XL1 PDL1 CKR A3_N A2 VDD VSS decoder_predecode
XL2 PDL2 CKR A3 A2_N VDD VSS decoder_predecode
XL3 PDL3 CKR A3 A2 VDD VSS decoder_predecode

* high predecoder, A5 A4
XH0 PDH0 CKR A5_N A4_N VDD VSS decoder_predecode
XH1 PDH1 CKR A5_N A4 VDD VSS decoder_predecode
XH2 PDH2 CKR A5 A4_N VDD VSS decoder_predecode
XH3 PDH3 CKR A5 A4 VDD VSS decoder_predecode

* rows, wordline r = PDL(r mod 4) and PDH(r div 4)
XR0 WL0 PDL0 PDH0 WLOFF VDD VSS decoder_row
XR1 WL1 PDL1 PDH0 WLOFF VDD VSS decoder_row
XR2 WL2 PDL2 PDH0 WLOFF VDD VSS decoder_row
XR3 WL3 PDL3 PDH0 WLOFF VDD VSS decoder_row
XR4 WL4 PDL0 PDH1 WLOFF VDD VSS decoder_row
XR5 WL5 PDL1 PDH1 WLOFF VDD VSS decoder_row
XR6 WL6 PDL2 PDH1 WLOFF VDD VSS decoder_row
XR7 WL7 PDL3 PDH1 WLOFF VDD VSS decoder_row
XR8 WL8 PDL0 PDH2 WLOFF VDD VSS decoder_row
XR9 WL9 PDL1 PDH2 WLOFF VDD VSS decoder_row
XR10 WL10 PDL2 PDH2 WLOFF VDD VSS decoder_row
XR11 WL11 PDL3 PDH2 WLOFF VDD VSS decoder_row
XR12 WL12 PDL0 PDH3 WLOFF VDD VSS decoder_row
XR13 WL13 PDL1 PDH3 WLOFF VDD VSS decoder_row
XR14 WL14 PDL2 PDH3 WLOFF VDD VSS decoder_row
XR15 WL15 PDL3 PDH3 WLOFF VDD VSS decoder_row
.ends
