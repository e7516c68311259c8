* First slice, gate-switched trim
.include ../../../spice/sense_core.spice

.subckt study_slice SO INP INN SAE T0 T1 T2 T3 T4 TS VDD VSS
X0 SO INP INN SAE T0 T1 T2 T3 T4 TS VDD VSS sense_core_slice
.ends
