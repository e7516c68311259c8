* Arksense replica timing

* replica cell pulling down, storage node held at 0
.subckt timing_pull RBL RWL VDD VSS
XN0 q VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP0 q VDD VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XN2 RBL RWL q VSS sg13_lv_nmos w=0.15u l=0.70u ng=1
.ends

* replica cell as load only
.subckt timing_idle RBL VDD VSS
XN0 q VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP0 q VSS VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XN2 RBL VSS q VSS sg13_lv_nmos w=0.15u l=0.70u ng=1
.ends

.subckt timing_inv Y A VDD VSS wn=0.3u wp=0.45u
XN0 Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends

.subckt timing_nor2 Y A B VDD VSS wn=0.3u wp=0.9u
XN0 Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XN1 Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XP0 net1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XP1 Y B net1 VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends

.subckt timing_nand2 Y A B VDD VSS wn=0.6u wp=0.45u
XN0 Y A net1 VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XN1 net1 B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XP1 Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends

.subckt timing_nand3 Y A B C VDD VSS wn=0.9u wp=0.45u
XN0 Y A net1 VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XN1 net1 B net2 VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XN2 net2 C VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XP1 Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XP2 Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends

* copies of the decoder's predecode and row cells, kept equal to them
.subckt timing_predecode PD CKR A B VDD VSS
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

.subckt timing_row WL PDL PDH WLOFF VDD VSS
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

.subckt timing SAE WLOFF DWL CKT WEL TRIML VDD VSS

* row path copy
XRP0 pd CKT VDD VDD VDD VSS timing_predecode
XRP1 DWL pd VDD WLOFF VDD VSS timing_row
XRP2 dwl1 pd VSS WLOFF VDD VSS timing_row $ the three other rows on a predecode line
XRP3 dwl2 pd VSS WLOFF VDD VSS timing_row
XRP4 dwl3 pd VSS WLOFF VDD VSS timing_row
XDL0 dlo DWL VSS VSS sg13_lv_nmos w=4.80u l=0.70u ng=1 $ gates of the 32 access devices on a wordline
Cdwl DWL VSS 11f $ wire estimate, wordline length

* replica wordline
* Two stages after the predecode copy, where the real wordline is four, so it leads by
* about the detector and SAE buffer delay.
XRW0 rwln pd VDD VDD VSS timing_nand2
XRW1 RWL rwln VDD VSS timing_inv wn=0.6u wp=1.2u
Crwl RWL VSS 3f $ wire estimate

* replica column, k = 6 pull-down cells
* The sensed node carries about 56 fF at every code, and six cells end the wordline at a split
* of 97 to 131 mV over the corners.
XRC0 RBL RWL VDD VSS timing_pull
XRC1 RBL RWL VDD VSS timing_pull
XRC2 RBL RWL VDD VSS timing_pull
XRC3 RBL RWL VDD VSS timing_pull
XRC4 RBL RWL VDD VSS timing_pull
XRC5 RBL RWL VDD VSS timing_pull
XRC6 RBL VDD VSS timing_idle
XRC7 RBL VDD VSS timing_idle
XRC8 RBL VDD VSS timing_idle
XRC9 RBL VDD VSS timing_idle
XRC10 RBL VDD VSS timing_idle
XRC11 RBL VDD VSS timing_idle
XRC12 RBL VDD VSS timing_idle
XRC13 RBL VDD VSS timing_idle
XRC14 RBL VDD VSS timing_idle
XRC15 RBL VDD VSS timing_idle
Crbl RBL VSS 8f $ wire estimate, bitline length

* sensed node load
XRM0 RBL VSS rsa VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 $ read mux copy, held on
* Copy of one slice input in reset at code 0: the pair's half with its drain and tail held high,
* and the input's 62 trim unit gates, each with its partner on the other input and its source switch
* off, so the unit's source floats as in the slice.
XRM1 VDD rsa VDD VSS sg13_lv_nmos w=9.6u l=0.26u ng=8
XRM2 VDD rsa rsu VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 m=62
XRM3 VDD VDD rsu VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 m=62 $ partners, the other input near VDD
XRM4 rsu VSS VDD VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=62
Crsa rsa VSS 3f $ wire estimate, mux to slice

* replica precharge
* It waits for the replica wordline too, so the precharge never fights the pull-down cells.
XRB0 rpc0 CKT RWL VDD VSS timing_nor2
XRB1 rpc1 rpc0 VDD VSS timing_inv
XRB2 rpc2 rpc1 DWL VDD VSS timing_nor2
XRB3 rpch_n rpc2 VDD VSS timing_inv
XRB4 RBL rpch_n VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1

* detector and SAE
* SAE needs CKT, so a write's discharged replica cannot fire it when WE falls.
XSD0 det RBL VDD VSS timing_inv wn=0.3u wp=0.6u
XSD1 wok WEL trimb VDD VSS timing_nand2
XSD2 trimb TRIML VDD VSS timing_inv
XSD3 saeb det CKT wok VDD VSS timing_nand3
XSD4 SAE saeb VDD VSS timing_inv wn=1.5u wp=3.0u
Csae SAE VSS 10f $ wire estimate, across four slices and the mux

* wordline-off latch, cleared once CKT and the predecode copy are low
XWO0 clr CKT pd VDD VSS timing_nor2
XWO1 wox SAE WLOFF VDD VSS timing_nor2
XWO2 WLOFF clr wox VDD VSS timing_nor2 wn=0.8u wp=2.4u
Cwloff WLOFF VSS 15f $ wire estimate, 16 rows of the decoder
.ends
