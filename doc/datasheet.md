# Arksense datasheet

Arksense is a 64-word by 4-bit synchronous single-port SRAM macro on IHP SG13G2 low-voltage devices. A read is self-timed by a replica bitline, which fires sense-enable and ends the wordline at a bitline split of about 100 mV. Four StrongARM sense amplifiers resolve the split, and each has a 6-bit sign-magnitude trim of its offset. The trim codes are found on chip by the `trim_ctrl` controller and can be programmed into fuses.

Every figure of the macro here comes from a transistor-level simulation of the schematic netlists, with estimated wire loads, the sense core included, unless it says otherwise. The sense core is drawn (`layout/sense_core.py`, picture below) and extracted, and the figures marked "drawn core" come from its extracted netlist or its drawn geometry. The macro's benches do not simulate the extracted core yet. With the drawn core in the macro, access at ss and read power at tt fail their limits. The figures of the read path model are marked as such, and the controller's come from logic simulation and the OpenROAD flow. Each table names the run that made it.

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

### Input timing

Setup and hold are to the rising edge of CLK, between VDD/2 crossings at the pins. The figures are the worst of rising and falling inputs over tt, ss and ff, rounded up to 10 ps, and every one of them is set at ss.

| Pin | Setup (ns) | Hold (ns) |
|---|---|---|
| A[5:0] | 0.13 | 0.16 |
| D[3:0] | 0.09 | 0.16 |
| WE | 0.06 | 0.17 |
| CE | 0.22 | 0.17 |
| TRIM_EN | 0.11 | 0.18 |
| TRIM[23:0] | change only while CLK is low | |

They come from `make pins` (`scripts/pin_timing.py`, run on 2026-12-26), a bisection to 10 ps on the control block alone on transistors (schematic) at tt, ss and ff, with each latch output loaded by the gates it drives in the macro and CLK at its minimum high and low times. A setup passes when the latch output is within 0.1 VDD of its new level before the row clock CKR crosses VDD/2, and, where the new value of CE or TRIM_EN stops the clock, when CKR stays below 0.1 VDD. A hold passes when the latch output keeps its old level and never moves more than 0.1 VDD toward the new one during the high phase. CKR carries only its own wiring in these runs, so it rises early and the setups are on the safe side. A0, A2 and D0 stand for their buses; A0 carries the largest load of the address latches.

## Normal operation

CE, WE, TRIM_EN, A and D pass through latches that are transparent while CLK is low and the dummy wordline is low. They close at the rising edge of CLK and open again only after the accessed row has closed, so the inputs of the next cycle can be applied 0.3 ns after the rising edge. Setup and hold are to the rising edge.

In a read, the rising edge releases the precharge, the decoder raises one wordline, and the replica column discharges its bitline through six replica cells. When the replica bitline crosses the detector's threshold, SAE rises, the read mux turns off and every wordline ends. The slices resolve and their SR latches drive Q. Precharge returns once CLK and the dummy wordline are both low.

In a write, SAE is suppressed and Q holds the last read. The write drivers pull the selected bitlines low, and the wordline ends when CLK falls, so a write has about half a cycle.

### Sense amplifiers

Each of the four slices is a StrongARM latch. Its input pair is 9.6/0.26 um, its latch NMOS 6/0.26 um and its latch PMOS 3/0.13 um, and its tail switch sits on a current source of 144 fingers of 0.3/0.26 um, biased from one threshold-referenced cell for the whole core (397 uA a slice while SAE is high at tt, 436 uA at ss and 334 uA at ff, from the slice study's tail-bias deck `slice_tail_bias.sp`, schematic). SAE low resets and equalizes the latch, the pair's drains and the tail.

The trim adds current to one side of the latch. A unit is one 0.15/0.26 um device on each input, both draining into the same side, and a 0.15/0.13 um switch in their common source that the code closes. Weight W has W units, and the magnitude bits select weights 1, 2, 4, 8 and 16 on the side that the sign bit names, so 31 units a side give the codes -31 to +31. The unit's gates never leave their inputs, so the load of each slice input does not move with the code (0.003 to 0.044 % over codes 0, +31 and -31 on the extracted drawn core, in the CI run of commit f694e0e).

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

Run the procedure at the supply and temperature at which the part will be used, for example at power-up, because a code found at typical drifts at the corners (see Drift of a code found at typical below).

### Trim controller

`trim_ctrl` is synthesisable SystemVerilog (`rtl/trim_ctrl.sv`). It runs from the macro's CLK and moves every register on the falling edge, while the sense amplifiers are in reset.

| Pin | Direction | Function |
|---|---|---|
| clk | in | The macro's CLK |
| rst_n | in | Asynchronous reset, active low. `code` then carries `fuse` |
| start | in | Starts a search when sampled high on a falling edge while idle. Ignored while busy |
| sense[3:0] | in | Q[3:0] of the macro |
| fuse[23:0] | in | Programmed codes, in the layout of TRIM[23:0] |
| trim_en | out | To TRIM_EN |
| code[23:0] | out | To TRIM[23:0]. The fuse value after reset, trial codes during a search, the found codes once done rises |
| busy | out | High from the start of a search until done |
| done | out | High once the found codes are on `code`, until the next start or reset |

Each bit is decided by four or more of seven strobes. The search takes 43 strobes: one dropped after `trim_en` rises, seven for the sign and seven for each of the five magnitude bits.

The controller was taken through the kit's stock OpenROAD flow for sg13g2_stdcell at 100 MHz with a 50 % duty cycle by `scripts/controller_flow.sh` (`make flow`). Its inputs other than `sense` arrive 2 ns after the rising edge, `sense` at the macro's access limit of 3.5 ns, and its outputs must be valid 2 ns before the next rising edge. The routed design was timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries with parasitics scaled by 1.11 and 0.89 and a 5 % derate, early and late. Note that a CLK high time below 5 ns, which the macro alone allows, shortens the time from Q to the controller's registers, so keep CLK at 100 MHz and a 50 % duty cycle while trimming.

## Results

All figures below come from the CI run of commit f694e0e recorded in `doc/signoff_run.md`, at the corners of the lock: tt (1.20 V, 27 C), ss (1.08 V, -20 C, passives wcs) and ff (1.32 V, 100 C, passives bcs).

| Figure | Source | tt | ss | ff | Specification |
|---|---|---|---|---|---|
| Access time, CLK to Q at VDD/2 (ns) | schematic | 1.28 to 1.39 | 2.00 to 2.17 | 0.99 to 1.07 | at most 3.5 (stretch 2.5 at ss, met on the schematic core only). With the drawn core in the macro, access at ss and read power at tt fail their limits. |
| Split at the sense-amplifier inputs at SAE, trim codes 0, +31 and -31 (mV) | schematic | 112 to 114 | 97 to 100 | 130 to 131 | 60 to 180 |
| Bit errors, checkerboard and inverse, every cell | schematic | 0 | 0 | 0 | 0 |
| Power in continuous reads at 100 MHz (mW) | schematic | 0.237 | | | at most 0.3 at tt. With the drawn core in the macro, access at ss and read power at tt fail their limits. |
| Trim range on each side (mV) | schematic | 78.8 to 79.0 | 42.0 to 42.1 | 121.0 to 121.1 | at least 40 |
| Trim step (mV) | schematic | 2.06 to 2.87 | 0.89 to 1.55 | 3.44 to 4.48 | 1.3 to 2.5, missed at every corner. On the drawn core the steps at the major carries are several times the schematic's, and the offset after trim fails 3 mV by more than the schematic figures show. |
| Untrimmed offset sigma, four slices, 30 samples (mV) | schematic | 4.64 | | | stretch, at most 6; `scripts/offset_sigma.py` over the 120 values of the run's logs, since signoff judges one value a sample |
| Offset after trim, codes found at that corner, worse of after a 1 and after a 0 (mV) | schematic | at most 3.06 | at most 1.16 | at most 4.15 | at most 3, missed at tt and ff. On the drawn core the steps at the major carries are several times the schematic's, and the offset after trim fails 3 mV by more than the schematic figures show. |
| Offset after a 1 less offset after a 0, code 0, 100 MHz strobes (steps) | schematic | at most 0.004 | at most 0.034 | at most 0.006 | at most 0.3, a row of the project's own |
| Noise of the integration phase, estimate from .noise (mV rms) | schematic | 0.298 | | | at most 1 at tt |
| Model split against transistors, largest error (%) | model and schematic | 2.25 | 1.43 | 3.39 | at most 12 |
| Model split at code 0 (mV) | model | 137.6 | 129.4 | 146.6 | 60 to 180, a row of the project's own |
| Controller testbench around the model, failed cases | logic simulation | 0 of 12 | | | 0 |
| Controller outputs unknown after reset | logic simulation | 0 | | | 0 |
| Controller routing violations | OpenROAD flow | 0 | | | 0 |
| Controller setup and hold slack, slow and fast corners with 5 % derate (ns) | OpenROAD flow | 0.290 and 0.157 | | | at least 0 |

The split no longer moves with the trim code, since a trim unit's gates stay on their inputs at every code. The trim step follows the corner, so the offset after trim, which lies anywhere up to one step, passes 3 mV in one slice of twenty at tt and seven of twenty at ff. The controller's flow figures are the worst of its slow and fast corners. It takes 304 cells (5,036 um2 after synthesis, 5,848 um2 placed at 50 % density).

![Read of row 15 at tt](read_tt.png)

![Trim curve at three corners](trim_curve.png)

![Offset before and after trim](offset_histogram.png)

![Split over corners and codes](split_corners.png)

The plots are drawn by `scripts/plots.py` (`make plots`) from the same CI run (schematic). The offset histogram before trim holds all four slices of the 30 samples at tt, and after trim the worse of the offsets after a 1 and after a 0 of each slice in the five samples at each corner, with the code that `trim_ctrl` found there. The split plot holds the split at the sense-amplifier inputs of every slice of every read of the read bench.

### Drawn sense core

![Sense core layout](sense_core_layout.png)

The core holds four slices side by side and the bias cell in a strip across the top, in 107.29 by 113.71 um (12,200 um2). From the bottom, each slice has its tail current source in four rows of 36 fingers, the tail switch, the input pair in two rows (A B A B over B A B A, with dummies), four trim rows whose weights of 2 and more are split about the pair's axis, the interdigitated latch NMOS, a PMOS row with the reset devices about the latch PMOS, and the output, SR latch and select logic at the top. The figures below come from the core's configuration in the same CI run, whose DRC, LVS and extraction passed. They are from the extracted core, with the colmux as a schematic, and the macro's own figures above still come from the schematic core.

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| Load of a slice input in reset at 10 MHz, code 0, SA_P and SA_N (fF) | 53.4 and 51.9 | 53.2 and 51.7 | 53.6 and 52.1 | spread over codes 0, +31 and -31 at most 5 %, met: 0.003 to 0.044 % |
| Trim range from code 0 to -31 and to +31 (mV) | 79.4 and 98.3 | 44.4 and 53.8 | 122.1 and 152.9 | at least 40 |
| Offset at code 0, no mismatch (mV) | 25.1 | 19.6 | 30.6 | none |
| Input gain at code 0, strobe search | 0.566 | 0.576 | 0.557 | none |
| Largest distance from N+ outside NWell to a substrate tie (um) | 13.925 | | | at most 20 |
| Smallest margin beside a wide line, Metal1 to TopMetal2 (um) | 0.16 | | | at least 0 |

The offset of 20 to 31 mV at code 0 comes from matched nets that the drawing does not mirror yet (`doc/failures.md`, Second slice in the macro), and it takes a third to a half of one side's range. Until the drawing is mirrored, the macro's rows stay on the schematic core.

The layout figures are distances in the drawing and do not move with the corner.

## Read path model

`model/arksense_model.sv` is a real-number model of the read path in SystemVerilog that runs in Icarus. In a read, the sensed node on the falling side of each slice slews at the cell's read current over its sensed capacitance, from the wordline's rise until SAE, so the split at SAE is

    split = I_read / C_S(code) * t_replica

where t_replica is the replica delay from wordline to SAE and C_S(code) is the capacitance of that side at the slice's trim code, on a straight line between its values at codes -31, 0 and +31. A slice reads 1 where the split, signed by the stored bit, plus its offset at its code plus a Gaussian noise draw is positive. The offset is a straight line through its values at codes -31, 0 and +31, and the noise is drawn with `$dist_normal` from a fixed seed, with the sigma of the noise bench. In trim mode every cycle is a strobe at zero split.

The model bench (`benches/model.py`) takes these parameters at each corner from block decks simulated in the same run: the read current from the array deck, t_replica from the first cycle of the timing deck, C_S from the slew of the sensed node in two reads of the colmux and sense core with the slices at codes 0, +31, -31 and 0, the offset line from a strobe search at codes 0, +31, -31 and 16, and the noise from the noise bench. It then reads the model and a transistor netlist of the read path (decoder, array, timing, colmux and sense core) at the same codes, with opposite data in the two reads, and compares every split. The model's own figures are printed beside the comparison, so a change of the split can be traced to the current, the capacitance or the delay.

The model's parameters and its splits against the transistors, from the model bench of the CI run of commit f694e0e (`doc/signoff_run.md`). The parameters come from block decks on the schematic netlists, and the transistor splits from the schematic read path.

| Figure | tt | ss | ff |
|---|---|---|---|
| Read current of a cell, I_read (uA) | 23.91 | 15.60 | 28.97 |
| Replica delay, wordline to SAE, t_replica (ns) | 0.324 | 0.461 | 0.283 |
| C_S of SA_P and SA_N over codes -31, 0 and +31 (fF) | 56.36 to 56.38 | 55.49 to 55.53 | 55.81 to 55.86 |
| Offset at codes -31, 0 and +31 (mV) | -78.6, -0.0, 78.9 | -41.8, -0.0, 42.2 | -121.2, -0.1, 121.0 |
| Offset at code 16, line less search (mV) | -2.29 | -1.45 | -3.88 |
| Noise sigma (mV rms) | 0.298 | 0.219 | 0.410 |
| Split at codes 0, +31 and -31, model (mV) | 137.6 to 137.6 | 129.4 to 129.5 | 146.5 to 146.6 |
| Split at codes 0, +31 and -31, transistors (mV) | 140.2 to 140.8 | 127.6 to 128.9 | 151.5 to 151.8 |
| Largest error of the model's split (%) | 2.25 | 1.43 | 3.39 |

The row model_split (at most 12 %) is met at every corner. The sensed capacitance no longer moves with the code, so the model and the transistors agree within 3.4 % at every code. The offset at code 16 lies 1.5 to 3.9 mV below the straight line through codes -31, 0 and +31, so the weights are not exactly binary.

The planted replica-count fault (`tests/faults/replica_count.patch`, three of the replica's six pull-down cells idle) moves the model through its replica delay. In the faults check of the same CI run, the model bench on the patched copy gave a replica delay of 0.50, 0.70 and 0.45 ns and a split at code 0 of 211, 196 and 232 mV at tt, ss and ff, where the design gives 0.32, 0.46 and 0.28 ns and 138, 129 and 147 mV, so model_split_code0 (60 to 180 mV) catches it at every corner.

## Drift of a code found at typical

A fused part is trimmed once, at whatever condition the test runs at, and then used over the whole range. `make drift` takes each sample's codes found by `trim_ctrl` at tt in a CI run and applies them at ss and ff with the same mismatch draw, strobing at 100 MHz as a read does. The offsets, in mV, come from `scripts/trim_drift.py` (the script of `make drift`) run on the build folder of the CI run of commit f694e0e (schematic):

| Corner | Sample | Codes found at tt | Offset |
|---|---|---|---|
| ss | 1 | 0, -1, -2, 0 | 0.56, 0.84, 1.47, -1.66 |
| ss | 2 | -1, 1, 0, 0 | 1.56, -2.46, 1.10, 0.79 |
| ss | 3 | 3, 0, 0, 1 | -1.54, 1.57, -0.84, -3.10 |
| ss | 4 | 1, 0, 3, 0 | -0.85, -1.83, -1.36, 0.26 |
| ss | 5 | 1, -1, 5, 0 | -0.71, 4.08, -4.50, 1.98 |
| ff | 1 | 0, -1, -2, 0 | -3.26, 2.79, 3.56, 3.29 |
| ff | 2 | -1, 1, 0, 0 | -2.05, -3.40, 1.09, -2.39 |
| ff | 3 | 3, 0, 0, 1 | 0.76, 1.66, 1.78, -0.81 |
| ff | 4 | 1, 0, 3, 0 | -2.87, -1.65, -2.75, -4.14 |
| ff | 5 | 1, -1, 5, 0 | -0.16, 1.46, 4.09, 3.92 |

The largest offset is 4.50 mV at ss and 4.14 mV at ff, against the 3 mV row for a code found at the corner itself. The step at tt (2.06 to 2.87 mV) is worth less at ss and more at ff, so a code of 5 found at tt leaves several millivolts at either corner, and the untrimmed offset moves with the corner as well. Codes found at the corner itself come closer (offset after trim in the results above), so run `trim_ctrl` at the operating condition, at power-up.
