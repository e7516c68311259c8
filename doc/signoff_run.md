# Sign-off run

The figures in the README and the datasheet come from one run of `bash .ci/run` in a clean clone of commit f694e0e, made on 2026-12-26 with `CI=true` and an empty HOME on eight cores with nothing else running. It ran the unit tests (266 passed), then `signoff run signoff/arksense.toml` and `signoff run signoff/sense_core.toml -j 2` side by side. The run took 4,429 s of wall time and 480 CPU-minutes (28,685 s user and 126 s system time), and `.ci/run` exited 0.

The last whole run, of commit dfeeee8 on 2026-12-27 in a clean clone with an empty HOME on eight cores with nothing else running, ran 270 unit tests, all passed, and gave the same two tables, fault results and offset sigma (4.64 mV) as that of f694e0e. It took 4,075 s of wall time and 417 CPU-minutes (24,990 s user and 59 s system time of `.ci/run`, read from `/usr/bin/time -v`), and `.ci/run` exited 0. The figures below are those of the run of f694e0e.

Both configurations ended in SIGNOFF OPEN: every item that failed is listed in `signoff/pending`. The macro's rows were simulated on the schematic netlists with estimated wire loads, the sense core included; the rows of `sense_core.toml` other than its layout rows simulate the extracted drawn core. The model rows compare the read path model, with parameters from block decks on the schematic, with a transistor read of the schematic read path, and the controller's rows come from Icarus and the OpenROAD flow.

| Result | Rows |
|---|---|
| Met | pattern_typical, pattern, access_time (at most 2.17 ns), bitline_split (97 to 131 mV), read_power (0.237 mW), trim_range (42.0 mV a side at ss), sense_noise (0.298 mV), model_split (at most 3.39 %), controller_bench, controller_reset, controller_routed, controller_setup_slack (0.290 ns), controller_hold_slack (0.157 ns), access_time_slow (stretch, 2.17 ns at ss), address_pattern, macro_trim_mode, q_holds_in_write, no_wordline_in_equalize, slice_memory (at most 0.034 step), model_split_code0 (129.4 to 146.6 mV), strobe_decisions |
| Missed, pending | trim_step (0.89 to 4.48 mV, 116 of 186 steps outside), offset_trimmed (3.06 mV at tt, up to 4.15 mV at ff, 8 of 60 values above 3) |
| Not measured | offset_sigma (stretch): signoff takes one value a sample and the bench prints four; `scripts/offset_sigma.py` gives 4.64 mV over the 120 values of the run's logs |
| Drawn core (`sense_core.toml`) | DRC, LVS and extraction pass; input_load met (0.003 to 0.044 %); nplus_tie_distance (13.925 um) and wide_line_space (0.16 um) met; trim_range met on the core extracted with the colmux as a schematic (44.4 mV a side at ss), pending while the colmux has no layout |
| Faults | fault_layout_finger caught by LVS; fault_slice_sizing caught by strobe_decisions; fault_replica_count caught by model_split_code0; fault_majority caught by controller_bench |

The trimmed offsets of the fifteen trim searches, in mV, with the code found for each slice; each offset is the worse of the offsets after a decided 1 and after a decided 0:

| Corner | Sample | Codes | Offset after trim |
|---|---|---|---|
| tt | 1 | 0, -1, -2, 0 | 0.47, 1.01, 1.63, 0.41 |
| tt | 2 | -1, 1, 0, 0 | 0.09, 3.06, 1.47, 0.09 |
| tt | 3 | 3, 0, 0, 1 | 0.09, 1.63, 0.37, 2.28 |
| tt | 4 | 1, 0, 3, 0 | 1.49, 1.96, 1.04, 1.68 |
| tt | 5 | 1, -1, 5, 0 | 0.40, 2.98, 1.04, 2.53 |
| ss | 1 | 0, -1, -3, 1 | 0.54, 0.85, 0.07, 0.25 |
| ss | 2 | -2, 2, 0, 0 | 0.85, 0.56, 1.16, 0.69 |
| ss | 3 | 4, -1, 0, 2 | 0.18, 0.41, 1.00, 0.29 |
| ss | 4 | 1, 1, 5, 0 | 0.89, 0.17, 0.41, 0.27 |
| ss | 5 | 1, -3, 7, -1 | 0.77, 0.53, 1.03, 0.42 |
| ff | 1 | 0, -1, -2, 0 | 3.21, 2.72, 3.50, 3.35 |
| ff | 2 | 0, 1, 0, 0 | 2.72, 3.50, 1.03, 2.48 |
| ff | 3 | 2, 0, 0, 1 | 3.06, 1.63, 1.79, 0.90 |
| ff | 4 | 1, 0, 4, 0 | 2.90, 1.68, 0.09, 4.15 |
| ff | 5 | 1, -1, 3, 0 | 0.25, 1.47, 2.75, 3.97 |

Every sample finished at every corner.
