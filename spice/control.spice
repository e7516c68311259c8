* Arksense control

* input latch, transparent while LE is high
.subckt control_latch Q D LE LEB VDD VSS
XN0 db D VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP0 db D VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN1 db LE m VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XP1 db LEB m VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XN2 Q m VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XP2 Q m VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
XN3 m Q fn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ weak keeper, overridden by the pass gate
XN4 fn LEB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP3 m Q fp VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP4 fp LE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends

.subckt control_inv Y A VDD VSS wn=0.3u wp=0.45u
XN0 Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends

.subckt control_nor2 Y A B VDD VSS wn=0.3u wp=0.9u
XN0 Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XN1 Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XP0 net1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XP1 Y B net1 VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends

.subckt control_nand2 Y A B VDD VSS wn=0.6u wp=0.45u
XN0 Y A net1 VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XN1 net1 B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XP1 Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends

.subckt control Q0 Q1 Q2 Q3 CKR CKT PCH_N SPCH_N AL0 AL1 AL2 AL3 AL4 AL5 DL0 DL1 DL2 DL3 WEL TRIML
+ CLK CE WE TRIM_EN A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 SO0 SO1 SO2 SO3 DWL VDD VSS

* dummy wordline, delayed
* DWL falls with the real wordline in a write, so two inverters give the wordline time to
* fall below 0.1 VDD before precharge and the latches open.
XDW0 dwlb DWL VDD VSS control_inv
XDW1 dwld dwlb VDD VSS control_inv

* latch enable
* The latches reopen only once CLK and the dummy wordline are both low, so inputs
* applied early in a write's high phase cannot reach the row that is still open.
XLE0 len CLK dwld VDD VSS control_nor2 wn=0.5u wp=1.5u
XLE1 LEB len VDD VSS control_inv wn=0.8u wp=1.2u
XLE2 LE LEB VDD VSS control_inv wn=1.0u wp=1.5u
Cle LE VSS 6f $ wire estimate, 30 um
Cleb LEB VSS 6f $ wire estimate, 30 um

* input latches
XLCE CEL CE LE LEB VDD VSS control_latch
XLWE WEL WE LE LEB VDD VSS control_latch
XLTR TRIML TRIM_EN LE LEB VDD VSS control_latch
XLA0 AL0 A0 LE LEB VDD VSS control_latch
XLA1 AL1 A1 LE LEB VDD VSS control_latch
XLA2 AL2 A2 LE LEB VDD VSS control_latch
XLA3 AL3 A3 LE LEB VDD VSS control_latch
XLA4 AL4 A4 LE LEB VDD VSS control_latch
XLA5 AL5 A5 LE LEB VDD VSS control_latch
XLD0 DL0 D0 LE LEB VDD VSS control_latch
XLD1 DL1 D1 LE LEB VDD VSS control_latch
XLD2 DL2 D2 LE LEB VDD VSS control_latch
XLD3 DL3 D3 LE LEB VDD VSS control_latch

* gated clock
* CEL and TRIML settle while CLK is low, so the gate cannot glitch.
XCK0 enb CEL TRIML VDD VSS control_nor2
XCK1 en enb VDD VSS control_inv
XCK2 ckb CLK en VDD VSS control_nand2 wn=1.0u wp=0.8u

* row and timing clocks
* Both come through equal NOR2 gates so the replica path keeps its lead in every mode.
XCK3 CKR ckb TRIML VDD VSS control_nor2 wn=0.8u wp=2.4u
XCK4 CKT ckb VSS VDD VSS control_nor2 wn=0.8u wp=2.4u
Cckr CKR VSS 8f $ wire estimate, 40 um
Cckt CKT VSS 4f $ wire estimate, 20 um

* precharge drivers
* SPCH_N = CKI or the delayed dummy wordline, so the slice inputs float at every access, trim
* strobes too. PCH_N adds the trim gating. Both are taken from ckb in three stages, where the
* wordline is six, so equalize is off well before any wordline rises.
XDW2 dwldb dwld VDD VSS control_inv
XPC0 SPCH_N ckb dwldb VDD VSS control_nand2 wn=1.2u wp=1.2u
XPC1 trimb TRIML VDD VSS control_inv
XPC2 pchb SPCH_N trimb VDD VSS control_nand2 wn=2.0u wp=1.6u
XPC3 PCH_N pchb VDD VSS control_inv wn=2.0u wp=4.0u
Cpch PCH_N VSS 12f $ wire estimate, 60 um across the array
Cspch SPCH_N VSS 4f $ wire estimate, 20 um along the mux

* output drivers
XQ0A qb0 SO0 VDD VSS control_inv
XQ0B Q0 qb0 VDD VSS control_inv wn=1.0u wp=1.5u
XQ1A qb1 SO1 VDD VSS control_inv
XQ1B Q1 qb1 VDD VSS control_inv wn=1.0u wp=1.5u
XQ2A qb2 SO2 VDD VSS control_inv
XQ2B Q2 qb2 VDD VSS control_inv wn=1.0u wp=1.5u
XQ3A qb3 SO3 VDD VSS control_inv
XQ3B Q3 qb3 VDD VSS control_inv wn=1.0u wp=1.5u
.ends
