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

The table below is the one that `signoff run signoff/arksense.toml` writes (`build/signoff/arksense/spec/table.md`), from the whole CI run recorded in `doc/signoff_run.md` (commit 220a897, 2026-12-24). Every figure comes from transistor-level simulation of the schematic netlists with estimated wire loads. The sense core is not drawn yet, so no figure comes from an extracted layout, and the model is not built, so none comes from the model. Rows that are not met stand in `signoff/pending` with their reasons, and `doc/attempts/` records the attempts on them.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Checkerboard and inverse, every row, bit errors at typical (whole macro on transistors) | at most 0 | 0 |  | tt column=0 | 0 | 0 | met on the schematic |
| Checkerboard and inverse, every row, bit errors at every corner (whole macro on transistors) | at most 0 | 0 |  | tt column=0 | 0 | 0 | met on the schematic |
| Access time, clock edge to valid data, with the extracted sense core | at most 3.5 | 2.3713 | ns | ss | 1.1375 | 2.3713 | met on the schematic |
| Bitline split at sense-enable, on transistors | at least 60, at most 180 | 76.94 | mV | ss | 76.94 | 152.15 | met on the schematic |
| Average power in continuous reads at 100 MHz, with the extracted sense core | at most 0.3 | 0.22186 | mW | tt | 0.22186 | 0.22186 | met on the schematic |
| Trim range on each side of zero, extracted | at least 40 | 40.984 | mV | ss | 40.984 | 78.564 | met on the schematic |
| Trim step between adjacent codes, extracted | at least 1.3, at most 2.5 | 2.7518 | mV | ff | 1.0567 | 2.7518 | missed on the schematic |
| Sense offset magnitude after trim, with the code found by the controller at that corner, extracted, fixed-seed mismatch | at most 3 |  | mV |  |  |  | not measured |
| Input-referred noise of the integration phase, extracted, estimated from .noise | at most 1 | 0.24643 | mV rms | tt | 0.24643 | 0.24643 | met on the schematic |
| Model against transistors: bitline split at sense-enable | at most 12 |  | % |  |  |  | not measured |
| Self-checking cocotb bench of the trim controller around the model: failures | at most 0 |  |  |  |  |  | not measured |
| Reset test in Icarus: outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Trim controller through the sg13g2_stdcell OpenROAD flow at 100 MHz: routing violations | at most 0 |  |  |  |  |  | not measured |
| Setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Untrimmed offset sigma over the mismatch run, extracted | at most 6 | 19.47 | mV | tt, sigma of 30 samples | 19.47 | 19.47 | missed on the schematic (stretch) |
| Access time at the slow corner | at most 2.5 | 2.3713 | ns | ss | 2.2089 | 2.3713 | met on the schematic (stretch) |
| Each row's number written to column address 0 and read back: bit errors, whole macro on transistors | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Trim strobes of the macro at codes +31 and -31 with CE low and WE high: strobes whose Q is wrong or whose wordline rises | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Write cycles of the read bench in which Q does not hold the last read | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Cycles of the read bench with a wordline above 0.1 VDD while PCH_N is below VDD/2 | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

The datasheet, `doc/datasheet.md`, gives the pins, the operation and the trim procedure. `doc/design_review.rst` holds the findings of the plan's reviews with the bench that covers each, `doc/plan_changes.md` the ways the built design departs from the plan, and `doc/failures.md` the design failures met on the way.

## Using it

You need the tools of this machine's image: ngspice 45 with the IHP kit under `$PDK_ROOT/ihp-sg13g2`, Icarus Verilog, Python 3 with numpy and pytest, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Two commands do all set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make read` | Installs the packages, builds everything and runs one read bench at typical, printing access time and split |
| `make test` | Installs the packages, builds everything, runs the unit tests and `signoff run` on every configuration in `signoff/` |

`make read CORNER=ss` runs the read at another corner of the lock, and `make bench BENCH=pattern CORNER=tt` any bench. `make blocks` runs the block decks in `benches/blocks` at tt, ss and ff, with logs in `build/blocks`. `make crossings` runs them at the crossings of the supply and temperature ranges and writes `doc/crossings.md`. `make layout` draws the sense core into `build/gds/sense_core.gds` and its picture `doc/sense_core_layout.png`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit per block (`array.spice` is generated by `scripts/gen_array.py`), and the top `arksense.spice` |
| `benches/` | ngspice decks and command benches of the sign-off; `read.sp`, `pattern.sp`, `address.sp` and `power.sp` are generated by `scripts/gen_benches.py` |
| `benches/blocks/` | Block decks of the array, decoder, timing, colmux, sense core and control, run by `scripts/run_block.sh` at any corner |
| `layout/` | `sense_core.py`, the klayout.db script that draws the sense core from the kit's PCells, taking every device's size from `spice/sense_core.spice` |
| `rtl/` | `trim_ctrl.sv` |
| `signoff/` | The macro's configuration `arksense.toml` with the locked limits, the drawn core's `sense_core.toml`, and the pending list |
| `scripts/` | Generators of the array and the benches, the block runner, the layout rule measurement `layout_rules.py`, the crossing record and the plots |
| `tests/` | Unit tests of the project's own measurements, with their inputs in `tests/cases/` |
| `doc/` | Datasheet, design review table, design failures, attempts |

## Run time

Each bench runs one ngspice thread. The times below are the mean wall time of one run at tt in the CI run of `doc/signoff_run.md`, with eight runs sharing eight cores, so they are close to CPU time.

| Bench | Runs in CI | Time of one run at tt |
|---|---|---|
| pattern | 12 (4 column addresses x 3 corners) | 15.5 min |
| trim | 3 | 26 min |
| read | 3 | 12.7 min |
| address | 1 | 8.0 min |
| trim_search | 15 (5 samples x 3 corners) | 4.6 min |
| offset | 30 (samples at tt) | 1.9 min |
| power | 1 | 3.5 min |
| noise | 1 | 0.3 min |

The whole CI run, from a clean clone with an empty HOME, took 65 minutes (3,921 s) on eight cores. This misses the specification's aim of 30 minutes and the plan's 45, because the sense core has about 1,160 devices where the plan counted 400, and the trim sweep alone takes 26 minutes at one corner.
