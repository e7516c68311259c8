# trim_step, what the resize gave

This is not a fourth attempt: it records what the slice's resize against the untrimmed offset (latch and reset devices lengthened, equalizers in reset) gave for this row. The tail change that the plan names for the step is not made yet.

Figure (schematic): step 2.01 to 2.49 mV at tt (met), 1.12 to 1.58 mV at ss (below 1.3 mV) and 2.53 to 3.44 mV at ff (above 2.5 mV, every step); range 71.5 mV at tt, 44.0 mV at ss and 100.2 mV at ff a side. The step rose at every corner and its spread from ss to ff grew to about 2.2 times; the pair, tail and fingers are unchanged, so the later decision of the longer latch is the likely cause (not separated by a run of its own; see "Larger trim step at tt" in doc/failures.md).

Run: the CI run of commit dd08eeb recorded in doc/signoff_run.md (`signoff run signoff/arksense.toml`, bench trim).
