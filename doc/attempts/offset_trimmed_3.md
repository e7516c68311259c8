# offset_trimmed, attempt 3

Change: the slice-input precharge is released at the start of every access (SPCH_N in the macro, 0.5 ns before SAE in the trim search deck) rather than at SAE, so that no precharge device turns off under the decision and a trim strobe sees its inputs as a read does.

Figure: offset after trim 0.07 to 4.60 mV at tt with two samples (schematic). Six of eight slices are within 3 mV. The worst residuals are about 1.5 steps, so the 100 MHz trim strobes and the single-strobe offset search still disagree by up to about 3 mV.

Run: `signoff sim signoff/arksense.toml trim_search --corner tt --samples 2 -j 2 --out build/signoff/main_ts2`.
