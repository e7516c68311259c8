# Sign-off run

The figures in the README and the datasheet come from one run of `bash .ci/run` in a clean clone of commit dd08eeb, made on 2026-12-24 with `CI=true` and an empty HOME on eight cores. It ran the unit tests (139 passed), then `signoff run signoff/arksense.toml` and `signoff run signoff/sense_core.toml -j 2` side by side. The run took 5,744 s of wall time and 634 CPU-minutes (user and system time).

Its verdicts were SIGNOFF FAIL for arksense and SIGNOFF OPEN for sense_core. Arksense failed on two items of `signoff/pending`, not on a new miss: the row offset_trimmed, listed as missed, was met, and signoff asked for its pending row to go; and the fault fault_replica_count was refused, because its row bitline_split misses at ff without the fault. Commit 55ea3ec removed that pending row and listed the fault as pending; nothing else in the design changed, so the figures below stand. A second run of `bash .ci/run`, in a clean clone of commit 896dd09 on 2026-12-25 under the same conditions, ran the unit tests (141 passed) and ended in SIGNOFF OPEN for both configurations, with `.ci/run` exiting 0: every open item is listed in `signoff/pending`. It took 5,644 s of wall time and 622 CPU-minutes (620.8 user and 1.6 system). Its rows gave the same figures as the run above wherever they were compared here (the worst values and counts outside each row's limits in the table of the macro's rows, and the verdict lines of the core's rows), since the design, the seeds and the benches did not change between the two commits.

The macro's rows were simulated on the schematic netlists with estimated wire loads, the sense core included; the rows of `sense_core.toml` other than its layout rows simulate the extracted drawn core. No figure is from the model, which is not built.

| Result | Rows |
|---|---|
| Met | pattern_typical, pattern, access_time, read_power (0.299 mW), trim_range, offset_trimmed (at most 2.59 mV), sense_noise, offset_sigma (stretch, 3.34 mV), address_pattern, macro_trim_mode, q_holds_in_write, no_wordline_in_equalize, slice_memory (at most 0.021 step), strobe_decisions |
| Missed, pending | bitline_split (102 to 190 mV at ff at codes +-31, 4 of 62 values above 180), trim_step (1.12 to 3.44 mV, 72 of 183 steps outside), access_time_slow (stretch, 2.65 ns at ss; a stretch row is printed, not listed) |
| Not built, pending | model_split, controller_bench, controller_reset, controller_routed, controller_setup_slack, controller_hold_slack |
| Drawn core (`sense_core.toml`) | DRC, LVS and extraction pass; nplus_tie_distance (10.045 um) and wide_line_space (0.16 um) met; input_load missed (383 to 387 %); trim_range not measured (colmux not drawn); trim_range/schematic 112 to 114 mV at tt and 81 to 85 mV at ss, no value at ff |
| Faults | fault_layout_finger caught by LVS; fault_slice_sizing caught by strobe_decisions (4 wrong decisions at tt, ss and ff); fault_replica_count refused while bitline_split misses (208 to 559 mV under the fault) |

The trimmed offsets of the fifteen trim searches, in mV, with the code found for each slice; each offset is the worse of the offsets after a decided 1 and after a decided 0:

| Corner | Sample | Codes | Offset after trim |
|---|---|---|---|
| tt | 1 | -1, 0, 0, 0 | 1.78, 1.03, 0.26, 1.22 |
| tt | 2 | -2, -1, -2, 0 | 0.56, 0.38, 0.10, 1.11 |
| tt | 3 | 0, 1, 3, 0 | 0.13, 0.64, 0.72, 1.38 |
| tt | 4 | 0, -1, -1, 2 | 1.08, 1.16, 1.14, 0.87 |
| tt | 5 | 0, 0, 1, 2 | 0.56, 2.12, 0.12, 0.45 |
| ss | 1 | -1, 0, 0, 0 | 1.05, 0.72, 1.16, 0.56 |
| ss | 2 | -1, 0, -2, 0 | 1.25, 0.25, 1.32, 0.72 |
| ss | 3 | 0, 2, 4, 0 | 0.72, 0.09, 0.09, 0.56 |
| ss | 4 | 0, -2, -2, 2 | 0.17, 1.04, 0.88, 1.23 |
| ss | 5 | 0, 1, 1, 2 | 1.12, 0.45, 1.11, 0.41 |
| ff | 1 | -2, 0, 0, 0 | 0.38, 0.56, 2.44, 1.58 |
| ff | 2 | -2, -2, -1, 0 | 1.64, 1.31, 1.47, 0.56 |
| ff | 3 | 0, 0, 3, -1 | 1.43, 2.59, 0.56, 0.86 |
| ff | 4 | -1, 0, 0, 2 | 0.53, 1.78, 2.46, 1.81 |
| ff | 5 | 0, 0, 0, 2 | 0.76, 0.78, 1.35, 1.40 |

Every sample finished at every corner.
