# trim_step, attempt 3

Change: gate-switched fingers of 0.15/0.45 um, one device and one transmission gate per finger, so that every weight has the same junctions per unit, and the tail reset of the slice.

Figure (schematic): step 1.71 to 2.13 mV at tt (met), 1.06 to 1.49 mV at ss with 23 of 62 steps below 1.3 mV, and 2.22 to 2.75 mV at ff with 33 of 62 above 2.5 mV. Range 60.6 mV at tt, 41.0 mV at ss, 78.6 mV at ff. The step scales with the input pair's overdrive and with the input kickback, by about 1.9 times from ss to ff, where the window allows 1.92 for a perfectly uniform step, and the step also drifts by up to 30 % along the code at ss.

Runs: `signoff sim signoff/arksense.toml trim --corner tt --out build/signoff/sense`, `--corner ss --out build/signoff/main_trim_ss`, `--corner ff --out build/signoff/main_trim_ff`.
