# trim_range, attempt 1

The source-switched slice with 0.15/0.26 um units gives 26.5 and 26.8 mV a side at ss, 51.6 and 51.7 mV at tt and 78.1 and 78.4 mV at ff (offsets at codes +31 and -31 from code 0), below the 40 mV of the row at ss. The first slice gave 44.1 mV there.

Change: every trim unit and its source switch widened from 0.15 to 0.24 um, so that a code moves 1.6 times the current.

Figure: 25.6 and 25.8 mV a side at ss, 39.8 and 40.0 mV at tt and 53.8 and 54.1 mV at ff. The range fell at every corner, and the sensed capacitance rose from 61 to 70 fF. A unit's twin hangs on the other input of the same side, so wider units add as much gain from the other input to that side as they add current, and the step in input terms shrinks. Dropped.

Run: the offsets at codes 0, +31 and -31 that the model bench strobes (`signoff sim signoff/arksense.toml model --corner tt`, `ss` and `ff`, 2026-12-26), schematic.
