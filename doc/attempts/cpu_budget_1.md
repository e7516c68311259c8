# cpu_budget, attempt 1

Change: the read bench without its `.options reltol=1e-4`, which doubles its time points.

Figure: one read run at tt fell from 14.2 to 6.8 CPU-minutes, but access time moved by up to 1.65 % and the split by up to 1.18 % against the run with the tighter tolerance, past the 1 % that a tolerance setting may move a figure. The tolerance was kept.

Run: `signoff sim signoff/arksense.toml read --corner tt` on the schematic, with and without the option, on one copy of the project each.
