# bitline_split, attempt 1

Change: a load twin for each of the twenty trim halves of a slice, a device of the half's gate area (W 0.15 um, L 0.45 um a finger) with its channel on the tail, whose gate a PMOS switch puts on the input that the half leaves, so that each input carries two halves' gates at every code; the halves' transmission gates kept.

Figure: the split no longer moved with the code, but every value fell: 79 to 99 mV at ff (code 0 89 mV, where it was 126) and 61 to 71 mV at ss, since the twenty added switches and twin gates load each input. The four reads at codes +31 and -31 failed at ss and ff (access 99 ns, the bench's value for a read with no clean edge); at ss, Q read from the waveforms followed the trim's sign rather than the data. The likely cause, not separated by a run: with the tail's fall now coupled into both inputs alike, the trim no longer cancels part of itself, and its reach passes the split.

Run: `signoff sim signoff/arksense.toml read --corner ff` and `--corner ss`, schematic.
