# Arksense datasheet

Arksense is a 64-word by 4-bit synchronous single-port SRAM macro on IHP SG13G2 low-voltage devices. A read is self-timed by a replica bitline, which fires sense-enable and ends the wordline at a bitline split of about 100 mV. Four StrongARM sense amplifiers resolve the split, and each has a 6-bit sign-magnitude trim of its offset. The trim codes are found on chip by the `trim_ctrl` controller and can be programmed into fuses.

Every figure of the macro here comes from a transistor-level simulation of the schematic netlists, with estimated wire loads. The sense core is drawn (`layout/sense_core.py`, picture below), and its own figures, the trim range at codes -31, 0 and +31 and the layout margins, come from the extracted core or the drawn geometry. The macro's benches do not simulate the extracted core yet, and no figure comes from the model. Each table names the run that made it.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | A rising edge starts an access. High time at least 4 ns, low time at least 3 ns |
| CE | in | Chip enable. With CE low the cycle does nothing |
| WE | in | Write enable |
| A[5:0] | in | Address. A[5:2] selects the row and A[1:0] the column within each group of four |
| D[3:0] | in | Write data |
| Q[3:0] | out | Read data. Holds the last read through write and idle cycles |
| TRIM_EN | in | Trim mode. Every cycle is a strobe, whatever CE and WE are |
| TRIM[23:0] | in | Trim codes. Slice i takes TRIM[6i+5] as sign and TRIM[6i+4:6i] as magnitude. Change them only while CLK is low |
| VDD, VSS | | Supply, 1.08 to 1.32 V, and ground |

Bit b of a word is stored in physical column 4b + A[1:0], so each sense amplifier sits under its own four columns.

## Normal operation

CE, WE, TRIM_EN, A and D pass through latches that are transparent while CLK is low and the dummy wordline is low. They close at the rising edge of CLK and open again only after the accessed row has closed, so the inputs of the next cycle can be applied 0.3 ns after the rising edge. Setup and hold are to the rising edge.

In a read, the rising edge releases the precharge, the decoder raises one wordline, and the replica column discharges its bitline through three replica cells. When the replica bitline crosses the detector's threshold, SAE rises, the read mux turns off and every wordline ends. The slices resolve and their SR latches drive Q. Precharge returns once CLK and the dummy wordline are both low.

In a write, SAE is suppressed and Q holds the last read. The write drivers pull the selected bitlines low, and the wordline ends when CLK falls, so a write has about half a cycle.

## Trim mode

With TRIM_EN high, the wordlines stay low and the array precharge stays on, so both inputs of each slice sit at the precharge level. The replica path still runs, so SAE fires with read timing and each cycle is a strobe whose Q bit is the sign of the slice's offset at the applied code.

The trim procedure is:

1. Hold `rst_n` of `trim_ctrl` low, then release it. Its `code` outputs carry the fuse value.
2. Connect `code[23:0]` to TRIM[23:0], `trim_en` to TRIM_EN and Q[3:0] to `sense[3:0]`, and clock `trim_ctrl` with CLK.
3. Pulse `start` for one cycle. `trim_ctrl` raises `trim_en` on the next falling edge and drops the first strobe.
4. Seven strobes at magnitude zero give each slice's sign by majority.
5. Five magnitude bits are then decided, most significant first, each by a majority of seven strobes. A trial bit is kept while the slice still decides as its sign did.
6. `done` rises 44 falling edges after `start`, `trim_en` falls, and `code` holds the four found codes.
7. Program the fuses from `code`. After the next reset `code` carries the fuse value.

## Results

All figures below come from the CI run recorded in `doc/signoff_run.md` (schematic netlists, estimated wire loads), at the corners of the lock: tt (1.20 V, 27 C), ss (1.08 V, -20 C, passives wcs) and ff (1.32 V, 100 C, passives bcs).

| Figure | tt | ss | ff | Specification |
|---|---|---|---|---|
| Access time, CLK to Q at VDD/2 (ns) | 1.43 to 1.53 | 2.21 to 2.37 | 1.14 to 1.20 | at most 3.5 (stretch 2.5 at ss) |
| Bitline split at SAE, trim code 0 (mV) | 101 | 87 | 121 | 60 to 180 |
| Bitline split at SAE, codes +20 and -20 (mV) | 89 to 126 | 77 to 108 | 104 to 152 | 60 to 180 |
| Bit errors, checkerboard and inverse, every cell | 0 | 0 | 0 | 0 |
| Power in continuous reads at 100 MHz (mW) | 0.222 | | | at most 0.3 at tt |
| Trim range on each side (mV) | 60.6 | 41.0 | 78.6 | at least 40 |
| Trim step (mV) | 1.71 to 2.13 | 1.06 to 1.49 | 2.22 to 2.75 | 1.3 to 2.5, missed at ss and ff |
| Offset after trim, codes found at that corner (mV) | at most 4.60 | at most 7.43 | at most 6.81 | at most 3, missed |
| Noise of the integration phase, estimate from .noise (mV rms) | 0.246 | | | at most 1 at tt |
| Untrimmed offset sigma, 30 samples (mV) | 19.5 | | | stretch, at most 6, missed |

The split at a nonzero trim code differs between the two data values, because the trim fingers switched to one input load that side of the slice more than the other. The trim curve is shown in `trim_curve.png` and a read of row 15 at tt in `read_tt.png`.

## Drift of a code found at typical

A fused part is trimmed once, at whatever condition the test runs at, and then used over the whole range. `make drift` takes each sample's codes found by `trim_ctrl` at tt in the CI run and applies them at ss and ff with the same mismatch draw. The offsets, in mV, from the run of `make drift` on the build folder of that CI run, are:

| Corner | Sample | Codes found at tt | Offset |
|---|---|---|---|
| ss | 1 | -1, -4, -4, -1 | 1.56, 0.92, 0.56, 2.91 |
| ss | 2 | 0, 12, 9, -8 | 0.51, -1.08, -0.02, 6.13 |
| ss | 4 | 6, -11, -1, -2 | -3.54, 9.35, 2.26, -0.72 |
| ff | 1 | -1, -4, -4, -1 | 2.15, -0.72, -0.02, 1.56 |
| ff | 2 | 0, 12, 9, -8 | 1.68, 8.24, 5.54, -9.10 |
| ff | 4 | 6, -11, -1, -2 | 7.54, -9.75, 3.85, -1.37 |

The largest drift is 9.75 mV. It grows with the code, since the step itself moves from 1.06 to 2.75 mV over the corners. Samples 3 and 5 have no tt code, because their co-simulation stopped, so they were not measured.
