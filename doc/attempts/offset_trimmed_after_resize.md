# offset_trimmed, what the resize gave

This is not a fourth attempt: it records what the slice's resize against the untrimmed offset (latch and reset devices lengthened, equalizers in reset, the SR latch set and cleared only on a decided latch) gave for this row.

Figure (schematic): offset after trim 0.10 to 2.12 mV at tt, 0.09 to 1.32 mV at ss and 0.38 to 2.59 mV at ff, five samples of four slices at each corner, every sample finished; each figure is the worse of the offsets after a decided 1 and after a decided 0. The row is met, and its pending row was removed.

Run: the CI run of commit dd08eeb recorded in doc/signoff_run.md (`signoff run signoff/arksense.toml`, bench trim_search).
