# Sign-off run

The figures in the README and the datasheet come from one run of `bash .ci/run` in a clean clone of commit bb2f739, made on 2026-12-26 with `CI=true` and an empty HOME on eight cores. It ran the unit tests (254 passed), then `signoff run signoff/arksense.toml` and `signoff run signoff/sense_core.toml -j 2` side by side. The run took 4,740 s of wall time and 522 CPU-minutes (31,243 s user and 98 s system time), and `.ci/run` exited 0. An earlier run of commit 2cfefa6, whose circuits, benches and seeds are the same, took 4,506 s and 495 CPU-minutes and gave the same figures in every table below and in the macro's table of rows; `make drift` ran on its build folder.

Both configurations ended in SIGNOFF OPEN: every item that failed is listed in `signoff/pending`. The macro's rows were simulated on the schematic netlists with estimated wire loads, the sense core included; the rows of `sense_core.toml` other than its layout rows simulate the extracted drawn core. The model rows compare the read path model, with parameters from block decks on the schematic, with a transistor read of the schematic read path, and the controller's rows come from Icarus and the OpenROAD flow.

| Result | Rows |
|---|---|
| Met | pattern_typical, pattern, access_time, read_power (0.299 mW), sense_noise, offset_sigma (stretch, 3.44 mV), model_split (at most 8.99 %), controller_bench, controller_reset, controller_routed, controller_setup_slack (0.290 ns), controller_hold_slack (0.157 ns), address_pattern, macro_trim_mode, q_holds_in_write, no_wordline_in_equalize, slice_memory (at most 0.018 step), model_split_code0 (108.5 to 135.7 mV), strobe_decisions |
| Missed, pending | bitline_split (102 to 190 mV at ff at codes +-31, above 180 mV at one code of each sign), trim_step (0.99 to 3.49 mV, 73 of 186 steps outside), offset_trimmed (3.37 and 3.23 mV at ff, 2 of 60 values above 3), access_time_slow (stretch, 2.65 ns at ss; a stretch row is printed, not listed) |
| Drawn core (`sense_core.toml`) | DRC, LVS and extraction pass; nplus_tie_distance (12.515 um) and wide_line_space (0.16 um) met; input_load missed (118.8 to 119.6 %); trim_range met on the core extracted with the colmux as a schematic (45.2 mV a side at ss), pending while the colmux has no layout |
| Faults | fault_layout_finger caught by LVS; fault_slice_sizing caught by strobe_decisions (4 wrong decisions at tt, ss and ff); fault_replica_count caught by model_split_code0 (311, 271 and 359 mV at tt, ss and ff); fault_majority caught by controller_bench (2 failed cases) |

The trimmed offsets of the fifteen trim searches, in mV, with the code found for each slice; each offset is the worse of the offsets after a decided 1 and after a decided 0:

| Corner | Sample | Codes | Offset after trim |
|---|---|---|---|
| tt | 1 | -2, 1, 0, 0 | 0.09, 1.47, 1.32, 1.26 |
| tt | 2 | -1, 1, 0, 0 | 1.47, 0.25, 1.96, 0.09 |
| tt | 3 | 0, 0, -4, 0 | 0.15, 0.85, 1.70, 1.94 |
| tt | 4 | 0, 0, -3, 1 | 0.86, 2.12, 1.86, 0.87 |
| tt | 5 | 0, 1, 1, -2 | 0.30, 0.24, 0.07, 0.15 |
| ss | 1 | -2, 1, -1, 1 | 0.18, 0.62, 0.09, 0.95 |
| ss | 2 | -1, 0, 0, 0 | 0.59, 0.22, 0.74, 1.37 |
| ss | 3 | 0, 0, -6, -1 | 0.87, 0.94, 0.72, 0.89 |
| ss | 4 | 0, 0, -3, 0 | 0.08, 1.49, 0.57, 0.39 |
| ss | 5 | 0, 0, 2, -1 | 0.31, 0.87, 0.38, 1.48 |
| ff | 1 | -2, 1, 0, 0 | 1.16, 2.75, 1.00, 1.78 |
| ff | 2 | -2, 2, 1, 0 | 1.05, 0.09, 1.50, 3.37 |
| ff | 3 | 0, 0, -5, 0 | 1.36, 0.81, 0.43, 1.16 |
| ff | 4 | 0, 0, -4, 2 | 3.23, 2.90, 2.81, 1.26 |
| ff | 5 | 0, 1, 0, -2 | 1.17, 2.12, 0.90, 1.78 |

Every sample finished at every corner.
