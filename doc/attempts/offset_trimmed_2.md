# offset_trimmed, attempt 2

Change: the tail node of each slice is reset to VDD while SAE is low, so that its voltage at the start of a strobe does not depend on the time since the last one.

Figure: offset after trim 0.09 to 14.75 mV at tt with two samples (schematic). The codes still overshot.

Run: `signoff sim signoff/arksense.toml trim_search --corner tt --samples 2 -j 2 --out build/signoff/main_ts`.
