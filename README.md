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

The tables below are the ones that `signoff run` writes (`build/signoff/arksense/spec/table.md` and `build/signoff/sense_core/spec/table.md`), from the whole CI run recorded in `doc/signoff_run.md` (commit bb2f739, 2026-12-26). Rows that are not met stand in `signoff/pending` with their reasons, and `doc/attempts/` records the attempts on them.

The macro's rows come from transistor-level simulation of the schematic netlists with estimated wire loads, the sense core included: the core is drawn and extracted, but the macro's benches do not take its extracted netlist yet (`signoff/pending`, core_extracted_in_macro), so a row whose name says "extracted" or "with the extracted sense core" was measured on the schematic core, as its status says. The model rows compare the read path model, whose parameters come from block decks on the schematic, with a transistor read of the schematic. The controller's rows come from logic simulation in Icarus and from the OpenROAD flow, and signoff reports them as met without a netlist.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Checkerboard and inverse, every row, bit errors at typical (whole macro on transistors) | at most 0 | 0 |  | tt column=0 | 0 | 0 | met on the schematic |
| Checkerboard and inverse, every row, bit errors at every corner (whole macro on transistors) | at most 0 | 0 |  | tt column=0 | 0 | 0 | met on the schematic |
| Access time, clock edge to valid data, with the extracted sense core | at most 3.5 | 2.6544 | ns | ss | 1.2847 | 2.6544 | met on the schematic |
| Bitline split at sense-enable, on transistors | at least 60, at most 180 | 190.27 | mV | ff | 78.145 | 190.27 | missed on the schematic |
| Average power in continuous reads at 100 MHz, with the extracted sense core | at most 0.3 | 0.29916 | mW | tt | 0.29916 | 0.29916 | met on the schematic |
| Trim range on each side of zero, extracted | at least 40 | 44.14 | mV | ss | 44.14 | 100.22 | met on the schematic |
| Trim step between adjacent codes, extracted | at least 1.3, at most 2.5 | 3.488 | mV | ff | 0.9898 | 3.488 | missed on the schematic |
| Sense offset magnitude after trim, with the code found by the controller at that corner, extracted, fixed-seed mismatch | at most 3 | 3.3734 | mV | ff sample 2 | 0.0657 | 3.3734 | missed on the schematic |
| Input-referred noise of the integration phase, extracted, estimated from .noise | at most 1 | 0.21747 | mV rms | tt | 0.21747 | 0.21747 | met on the schematic |
| Model against transistors: bitline split at sense-enable | at most 12 | 8.985 | % | ff | 0.353 | 8.985 | met on the schematic |
| Self-checking cocotb bench of the trim controller around the model: failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Trim controller through the sg13g2_stdcell OpenROAD flow at 100 MHz: routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Setup slack at the slow and fast corners with a 5% derate | at least 0 | 0.2898 | ns | tt | 0.2898 | 0.2898 | met |
| Hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.1573 | ns | tt | 0.1573 | 0.1573 | met |
| Untrimmed offset sigma over the mismatch run, extracted | at most 6 |  | mV |  |  |  | not measured (stretch) |
| Access time at the slow corner | at most 2.5 | 2.6544 | ns | ss | 2.4441 | 2.6544 | missed on the schematic (stretch) |
| Each row's number written to column address 0 and read back: bit errors, whole macro on transistors | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Trim strobes of the macro at codes +31 and -31 with CE low and WE high: strobes whose Q is wrong or whose wordline rises | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Write cycles of the read bench in which Q does not hold the last read | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Cycles of the read bench with a wordline above 0.1 VDD while PCH_N is below VDD/2 | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Offset after a decided 1 less the offset after a decided 0, at code 0 with 100 MHz strobes, in trim steps | at most 0.3 | 0.0176 |  | ff | 0.0002 | 0.0176 | met on the schematic |
| The model's bitline split at sense-enable at code 0, from the read current, sensed capacitance and replica delay that the block benches give at the corner | at least 60, at most 180 | 135.72 | mV | ff | 108.5 | 135.72 | met on the schematic |
| Six strobes of the mux and sense core at codes 0, +31 and -31 with 5 mV across the bitlines: wrong decisions of any slice | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

The offset bench now prints each of the four slices' offsets as offset_mv, and signoff takes a statistic over one value a sample, so the stretch row offset_sigma is not measured (tool: signoff's note in the CI run of commit a796dba, and a `tool:` row in `signoff/pending`). `scripts/offset_sigma.py` stands in: `make test` runs it after signoff, and it takes the sigma over all 120 values of the run's offset logs (30 samples of four slices at tt, n - 1 in the divisor) against the row's 6 mV, failing if a sample's log is missing or prints other than four values. Over the logs of the CI run of commit a796dba, schematic, it gives 3.84 mV; slice 0 alone gave 3.44 mV in the run of commit bb2f739.

The drawn core's own rows (`signoff/sense_core.toml`) come from the same CI run, on the drawn core of this release, whose trim array stands with its switches about the pair (`doc/plan_changes.md`, Drawn sense core). Its DRC, LVS and extraction pass, input_load runs on the extracted core, the two layout rows are measured on its drawing by `scripts/layout_rules.py`, and trim_range is measured on the extracted core with the colmux as a schematic, because the colmux has no layout, which signoff reports as met on the schematic; it stays listed in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Trim range on each side of zero on the drawn core, codes -31, 0 and +31 | at least 40 | 45.164 | mV | ss | 45.164 | 106.33 | met on the schematic |
| Spread of each slice input's load over codes 0, +31 and -31, in reset, drawn core | at most 5 | 119.63 | % | ff | 118.76 | 119.63 | missed |
| Largest distance from any point of an N+ area outside NWell to the nearest substrate tie (LU.b), drawn core | at most 20 | 12.515 | um | tt | 12.515 | 12.515 | met |
| Smallest space beside a wide line minus the space the rule requires, Metal1 to Metal5 and TopMetal2, drawn core | at least 0 | 0.16 | um | tt | 0.16 | 0.16 | met |

The strobe bench (`benches/blocks/sense_strobe.sp`) strobes the colmux and sense core at codes 0, +31 and -31 with 5 mV across the bitlines, and the input-load bench (`benches/input_load.sp`) measures each slice input's capacitance at 10 MHz in reset over codes 0, +31 and -31.

### Planted faults

Each fault is a patch that signoff applies to a copy of the project; its first lines say that it is a deliberate test bug. In the same CI run every fault was caught:

| Fault | Patch | Caught by | Result |
|---|---|---|---|
| fault_layout_finger | `tests/faults/layout_finger.patch`: one input finger of a slice wired to the other input in the layout script | LVS of the drawn core | caught |
| fault_slice_sizing | `tests/faults/slice_sizing.patch`: a slice's INN device 0.96 um wide instead of 9.6 um | strobe_decisions, 4 wrong decisions at tt, ss and ff | caught |
| fault_replica_count | `tests/faults/replica_count.patch`: two of the replica's three pull-down cells idle | model_split_code0, a row of the project's own: the model's replica delay 1.44, 1.93 and 1.36 ns and its split at code 0 311, 271 and 359 mV at tt, ss and ff, against 0.56, 0.77 and 0.52 ns and 121, 109 and 136 mV without the fault | caught; the catch by bitline_split waits until that row is met at ff (`signoff/pending`, bitline_split) |
| fault_majority | `tests/faults/majority.patch`: the controller's majority threshold three strobes of seven instead of four | controller_bench, 2 failed cases of 12 (split_votes, idle_strobe) | caught |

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

Each bench run is one ngspice thread in a folder of its own. The times below are the wall time of one run (from its first file written to its last) in the CI run of commit bb2f739 recorded in `doc/signoff_run.md`, with the two configurations sharing eight cores at a load of about eight to ten, so they are close to CPU time. All runs are on the schematic netlists except those of `sense_core.toml`, which simulate the extracted core.

| Bench | Runs in CI | tt (min) | ff (min) | ss (min) | Run-minutes, all corners |
|---|---|---|---|---|---|
| pattern | 12 (4 column addresses x 3 corners) | 17.4 | 13.4 | 17.5 | 191 |
| trim_search | 15 (5 samples x 3 corners) | 7.5 | 7.1 | 7.4 | 108 |
| trim | 3 | 29.7 | 28.9 | 28.7 | 87 |
| offset | 30 (samples at tt) | 1.8 | | | 50 |
| read | 3 | 10.4 | 9.6 | 11.2 | 31 |
| model | 3 | 5.7 | 5.2 | 6.9 | 18 |
| address | 1 | 7.2 | | | 7 |
| strobe | 3 | 1.3 | 1.3 | 1.5 | 4 |
| power | 1 | 3.2 | | | 3 |
| controller_flow (OpenROAD, two threads) | 1 | 1.5 | | | 1.5 |
| noise | 1 | 0.3 | | | 0.3 |
| controller_bench and controller_reset | 2 | under 0.1 | | | under 0.1 |
| sense_core: trim_ends (extracted core) | 3 | 9.0 | 7.8 | 10.1 | 27 |
| sense_core: input_load (extracted core) | 3 | 0.6 | 0.4 | 0.5 | 1.5 |
| faults: model with fault_replica_count | 3 | 5.5 | 5.0 | 6.7 | 17 |
| faults: strobe with fault_slice_sizing | 3 | 1.3 | 1.2 | 1.4 | 4 |
| faults: controller_bench with fault_majority | 1 | under 0.1 | | | under 0.1 |

The last whole CI run, from a clean clone of commit 8b638dd with an empty HOME on eight cores and nothing else running, took 6,438 s (107 minutes) of wall time and 701 CPU-minutes (41,922 s user and 143 s system time of `.ci/run`). It simulates the same macro as the run of commit bb2f739 that the tables above come from, which took 4,740 s and 522 CPU-minutes (31,243 s user and 98 s system); the only step it adds, the offset sigma from the run's logs, takes under a second, so the growth is the host's speed, and a run of 2cfefa6 on the same design took 4,506 s and 495 CPU-minutes. At 107 minutes on eight cores, CI is within 13 minutes of its 120-minute limit, and a host with fewer or slower cores would pass it. This misses the plan's CPU budget, an aim of 240 and at most 320 CPU-minutes, by 1.6 to 2.2 times; `signoff/pending` (cpu_budget) and `doc/attempts/` hold the reason and the three attempts. 701 CPU-minutes need at least six busy cores to finish within CI's 120 minutes, so on a machine with fewer cores CI would run past its limit; this is the plan's reason for the budget. Earlier clean-clone runs on the same kind of machine took 634 CPU-minutes (commit dd08eeb), 622 (896dd09) and 558 (f6ee924), and one of commit cb5879d on another host of this kind took 825 CPU-minutes and over 6,700 s, so the host's speed moves the total by more than the design does.

In this run's own times the model bench adds 18 run-minutes, its rerun under the replica-count fault 17, and the controller's flow 1.5, about 36 in all. The fault was moved from bitline_split to the model's split, so the three reads that it reran while signoff refused it (31 run-minutes at this run's read times, 37 in the run of dd08eeb) are gone. By this run's times the additions exceed what was freed by about 5 run-minutes, about 1 % of the run; the whole run's CPU time did not grow against the earlier runs on this kind of machine.

The cost of one macro cycle and one strobe, from ngspice's own statistics (`rusage all`), was measured on copies of the CI run's decks of commit 896dd09 at tt, each run as one thread while that CI run was still busy, so the CPU seconds are those of a loaded host. ngspice times its phases by the clock, so each run's user time is shared out over its operating point, transient and netlist expansion in the proportions of those clock times. The shares of device evaluation (matrix load) and of factoring are shares of the transient analysis time.

| Circuit | Equations | Time points | Newton iterations | CPU s | Device evaluation | Factoring |
|---|---|---|---|---|---|---|
| Macro, schematic, one read or write cycle of the pattern deck (first 16 cycles, default tolerance) | 12,562 | 130 | 538 | 12.1 | 91 % | 3.7 % |
| Sense core and colmux alone, one 100 MHz strobe at code 0 (10 strobes, relative tolerance 1e-4), schematic core | 5,017 | 251 | 903 | 9.5 | 90 % | 3.1 % |
| The same, drawn core extracted | 5,545 | 239 | 830 | 10.4 | 86 % | 6.8 % |

A macro run also spends about 100 CPU-seconds on its operating point, which needs gmin stepping, and 5 to 17 CPU-seconds on reading and expanding the netlist with the kit's model files. Device evaluation dominates every run, so the cost follows the number of devices and of time points; the extracted core costs about a tenth more than the schematic one a strobe, from its larger matrix.
