# trim_step, attempt 2

Change: gate-switched fingers (each finger's gate switched by a transmission gate to its input or pulled to ground), 0.15/0.40 um.

Figure: the curve expanded at the large codes, with a trim range of 122 mV at ff (schematic), so the last steps at ff were far above 2.5 mV.

Run: `signoff sim signoff/arksense.toml trim --corner ff` on that version of sense_core, which was not kept.
