# Sign-off run

The figures in the README and the datasheet come from one run of `bash .ci/run` in a clean clone of commit 220a897, made on 2026-12-24 with `CI=true` and an empty HOME on eight cores. It ran the unit tests (88 passed) and `signoff run signoff/arksense.toml`, whose last line was `SIGNOFF OPEN`: every row that failed is listed in `signoff/pending`. The run took 3,921 s.

Every row was simulated on the schematic netlists with estimated wire loads. No layout is drawn, so no figure is from an extracted layout, and no figure is from the model, which is not built.

| Result | Rows |
|---|---|
| Met | pattern_typical, pattern, access_time, bitline_split, read_power, trim_range, sense_noise, access_time_slow (stretch), address_pattern, macro_trim_mode, q_holds_in_write, no_wordline_in_equalize |
| Missed, pending | trim_step (1.06 to 2.75 mV, 56 of 186 steps outside), offset_trimmed (residuals up to 7.4 mV; two of fifteen runs stopped with a time step too small), offset_sigma (stretch, 19.5 mV) |
| Not built, pending | model_split, controller_bench, controller_reset, controller_routed, controller_setup_slack, controller_hold_slack |

The trimmed offsets of the thirteen runs that finished, in mV, with the code found for each slice:

| Corner | Sample | Codes | Offset after trim |
|---|---|---|---|
| tt | 1 | -1, -4, -4, -1 | 1.16, 0.25, 0.07, 1.94 |
| tt | 2 | 0, 12, 9, -8 | 1.00, 4.60, 3.19, 0.25 |
| tt | 4 | 6, -11, -1, -2 | 1.16, 0.07, 2.41, 1.18 |
| ss | 1 | -2, -3, -6, -2 | 0.53, 2.10, 2.28, 1.63 |
| ss | 2 | -1, 19, 13, -16 | 0.87, 6.78, 5.53, 4.15 |
| ss | 3 | -14, -3, -17, 2 | 7.43, 0.72, 5.56, 0.69 |
| ss | 4 | 10, -24, -4, -1 | 2.10, 7.12, 1.65, 0.85 |
| ss | 5 | -8, -11, 14, 11 | 3.22, 5.56, 5.53, 1.32 |
| ff | 1 | 0, -2, -6, 0 | 5.07, 4.44, 5.40, 4.28 |
| ff | 2 | 0, 10, 7, -5 | 1.63, 2.88, 1.78, 0.72 |
| ff | 3 | -3, 0, -6, -2 | 2.41, 6.47, 4.75, 3.06 |
| ff | 4 | 4, -10, -4, -2 | 2.41, 6.81, 3.84, 1.34 |
| ff | 5 | -4, -4, 1, 3 | 3.53, 0.87, 2.59, 0.72 |

Samples 3 and 5 at tt stopped in the co-simulation with `Timestep too small` at 320 ns and gave no value.
