# cpu_budget, attempt 2

Change: sense strobes at 100 MHz in one transient that is paused and resumed for each strobe, in place of a fresh operating point and a 2.5 ns transient with a 10 ps step for every strobe.

Figure: a strobe costs about 230 time points and 790 Newton iterations, 10 to 12 CPU-seconds at a relative tolerance of 1e-4, against about 9.5 s before, so nothing was saved. The tolerance cannot be eased: at 1e-3 the offsets of one sample moved by up to 2 mV, where 1e-4, 3e-5 and a 0.1 ns step agree to 0.12 mV. The 100 MHz strobes were kept, because the offset benches must strobe as a read does.

Run: the offset search of `benches/sense_offset.py` on the tt mismatch sample 1 of the offset bench, schematic, with the tolerance and step set by hand for each variant; ngspice's `rusage` after ten strobes.
