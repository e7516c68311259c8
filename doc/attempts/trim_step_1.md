# trim_step, attempt 1

Change: trim fingers of 0.15/0.26 um, the input pair's own length, switched at the tail.

Figure: about 4.3 mV per code at tt (schematic), above the 2.5 mV maximum, with the larger weights weak (weight 16 worth about 12 units) from floating source nodes and switch-gate kick.

Run: `signoff sim signoff/arksense.toml trim --corner tt` on that version of sense_core, which was not kept.
