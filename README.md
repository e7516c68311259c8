# Arksense

Arksense is a 64-word by 4-bit (16 x 16 bit) synchronous single-port SRAM hard macro on IHP SG13G2 low-voltage devices, for the register files of a small accelerator core. It runs from one supply of 1.08 to 1.32 V, from -20 to 100 C, at 100 MHz. A read is self-timed. A replica bitline fires sense-enable and ends the wordline once the bitlines have split by about 100 mV, and four trimmed StrongARM sense amplifiers resolve that split. A SystemVerilog controller finds each amplifier's trim code.

```
 CLK CE WE TRIM_EN A[5:0] D[3:0]
   |  (input latches, transparent while CLK and the dummy wordline are low)
   v
 control: latches, CKR and CKT, PCH_N, Q drivers
   |                      |                         |
 +-v----------+  WL  +----v-----------+ BL/BLB +----v---------+
 | decoder    |=====>| array 16 x 16  |=======>| colmux 4:1   |
 | predecode  |      | 6T, PMOS pre-  |        | write drivers|
 | NAND2, NOR |      | charge, equal. |        +----+---------+
 | (WLOFF),   |      +----------------+             | SA_P/SA_N x4
 | WL driver  |                                     v
 +-----^------+      +---------------+  SAE  +------------------------+
       | WLOFF       | timing: RWL,  |------>| sense_core: 4 StrongARM |
       +-------------| replica col., |       | slices, trim devices,   |--> Q[3:0]
                     | detector, SAE |       | SR latches              |
                     +---------------+       +-----------^------------+
                                                         | TRIM[23:0]
 trim_ctrl (SystemVerilog): drives TRIM_EN and TRIM[23:0], reads Q[3:0]
```

## Results

The tables below are the ones that `signoff run` writes (`build/signoff/arksense/spec/table.md` and `build/signoff/sense_core/spec/table.md`), from the whole CI run recorded in `doc/signoff_run.md` (commit f694e0e, 2026-12-26). Rows that are not met stand in `signoff/pending` with their reasons, and `doc/attempts/` records the attempts on them.

The macro's rows come from transistor-level simulation of the schematic netlists with estimated wire loads, the sense core included: the core is drawn and extracted, but the macro's benches do not take its extracted netlist yet (`signoff/pending`, core_extracted_in_macro), so a row whose name says "extracted" or "with the extracted sense core" was measured on the schematic core, as its status says. The model rows compare the read path model, whose parameters come from block decks on the schematic, with a transistor read of the schematic. The controller's rows come from logic simulation in Icarus and from the OpenROAD flow, and signoff reports them as met without a netlist.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Checkerboard and inverse, every row, bit errors at typical (whole macro on transistors) | at most 0 | 0 |  | tt column=0 | 0 | 0 | met on the schematic |
| Checkerboard and inverse, every row, bit errors at every corner (whole macro on transistors) | at most 0 | 0 |  | tt column=0 | 0 | 0 | met on the schematic |
| Access time, clock edge to valid data, with the extracted sense core | at most 3.5 | 2.1661 | ns | ss | 0.986 | 2.1661 | met on the schematic |
| Bitline split at sense-enable, on transistors | at least 60, at most 180 | 97.247 | mV | ss | 97.247 | 130.93 | met on the schematic |
| Average power in continuous reads at 100 MHz, with the extracted sense core | at most 0.3 | 0.23742 | mW | tt | 0.23742 | 0.23742 | met on the schematic |
| Trim range on each side of zero, extracted | at least 40 | 41.968 | mV | ss | 41.968 | 121.08 | met on the schematic |
| Trim step between adjacent codes, extracted | at least 1.3, at most 2.5 | 4.4761 | mV | ff | 0.8944 | 4.4761 | missed on the schematic |
| Sense offset magnitude after trim, with the code found by the controller at that corner, extracted, fixed-seed mismatch | at most 3 | 4.1524 | mV | ff sample 4 | 0.0673 | 4.1524 | missed on the schematic |
| Input-referred noise of the integration phase, extracted, estimated from .noise | at most 1 | 0.29811 | mV rms | tt | 0.29811 | 0.29811 | met on the schematic |
| Model against transistors: bitline split at sense-enable | at most 12 | 3.394 | % | ff | 0.429 | 3.394 | met on the schematic |
| Self-checking cocotb bench of the trim controller around the model: failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Trim controller through the sg13g2_stdcell OpenROAD flow at 100 MHz: routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Setup slack at the slow and fast corners with a 5% derate | at least 0 | 0.2898 | ns | tt | 0.2898 | 0.2898 | met |
| Hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.1573 | ns | tt | 0.1573 | 0.1573 | met |
| Untrimmed offset sigma over the mismatch run, extracted | at most 6 |  | mV |  |  |  | not measured (stretch) |
| Access time at the slow corner | at most 2.5 | 2.1661 | ns | ss | 1.9952 | 2.1661 | met on the schematic (stretch) |
| Each row's number written to column address 0 and read back: bit errors, whole macro on transistors | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Trim strobes of the macro at codes +31 and -31 with CE low and WE high: strobes whose Q is wrong or whose wordline rises | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Write cycles of the read bench in which Q does not hold the last read | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Cycles of the read bench with a wordline above 0.1 VDD while PCH_N is below VDD/2 | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Offset after a decided 1 less the offset after a decided 0, at code 0 with 100 MHz strobes, in trim steps | at most 0.3 | 0.0337 |  | ss | 0.0006 | 0.0337 | met on the schematic |
| The model's bitline split at sense-enable at code 0, from the read current, sensed capacitance and replica delay that the block benches give at the corner | at least 60, at most 180 | 146.61 | mV | ff | 129.43 | 146.61 | met on the schematic |
| Six strobes of the mux and sense core at codes 0, +31 and -31 with 5 mV across the bitlines: wrong decisions of any slice | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

With the drawn core in the macro, access at ss and read power at tt fail their limits. The stretch row on access at ss is met on the schematic core only. The split rows (the bitline split at sense-enable, the model against transistors, and the model's split at code 0) are taken at the sense-amplifier inputs, behind the column mux, where the split is smaller than on the bitlines.

The offset bench prints each of the four slices' offsets as offset_mv, and signoff takes a statistic over one value a sample, so the stretch row offset_sigma is not measured (tool: signoff's note in the same run, and a `tool:` row in `signoff/pending`). `scripts/offset_sigma.py` stands in: `make test` runs it after signoff, and it takes the sigma over all 120 values of the run's offset logs (30 samples of four slices at tt, n - 1 in the divisor) against the row's 6 mV, failing if a sample's log is missing or prints other than four values. Over the logs of this run, schematic, it gives 4.64 mV.

The trim step follows the corner (0.89 to 1.55 mV at ss, 2.06 to 2.87 mV at tt and 3.44 to 4.48 mV at ff), and the offset after trim, which lies anywhere up to one step, passes 3 mV in one slice at tt and seven of twenty at ff. Both rows stay pending.

The drawn core's own rows (`signoff/sense_core.toml`) come from the same CI run, on the drawn core of this release (`doc/datasheet.md`, Drawn sense core). Its DRC, LVS and extraction pass, input_load runs on the extracted core, the two layout rows are measured on its drawing by `scripts/layout_rules.py`, and trim_range is measured on the extracted core with the colmux as a schematic, because the colmux has no layout, which signoff reports as met on the schematic; it stays listed in `signoff/pending`. On the extracted core the offset at code 0 is 25.1 mV at tt, 19.6 mV at ss and 30.6 mV at ff, against about 0.1 mV on the schematic, because the drawing does not yet mirror several matched nets (`doc/failures.md`, Second slice in the macro), so the ranges of the two sides differ.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Trim range on each side of zero on the drawn core, codes -31, 0 and +31 | at least 40 | 44.371 | mV | ss | 44.371 | 152.93 | met on the schematic |
| Spread of each slice input's load over codes 0, +31 and -31, in reset, drawn core | at most 5 | 0.044 | % | ss | 0.003 | 0.044 | met |
| Largest distance from any point of an N+ area outside NWell to the nearest substrate tie (LU.b), drawn core | at most 20 | 13.925 | um | tt | 13.925 | 13.925 | met |
| Smallest space beside a wide line minus the space the rule requires, Metal1 to Metal5 and TopMetal2, drawn core | at least 0 | 0.16 | um | tt | 0.16 | 0.16 | met |

The strobe bench (`benches/blocks/sense_strobe.sp`) strobes the colmux and sense core at codes 0, +31 and -31 with 5 mV across the bitlines, and the input-load bench (`benches/input_load.sp`) measures each slice input's capacitance at 10 MHz in reset over codes 0, +31 and -31.

### Planted faults

Each fault is a patch that signoff applies to a copy of the project; its first lines say that it is a deliberate test bug. In the same CI run every fault was caught:

| Fault | Patch | Caught by | Result |
|---|---|---|---|
| fault_layout_finger | `tests/faults/layout_finger.patch`: one input finger of a slice wired to the other input in the layout script | LVS of the drawn core | caught |
| fault_slice_sizing | `tests/faults/slice_sizing.patch`: a slice's INN device 0.96 um wide instead of 9.6 um | strobe_decisions, 4 wrong decisions at tt, ss and ff | caught |
| fault_replica_count | `tests/faults/replica_count.patch`: three of the replica's six pull-down cells idle | model_split_code0, a row of the project's own: the model's replica delay 0.50, 0.70 and 0.45 ns and its split at code 0 211, 196 and 232 mV at tt, ss and ff, against 0.32, 0.46 and 0.28 ns and 138, 129 and 147 mV without the fault | caught |
| fault_majority | `tests/faults/majority.patch`: the controller's majority threshold three strobes of seven instead of four | controller_bench, 2 failed cases of 12 | caught |

## Using it

You need the tools of this machine's image: ngspice 45 with the IHP kit under `$PDK_ROOT/ihp-sg13g2`, Icarus Verilog 13, KLayout, OpenROAD-flow-scripts with Yosys under `$FLOW_HOME`, Python 3, and `signoff`, the project's sign-off command. `make setup` installs the Python packages of `requirements.txt`, among them cocotb 2.1.0, the newest release, which runs the controller's testbench on Icarus. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Two commands do all set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make read` | Installs the packages, builds everything and runs one read bench at typical, printing access time and split |
| `make test` | Installs the packages, builds everything, runs the unit tests and `signoff run` on every configuration in `signoff/`, then the offset sigma over every slice from the run's logs |

`make read CORNER=ss` runs the read at another corner of the lock, and `make bench BENCH=pattern CORNER=tt` any bench. `make blocks` runs the block decks in `benches/blocks` and the slice study's decks in `benches/blocks/study` at tt, ss and ff, with logs in `build/blocks`, and `make sigma SIGMA_CANDIDATE=benches/blocks/study/NAME.spice` the untrimmed offset of a study candidate's four slices over 30 mismatch samples at tt (`build/slice_sigma`). `make crossings` runs the block decks (not the study's) at the crossings of the supply and temperature ranges and writes `doc/crossings.md`. `make layout` draws the sense core into `build/gds/sense_core.gds` and its picture `doc/sense_core_layout.png`. `make controller` runs the controller's cocotb testbench and reset test, `make flow` takes the controller through the OpenROAD flow into `build/flow`, and `make pins` finds the setup and hold of the input pins on the control block at tt, ss and ff (`build/pins`). `make plots` draws the datasheet's plots from the build folder of a whole run, and `make drift` applies the codes found at tt at ss and ff.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit per block (`array.spice` is generated by `scripts/gen_array.py`), and the top `arksense.spice` |
| `benches/` | ngspice decks and command benches of the sign-off; `read.sp`, `pattern.sp`, `address.sp` and `power.sp` are generated by `scripts/gen_benches.py` |
| `benches/blocks/` | Block decks of the array, decoder, timing, colmux, sense core and control, run by `scripts/run_block.sh` at any corner |
| `benches/blocks/study/` | The slice study: candidate slices, their decks and the common study bench (changes to the plan, "Sense slice, second design: trims compared") |
| `layout/` | `sense_core.py`, the klayout.db script that draws the sense core from the kit's PCells, taking every device's size from `spice/sense_core.spice` |
| `rtl/` | `trim_ctrl.sv` |
| `model/` | `arksense_model.sv`, the real-number model of the read path, and `model_reads.sv`, the testbench through which the model bench reads it |
| `flow/trim_ctrl/` | The controller's configuration, constraints and timing scripts for the OpenROAD flow, run by `scripts/controller_flow.sh` |
| `benches/controller/` | The controller's cocotb cases, its top around the model and its reset testbench |
| `signoff/` | The macro's configuration `arksense.toml` with the locked limits, the drawn core's `sense_core.toml`, and the pending list |
| `scripts/` | Generators of the array and the benches, the block runner, the layout rule measurement `layout_rules.py`, the crossing record and the plots |
| `tests/` | Unit tests of the project's own measurements, with their inputs in `tests/cases/` |
| `doc/` | Datasheet, design review table, design failures, attempts |

## Run time

Each bench run is one ngspice thread in a folder of its own. The times below are the wall time of one run (from its first file written to its last) in the CI run of commit f694e0e recorded in `doc/signoff_run.md`, with the two configurations sharing eight cores at a load of about nine, so they are a little above CPU time. All runs are on the schematic netlists except those of `sense_core.toml`, which simulate the extracted core.

| Bench | Runs in CI | tt (min) | ff (min) | ss (min) | Run-minutes, all corners |
|---|---|---|---|---|---|
| pattern | 12 (4 column addresses x 3 corners) | 18.7 | 14.3 | 20.0 | 208 |
| trim_search | 15 (5 samples x 3 corners) | 5.9 | 5.3 | 5.5 | 80 |
| trim | 3 | 22.4 | 22.2 | 19.7 | 64 |
| read | 3 | 13.3 | 11.7 | 14.3 | 39 |
| offset | 30 (samples at tt) | 1.5 | | | 39 |
| model | 3 | 4.9 | 5.4 | 5.7 | 16 |
| address | 1 | 6.5 | | | 7 |
| power | 1 | 5.1 | | | 5 |
| strobe | 3 | 0.8 | 0.7 | 0.8 | 2 |
| controller_flow (OpenROAD, two threads) | 1 | 2.0 | | | 2 |
| noise | 1 | 0.3 | | | 0.3 |
| controller_bench and controller_reset | 2 | under 0.1 | | | under 0.1 |
| sense_core: trim_ends (extracted core) | 3 | 21.1 | 16.2 | 21.3 | 59 |
| sense_core: input_load (extracted core) | 3 | 0.9 | 1.3 | 1.2 | 3.5 |
| faults: model with fault_replica_count, three corners | 1 | | | | 10 |
| faults: strobe with fault_slice_sizing, three corners | 1 | | | | 2 |
| faults: controller_bench with fault_majority, LVS with fault_layout_finger | 2 | | | | under 0.5 |

The last whole CI run, of commit dfeeee8 on 2026-12-27 from a clean clone with an empty HOME on eight cores and nothing else running, took 4,075 s (68 minutes) of wall time and 417 CPU-minutes (24,990 s user and 59 s system time of `.ci/run`), exited 0 and gave the same two results tables as the run of f694e0e. The whole CI run, from a clean clone of commit f694e0e with an empty HOME on eight cores and nothing else running, took 4,429 s (74 minutes) of wall time and 480 CPU-minutes (28,685 s user and 126 s system time of `.ci/run`). The last clean-clone run of the first slice, of commit 8b638dd on the same kind of machine, took 6,438 s and 701 CPU-minutes. The second slice took the core from about 1,160 devices to 535 and a strobe from 9.5 to 5.8 CPU-seconds, and the pattern and address decks now allow twice the default truncation error. The run still misses the plan's CPU budget, an aim of 240 and at most 320 CPU-minutes: `signoff/pending` (cpu_budget) and `doc/attempts/` hold the reason and the attempts. 480 CPU-minutes need at least four busy cores to finish within CI's 120 minutes, and the twelve pattern runs alone take about 165 of them. The fault rerun of the model at three corners starts after every other run and ends the run at 73 minutes, where the other runs end by 63.

The drawn core's trim_ends runs take 59 run-minutes against 27 in the first slice's runs, because its offset of 20 to 31 mV at code 0 needs the wider search window of 200 mV a side.

The cost of one macro cycle and one strobe, from ngspice's own statistics (`rusage all`), was measured on copies of the CI decks at tt on 2026-12-26, on the schematic netlists, each run as one thread on a host loaded with other simulations, so the CPU seconds of the three macro runs compare with each other but not with the strobe. The core in these runs is the second slice with the study's 14.4 um pair; the 9.6 um pair of the release has the same devices.

| Circuit | Equations | Time points | Newton iterations | Transient CPU s |
|---|---|---|---|---|
| Macro, first slice, eight cycles of the pattern deck, default tolerance | 12,586 | 1,057 | 4,373 | 152 |
| Macro, second slice, the same eight cycles, default tolerance | 10,474 | 1,069 | 4,384 | 125 |
| Macro, second slice, the same eight cycles, trtol 14 | 10,474 | 793 | 3,511 | 99 |
| Sense core and colmux alone, ten 100 MHz strobes at code 0 (relative tolerance 1e-4), second slice | 2,929 | 2,262 | 7,950 | 58 |

A macro run also spends about a minute on its operating point, which needs gmin stepping. Device evaluation dominates every run (86 to 91 % of transient time in the first slice's profile), so the cost follows the number of devices and of time points.
