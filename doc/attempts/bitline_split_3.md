# bitline_split, attempt 3

Change: the twins of attempt 2 (channels at VDD, PMOS switches), with each half's transmission gate kept whole.

Figure: the strobe bench at ss gave 4 wrong decisions of 24, with as little as 0.14 mV left between the inputs at SAE in one strobe; the slice was put back as it stood before attempt 1. The split at ff stays 102 to 190 mV (row maximum 180) with the trim as it is. A trim whose coupling into the inputs does not depend on the code (twins on the tail, attempt 1) needs a weaker unit finger to keep the step, and the reads at +31 and -31 need a split above the trim's reach; that is a change of the trim, which waits with the biased tail that the step needs.

Run: `signoff sim signoff/arksense.toml strobe --corner ss`, schematic, on a copy of the project with this netlist.
