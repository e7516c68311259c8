# offset_trimmed, attempt 1

Change: first cut of trim_ctrl in co-simulation with sense_core behind the colmux. The slice-input precharge was held on in trim mode and released by SAE, and the tail node floated during reset.

Figure: offset after trim 0.08 to 18.5 mV over tt, ss and ff with two samples each (schematic). The codes found overshot by 1.5 to 2 times against the offsets that the single-strobe offset search measures.

Run: `signoff sim signoff/arksense.toml trim_search --corner tt --samples 2 -j 2`, and the same with `--corner ss,ff`.
