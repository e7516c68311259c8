* Behavioural stand-in for sense_core

* Each slice decides on the rising edge of SAE and holds until the next one.
* Offsets are +12.3, -7.7, +3.1 and -25.4 mV with a 1.8 mV step, so an exact search finds
* the codes -6, +4, -1 and +14 (negative where the sign bit is set).
.subckt sense_core SO0 SO1 SO2 SO3 SA_P0 SA_P1 SA_P2 SA_P3 SA_N0 SA_N1 SA_N2 SA_N3 SAE
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11
+ TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 VDD VSS
X0 SO0 SA_P0 SA_N0 SAE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD VSS sense_core_standin_slice offset=12.3m
X1 SO1 SA_P1 SA_N1 SAE TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 VDD VSS sense_core_standin_slice offset=-7.7m
X2 SO2 SA_P2 SA_N2 SAE TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 VDD VSS sense_core_standin_slice offset=3.1m
X3 SO3 SA_P3 SA_N3 SAE TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 VDD VSS sense_core_standin_slice offset=-25.4m
.ends

.subckt sense_core_standin_slice SO P N SAE T0 T1 T2 T3 T4 T5 VDD VSS offset=0 step=1.8m

* input and trim
B0 diff VSS V = v(P, N) + offset - (v(T5, VSS) > v(VDD, VSS) / 2 ? 1 : -1) * step *
+ ((v(T0, VSS) > v(VDD, VSS) / 2 ? 1 : 0) + (v(T1, VSS) > v(VDD, VSS) / 2 ? 2 : 0)
+ + (v(T2, VSS) > v(VDD, VSS) / 2 ? 4 : 0) + (v(T3, VSS) > v(VDD, VSS) / 2 ? 8 : 0)
+ + (v(T4, VSS) > v(VDD, VSS) / 2 ? 16 : 0))
R0 diff VSS 1meg

* decision latch
A0 [diff] [decision] sense_core_standin_compare
A1 [SAE] [strobe] sense_core_standin_clock
A2 decision strobe NULL NULL held NULL sense_core_standin_flop
A3 [held] [SO] sense_core_standin_output
.model sense_core_standin_compare adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
.model sense_core_standin_clock adc_bridge in_low={0.45 * vdd} in_high={0.55 * vdd} rise_delay=10p fall_delay=10p
.model sense_core_standin_flop d_dff clk_delay=150p set_delay=150p reset_delay=150p
.model sense_core_standin_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p
.ends
