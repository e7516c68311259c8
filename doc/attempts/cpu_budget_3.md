# cpu_budget, attempt 3

Change: the tight tolerance only from 0.7 ns before the precharge release to 2.6 ns after SAE, switched with ngspice's `option` command at pauses of the transient, and 1e-3 for the rest of each cycle.

Figure: the offsets came out as in a run at 1e-3 throughout (8.36 and 10.00 mV on slices 1 and 2, against 7.19 and 8.30 mV at 1e-4), also with the tight window widened to 3 ns before and 4 ns after SAE, so a tolerance set at a pause is not applied when the transient resumes. Dropped.

Run: the offset search of `benches/sense_offset.py` on the tt mismatch sample 1 of the offset bench, schematic.
