# bitline_split, attempt 2

Change: the twins of attempt 1 with their channels at VDD, the state of a half's channel in reset, so they load the input as a half does before SAE but couple nothing when the tail falls; the NMOS of each half's transmission gate removed (the input stays within 0.2 V of VDD, where it never conducts), which gives back the junction load of the twins' switches.

Figure: at ff the split was 105 to 110 mV at codes 0, +31 and -31 and every read was right (access 1.30 to 1.36 ns), and the schematic input load spread over the codes was 3.2 % at tt. But at ss every trim strobe decided against its code's sign, and the trim range on the schematic core was -18.4, -3.6 and 17.5 mV at ss, tt and ff: a reading of these figures, not separated by a run, is that with the input's load the same at every code the tail's fall through the pair's own gates no longer helps the trimmed side, and the halves' coupling into their input outweighs their current.

Run: `signoff sim signoff/arksense.toml read --corner ff` and `--corner ss`, `signoff sim signoff/sense_core.toml trim_ends --corner tt|ss|ff --schematic`, `signoff sim signoff/sense_core.toml input_load --corner tt --schematic`.
