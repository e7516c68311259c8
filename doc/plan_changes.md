# Changes to the plan

The first cut of the macro departs from the architecture plan in the points below. Each was taken because a simulation or a review case showed the plan's choice to fail or to be fragile. The figures here come from schematic simulations: the cell currents from short decks of one cell and the block decks of `benches/blocks`, the timing figures from `signoff sim signoff/arksense.toml read` at the named corner.

## Control and clocks

The input latches are transparent while CLK is low and the dummy wordline DWL is low (LE = NOR(CLK, DWL)), so inputs applied early in a write's high phase cannot reach the row that is still open. The gated clock is CKI = CLK AND (CE OR TRIM_EN), both latched. Two clocks are made from it through equal NOR2 gates: CKR = CKI AND NOT TRIM_EN drives the predecoders and the write gating, and CKT = CKI drives the timing block, so the replica path runs in trim mode while the wordlines and writes do not. PCH_N = (CKI OR DWL) AND NOT TRIM_EN, so the array precharge is released at the access and returns once CKI and DWL are both low, and stays on in trim mode. DWL passes two inverters before it reaches PCH_N and the latch enable, because in a write it falls with the real wordline. PCH_N is taken from the gated clock's first gate in three stages, where the wordline is six, because a path through CKT released equalize only 6 to 15 ps before the wordline crossed 0.1 VDD.

## Replica timing

The row-path copy uses copies of the decoder's predecode and row cells. DWL is the output of a copy of the row cell, with WLOFF on its NOR gate and a wordline's load, so it falls with the real wordline in a read and when CKT falls in a write. The replica wordline RWL is taken two gate stages after the predecode copy, where the real wordline is four stages after it, so RWL leads the real wordline by about 150 ps at tt.

The replica column has its own precharge, on while CKT, RWL and DWL are all low, so it is independent of the array precharge that trim mode holds on. The sensed node carries about 85 fF at code 0 (the plan assumed 40 fF), because of the slice's wide input pair and its trim fingers, so the replica column has k = 3 pull-down cells.

SAE = detector AND CKT AND (NOT WEL OR TRIM_EN). WLOFF is a NOR latch set by SAE and cleared, with the clear dominant, when CKT and the predecode copy are both low.

## Column mux and sense amplifiers

The precharge and equalize of each slice's inputs is driven by its own control output SPCH_N = CKI OR DWL, which is released at every access, trim strobes included. A trim strobe then floats the slice inputs before SAE as a read does, with both held at the precharge level through the mux by the array precharge, and no precharge device turns off under the decision. Each trim half unit is a 0.15/0.45 um finger whose gate is switched by a transmission gate to its input or pulled to ground. The tail node of each slice is reset to VDD while SAE is low, so the offset does not depend on the time since the last strobe. Two PMOS equalizers, between outp and outn and between dp and dn, are on while SAE is low, so a strobe does not remember the last decision. The SR latch is set by NOR(outn, NOT outp) and cleared by NOR(outp, NOT outn), so the dip of both latch outputs before they regenerate cannot set and clear it at once.

## Cell

Pull-down 0.30/0.13 um, pull-up 0.15/0.30 um, access 0.15/0.70 um. The long access device holds the read current at 24 uA at tt, 16 uA at ss -20 C and 29 uA at ff 100 C. The pull-up length of 0.30 um is needed for a write at ff 100 C.

## Benches

Every input of the read and pattern benches changes 0.3 ns after the rising edge. The read bench ends with four trim strobes of the macro at codes +31 and -31 with CE low and WE high, the first after a write on whose falling edge TRIM_EN rises, and reads that word back afterwards at code 0. Four reads at trim codes +31 and -31 check the split and access with one side of every slice loaded more than the other. An address bench writes each row's number to column address 0 and reads it back.

Two benches of the project's own stand beside the plan's. `strobe` in the macro's configuration runs the block deck `benches/blocks/sense_strobe.sp` (six strobes of the mux and sense core at codes 0, +31 and -31 with 5 mV across the bitlines) at every corner, with the row strobe_decisions; it is the short bench that the planted sizing slip must fail. `input_load` in the core's configuration measures each input's load at codes 0, +31 and -31 with a small signal, slices in reset, on the drawn core, with the row input_load (spread at most 5 %), the plan's "constant over the code within 5 %".

## Drawn sense core

The trim array and its switches are drawn together, not with the switches in a strip at the slice's edge. The a halves of every weight (gates gap and gan) form the trim row above the input pair and the b halves (gbp and gbn) the row below it, each half split evenly left and right of the pair's axis, so that each half's centroid lies on that axis and a weight's two halves centre on the pair. Each trim row has its own switch rows beside it, with the P input's switches left of the axis and the N input's mirrored to the right, so that a gate net stays within one row and its switch. The select logic stands in a strip at the top edge of the slice, and its outputs, which are static in a read, run the slice's height. The inputs enter from the bottom edge, where the column mux stands, so no input spine passes the latch, output or select rows.

The input pair is drawn A B A B over B A B A, a common centroid whose mirror image about the axis takes each INP finger to an INN finger, as for every other matched net. Every matched net has a mirror image: SAE has two spines mirrored about the axis, the trim gate nets and the SR latch's nets pair up with mirrored spines, a pair whose rails lie on either side of the axis shares one track, and a band that stacks a matched pair gets a ground rail beyond it. The equalizers between outp and outn and between dp and dn are each split into two mirrored halves of 0.5 um, in the schematic too, so the reset row is its own mirror image. The rails of the latch NMOS row and of the reset row take fixed orders, which the extraction showed to cancel the latch's remaining cross coupling. SAE's twin spines keep two spine columns clear on either side along their run, since select spines beside them coupled to SAE and slowed its edge, and the select inverters are sized for the wire that runs from the strip to the switch rows (66 to 121 fF a net on the core extracted on 2026-12-25 at commit c0509fa), not for the switches alone.

## Model and planted faults

The model's sensed capacitance is measured at codes -31, 0 and +31 for each side from the slew of the sensed node with the read current of the cell, and the model takes each code between them on a straight line, because the input load still moves with the code (86 to 191 fF on the drawn core in `signoff run signoff/sense_core.toml`, and 81 to 134 fF at tt on the schematic in the model bench of the CI run of commit bb2f739). The model's replica delay is the timing block's wordline to SAE, so its split is the read current over the sensed capacitance times that delay.

The planted replica-count fault is caught by a row of the project's own, model_split_code0, the model's split at code 0 (60 to 180 mV, the bitline split's window), and not by bitline_split. signoff accepts a fault only where its row passes without it, and bitline_split misses at ff at codes +31 and -31, so the fault was refused there and its three reruns of the read (about 37 CPU-minutes) bought nothing. The model's split moves with the fault through the replica delay, which the model bench measures on the patched timing block. The catch by bitline_split waits until that row is met at every corner.

## Sense slice, second design: trims compared

The second slice is chosen by a study on one slice behind the column mux at tt, ss and ff, on the schematic. Each candidate is a file in `benches/blocks/study` with its slice, a one-slice wrapper and a four-slice `sense_core`, and a deck `slice_NAME.sp` that includes it and the common bench `study.spice`. The source-switched slice is one netlist, `source_slice.spice`, whose latch sizes are parameters and whose tail switch ends on a port, so its latch and tail variants are short wrappers (`source.spice`, `source_long.spice`, `source_wide.spice`, `source_biased.spice`, `source_biased_wide.spice`). The bias cells are in `bias.spice`. `make blocks` runs every deck at tt, ss and ff, and `make sigma SIGMA_CANDIDATE=benches/blocks/study/NAME.spice` runs the untrimmed offset of a candidate's four-slice core over 30 fixed-seed samples at tt (`scripts/slice_sigma.py`, 120 values).

The bench strobes two copies of the slice at 100 MHz in one transient. The held copy's bitlines stay on their sources through the strobe, as the array precharge holds them in trim mode, and the floating copy's bitlines are let go 0.5 ns before SAE, as in a read. For codes 0, +-1, +-7, +-8, +-15, +-16, +-30 and +-31 it finds each copy's flip by bisection, and it prints the step at zero and at each major carry, the range a side, each input's load in reset at those codes (10 MHz small signal), the time from SAE to the latch outputs apart by half the supply with 2 mV beyond the flip, the common dip of the inputs in the first 0.3 ns after SAE (the kick), and the charge of a strobe on the slice's supply and on its SAE buffer (40 fF of SAE wire included) as a switched capacitance. Where a candidate has a bias block, each copy has its own, and its static current is part of the slice's charge (about 230 fF a strobe for the two-cell block of the biased-tail slice and about 100 fF for the tail cell alone). A strobe's cost is given as ngspice's Newton iterations a strobe, for both copies and the two load copies together, because the transient time that ngspice reports followed the machine's load in these runs.

### Trims

| Candidate | Corner | Step floating (mV) | Step held (mV) | Range a side (mV) | Input load (fF), spread over the code | SAE to decision, 2 mV (ns) | Kick (mV) | Switched, slice and SAE (fF) | Iterations a strobe |
|---|---|---|---|---|---|---|---|---|---|
| First slice, gate-switched | tt | 1.77 to 2.47 | 1.75 to 2.50 | 70.0 | 41 to 113, 173 % | 0.74 | 326 | 333 and 82 | 1172 |
| First slice, gate-switched | ss | 1.14 to 1.63 | 1.14 to 1.61 | 44.2 | 42 to 113, 170 % | 0.97 | 234 | 282 and 80 | 1166 |
| First slice, gate-switched | ff | 2.69 to 3.55 | 2.62 to 3.46 | 102.9 | 41 to 113, 175 % | 0.68 | 386 | 422 and 85 | 1123 |
| Source-switched units | tt | 1.70 to 2.12 | 1.66 to 2.14 | 58.5 | 27.6, 0.01 % | 0.26 | 669 | 134 and 81 | 1081 |
| Source-switched units | ss | 0.82 to 1.16 | 1.04 to 1.13 | 31.9 | 27.3, 0.07 % | 0.60 | 528 | 120 and 79 | 1114 |
| Source-switched units | ff | 2.61 to 3.15 | 2.75 to 3.20 | 87.7 | 28.0, 0.07 % | 0.17 | 813 | 154 and 84 | 1054 |
| Source-switched units, 6/0.26 um latch | tt | 1.90 to 2.31 | 1.92 to 2.33 | 64.7 | 27.6, 0.01 % | 0.29 | 646 | 157 and 81 | 1108 |
| Source-switched units, 6/0.26 um latch | ss | 0.97 to 1.19 | 1.02 to 1.25 | 34.5 | 27.3, 0.07 % | 0.57 | 525 | 139 and 79 | 1134 |
| Source-switched units, 6/0.26 um latch | ff | 2.94 to 3.64 | 2.98 to 3.64 | 100.5 | 28.0, 0.07 % | 0.23 | 801 | 191 and 84 | 1079 |
| Source-switched, constant-gm tail, 72 fingers | tt | 1.33 to 1.65 | 1.36 to 1.68 | 44.9 | 27.6, 0.01 % | 0.37 | 627 | 361 and 81 | 1042 |
| Source-switched, constant-gm tail, 72 fingers | ss | 0.64 to 0.86 | 0.67 to 0.86 | 22.6 | not kept | 0.84 | 420 | 364 and 79 | not kept |
| Source-switched, constant-gm tail, 72 fingers | ff | 2.12 to 2.66 | 2.23 to 2.71 | 72.9 | not kept | 0.26 | 791 | 369 and 84 | not kept |
| Source-switched, constant-gm tail, 144 fingers | tt | 1.59 to 1.91 | 1.62 to 1.96 | 53.1 | 27.6, 0.01 % | 0.30 | 653 | 362 and 81 | 1058 |
| Source-switched, constant-gm tail, 144 fingers | ss | 0.78 to 1.04 | 0.77 to 1.04 | 27.9 | 27.3, 0.07 % | 0.71 | 508 | 368 and 79 | 1086 |
| Source-switched, constant-gm tail, 144 fingers | ff | 2.38 to 2.94 | 2.40 to 2.99 | 81.6 | 28.0, 0.07 % | 0.20 | 824 | 374 and 84 | 1035 |
| Source-switched, threshold-referenced tail, 144 fingers | tt | 1.23 to 1.72 | 1.38 to 1.75 | 46.7 | 27.6, 0.01 % | 0.36 | 637 | 226 and 81 | 1048 |
| Source-switched, threshold-referenced tail, 144 fingers | ss | 0.72 to 0.93 | 0.71 to 0.93 | 26.0 | 27.3, 0.07 % | 0.76 | 485 | 246 and 79 | 1076 |
| Source-switched, threshold-referenced tail, 144 fingers | ff | 1.97 to 2.50 | 1.99 to 2.54 | 68.5 | 28.0, 0.07 % | 0.30 | 690 | 216 and 84 | 1036 |
| Source-switched, threshold-referenced tail, 144 fingers, 6/0.26 um latch | tt | 1.49 to 1.79 | 1.51 to 1.79 | 49.0 | 27.6, 0.01 % | 0.40 | 615 | 250 and 81 | 1083 |
| Source-switched, threshold-referenced tail, 144 fingers, 6/0.26 um latch | ss | 0.81 to 0.97 | 0.74 to 1.02 | 27.4 | 27.3, 0.07 % | 0.68 | 476 | 262 and 79 | 1098 |
| Source-switched, threshold-referenced tail, 144 fingers, 6/0.26 um latch | ff | 2.09 to 2.61 | 2.10 to 2.64 | 71.8 | 28.0, 0.07 % | 0.37 | 660 | 246 and 84 | 1047 |
| Drain-steered units | tt | 1.20 to 2.22 | 1.26 to 2.14 | 60.6 | 19.0, 0.00 % | 0.41 | 598 | 166 and 76 | 1091 |
| Drain-steered units | ss | 0.40 to 1.15 | 0.34 to 1.07 | 28.8 | 18.7, 0.00 % | 0.63 | 477 | 153 and 75 | 1110 |
| Drain-steered units | ff | 2.63 to 3.81 | 2.57 to 3.69 | 107.0 | 19.3, 0.00 % | 0.35 | 696 | 196 and 79 | 1089 |
| Biased tail, trim tails of their own | tt | 0.73 to 2.12 | 0.75 to 2.03 | 38.0 | 17.7, 0.00 % | 0.47 | 542 | 351 and 125 | 1037 |
| Biased tail, trim tails of their own | ss | 0.55 to 3.12 | 0.34 to 2.73 | 38.4 | 17.3, 0.00 % | 1.09 | 379 | 355 and 119 | 1110 |
| Biased tail, trim tails of their own | ff | 0.79 to 2.32 | 0.94 to 2.25 | 38.4 | 18.0, 0.02 % | 0.44 | 670 | 349 and 132 | 1059 |

The figures come from `bash scripts/run_block.sh` runs of 2026-12-26 of each candidate's deck on the candidate files as committed, schematic, with two exceptions. The first slice's, the drain-steered slice's and the biased-tail slice's runs were made with the same lines in other files (the decks then stood in `benches/blocks`, and the biased-tail slice and its bias cells were one file). The constant-gm tails were a version of `source_biased.spice` with the tail source on the constant-gm cell of `bias.spice`, 72 or 144 fingers of its 0.3/0.26 um diode, and the 72-finger runs at ss and ff lost their logs (doc/failures.md), so their input load and iterations are not given. The first slice has 304 devices, the source-switched slice 286, the drain-steered slice 184, and the biased-tail slice 98 with 26 in its bias block; the threshold-referenced tail cell has 11. A strobe of every candidate takes 1,035 to 1,172 iterations, so none is much cheaper to simulate than the first slice, whose strobe took 13.1 to 13.5 s of ngspice's transient time in the study's first runs.

The first slice is the baseline. Its floating and held steps agree, because the inputs settle to the bitlines before either is let go. Its step follows the overdrive (1.14 mV at ss to 3.55 mV at ff), its input load moves by 173 % over the code, and a slice switches 282 to 422 fF.

The source-switched slice has a 14.4/0.26 um pair and 31 units a side at the pair's length and minimum width. Each unit is a device on each input, both draining into the unit's side and switched together in their common source, so the channel charge that a unit's turn-on draws from the inputs is common to both. The input load is constant within 0.07 % at every code, and the held and floating steps agree within 0.31 mV. The step follows the overdrive as the first slice's does, 0.82 mV at ss to 3.15 mV at ff.

The plan's remedy for that spread is a tail biased to hold the pair's current density, and two bias cells were tried under the source-switched slice. A constant-gm cell's current rises with temperature, which is the wrong way here: ss is cold and ff hot, and the step went from 0.64 mV at ss to 2.66 mV at ff. A threshold-referenced cell's current falls with temperature (436 uA at ss, 397 uA at tt and 334 uA at ff for 144 fingers, from `slice_tail_bias.sp`), and the step went from 0.81 to 2.61 mV with the 6/0.26 um latch. With the 3/0.13 um latch it took the step from 0.82 to 1.16 mV at ss and 2.61 to 3.15 mV at ff down to 0.72 to 0.93 mV and 1.97 to 2.50 mV, about a fifth lower at every corner, which narrowed the spread of the step (largest over smallest) from 3.8 to 3.5, and from 3.8 to 3.2 with the 6/0.26 um latch. The step of a ratio trim in a dynamic latch follows more than the pair's static overdrive, and neither cell holds it.

The drain-steered slice keeps its pair's current and steers units that always conduct, from trim tails of their own, between dp and dn, with balance nodes that keep dp and dn equally loaded. Its input load does not move with the code, but its step spreads as the others' do, from 0.40 mV at ss to 3.81 mV at ff.

The biased-tail slice sets its trim current apart from the pair: a constant-gm tail and trim tails from a threshold-referenced cell, with units on their own inputs. It is the only candidate whose step near code 0 holds over the corners (1.53 to 1.82 mV from code 0 to 1 at tt, ss and ff), and its range is 38.0 to 38.4 mV a side at every corner. Its weights compress at high codes (0.55 mV from 30 to 31 at ss) and its positive and negative codes disagree, its small latch decides in 1.09 ns at ss, and its bias block draws 28 uA from the supply.

### Latch sizes

The latch was swept on the source-switched trim. The sigma is that of the untrimmed offset of the four-slice core over 30 fixed-seed samples at tt (120 values, `scripts/slice_sigma.py`, schematic), and the other figures are from the study deck at ss.

| Latch NMOS | Tail | Sigma at tt (mV) | SAE to decision at ss, 2 mV (ns) | Kick at ss (mV) | Switched at ss, slice and SAE (fF) | Step floating at ss (mV) | Range at ss (mV) |
|---|---|---|---|---|---|---|---|
| 3/0.13 um, 3 fingers | switch | 6.12 | 0.60 | 528 | 120 and 79 | 0.82 to 1.16 | 31.9 |
| 3/0.26 um, 3 fingers | switch | 4.89 | 0.53 | 526 | 128 and 79 | 0.96 to 1.22 | 30.9 |
| 6/0.26 um, 6 fingers | switch | 4.10 | 0.57 | 525 | 139 and 79 | 0.97 to 1.19 | 34.5 |
| 6/0.26 um, 6 fingers | threshold-referenced | 3.70 | 0.68 | 476 | 262 and 79, bias included | 0.81 to 0.97 | 27.4 |

The latch PMOS is 3/0.13 um with two fingers in every row. The first slice's four slices gave 3.84 mV over the 120 values of the offset bench in the CI run of commit a796dba. The 3/0.13 um latch sets much of the offset (6.12 against 4.10 mV), the 3/0.26 um latch decides fastest, and the 6/0.26 um latch gives the sigma with margin for 0.04 ns more than the 3/0.26 um one. No latch decides within 0.5 ns at ss with 2 mV.

### Choice

A trim's units can be resized to move its step up or down at every corner together, so what decides whether a trim can meet the step window and the range is the spread of its step from the smallest at ss to the largest at ff. The specification's window (1.3 to 2.5 mV) allows a ratio of 1.92 and the plan's (1.5 to 2.2 mV) 1.47. Against the budgets of the plan, no candidate meets every one:

| Budget | First slice | Source-switched, 6/0.26 um latch | Threshold-referenced tail, 6/0.26 um latch | Drain-steered | Biased tail, trim tails |
|---|---|---|---|---|---|
| Step 1.5 to 2.2 mV, every corner | 0.36 short at ss, 1.35 over at ff | 0.53 short at ss, 1.44 over at ff | 0.69 short at ss, 0.41 over at ff | 1.10 short at ss, 1.61 over at ff | 0.95 short at ss, 0.92 over at ss |
| Spread of the step, largest over smallest | 3.1 | 3.8 | 3.2 | 9.5 | 5.7 |
| Range at least 45 mV a side | 0.8 short at ss | 10.5 short at ss | 17.6 short at ss | 16.2 short at ss | 7.0 short at tt |
| Input load within 5 % | 170 to 175 % | 0.07 % | 0.07 % | 0.00 % | 0.02 % |
| SAE to decision at most 0.5 ns at ss | 0.97 | 0.57 | 0.68 | 0.63 | 1.09 |
| Untrimmed sigma at most 5 mV | 3.84 | 4.10 | 3.70 | not run | not run |
| Held less floating flip, largest over the codes | not listed | 0.75 mV at tt | 0.45 mV at tt | not listed | not listed |
| Switched a strobe, slice (power) | 282 to 422 fF | 139 to 191 fF | 246 to 262 fF with its bias | 153 to 196 fF | 349 to 355 fF with its bias |

The choice is the source-switched slice with the 6/0.26 um latch NMOS on a tail current source of 144 fingers of 0.3/0.26 um, biased from the threshold-referenced cell (`source_biased_wide.spice`). Of the candidates whose input load is constant, its step spreads the least (3.2, against 3.8 for the same slice on a tail switch), so a resize of its units misses the specification's step row by the least. At its present size it misses that row by 0.49 mV at ss (0.81 mV) and by 0.11 mV at ff (2.61 mV), and its range at ss by 12.6 mV. Scaled up by 1.6 to bring the ss step to 1.3 mV, its ff step would be about 4.2 mV and its ss range about 44 mV. Its sigma (3.70 mV) is the lowest of the study, its held and floating flips differ by at most 0.45 mV (at code +31 at tt), its input load is constant, and it decides in 0.68 ns at ss with 2 mV. The slice alone switches about 150 fF a strobe at tt (250 fF less the bias cell's 12 uA over 10 ns), so four slices, their SAE load and one bias cell take about 0.15 mW at 100 MHz and 1.2 V, and the whole read comes near 0.21 mW at tt against the first cut's 0.299 mW (an estimate from the study's switched charge, not a run of the macro).

The bias cell brings its own rows, measured by `slice_tail_bias.sp` at tt, ss and ff on the schematic: after a supply ramp from an idle 0 V the tail current settles within 1 % in 1.5 to 12.5 ns, it moves by 1.7 to 3.2 % over 1.08 to 1.32 V, it is 397 uA at tt, 436 uA at ss and 334 uA at ff for the 144 fingers, and the cell draws 9.5 to 13.5 uA. The biased-tail slice with trim tails of its own is the only candidate whose step holds near code 0, but its weights are far from binary at high codes and it switches more than twice as much.

Open after the study, for the slice in the macro:

- No candidate holds the step over the corners, so trim_step, trim_range and offset_trimmed stay pending. At ff the step is near the 3 mV of offset_trimmed, so the residual after trim can pass that row.
- The study ran without mismatch. A unit of 0.15/0.26 um has a threshold sigma near 20 mV, and the carry from 15 to 16, which switches 31 units, can be non-monotonic at ss, so the units must be sized for the carries and the trim steps measured over the fixed-seed samples.
- The held and floating flips part with the code (0.45 mV at code +31 at tt), beyond the 0.3 mV that a trim strobe may differ from a read, so the hold of a trim strobe must end at SAE as a read's does.
- The memory of the last decision (the off units' sources float) and the noise at codes +-31 have not been run.
- The decision time at ss is above the plan's 0.5 ns, and the kick, 476 to 660 mV on the 14.4 um pair, is about twice the first slice's, which the read bench must show does not disturb the split.
- A strobe costs about as many iterations as the first slice's (1,035 to 1,134 against 1,123 to 1,172), so the CPU budget must come from the plan's other levers.

## Sense slice, second design: in the macro

The macro now carries the chosen slice (`spice/sense_core.spice`), with three changes from the study's candidate.

- The input pair is 9.6/0.26 um with eight fingers, not 14.4 um. With 14.4 um the range at ss was 26.5 mV a side against the row's 40 mV (model bench, 2026-12-26, schematic). Wider units (0.24 um) made it worse (25.6 mV), because a unit's twin on the other input adds as much gain into its side as the unit adds current (`doc/attempts/trim_range_1.md`). The 9.6 um pair gives 41.8 mV at ss and 78.7 mV at tt (the model bench's strobes at codes -31, 0 and +31, 2026-12-26, schematic), and in the CI run of commit f694e0e the step is 2.06 to 2.87 mV at tt and 3.44 to 4.48 mV at ff.
- Trim weight W is one kit device line with m=W rather than W instances. The kit scales its threshold and mobility mismatch by 1/sqrt(m), as for W separate units, and draws the 4 nm width error once for the weight, which errs on the wide side for a 0.15 um unit. The drawn core has W separate units on one source net, which LVS combines. A slice has 131 devices against the first slice's 290, and the core 535 against about 1,160.
- One threshold-referenced bias cell serves the four tail sources.

The replica follows the slice. Its sensed node carries a copy of one slice input in reset at code 0 (the pair's half with its drain and tail held high, and the input's 62 unit gates with their partners and open source switches) in place of the fixed gate load of the first slice, and the replica column pulls down with six cells instead of three. The sensed node now carries 56 fF at every code, and the model's split at code 0 is 138 mV at tt, from the model bench of 2026-12-26 on the schematic. The read bench gives 112 to 114 mV at tt, 97 to 100 mV at ss and 130 to 131 mV at ff over codes 0, +31 and -31, and access of 1.39, 2.17 and 1.07 ns (`signoff sim signoff/arksense.toml read` at each corner, 2026-12-26, schematic). The copy sits in the timing block, not inside the drawn core, so extraction does not load both alike yet.

The pattern and address decks allow twice ngspice's default truncation error (trtol 14), since they judge logic levels only; the read bench keeps its relative tolerance of 1e-4 and the default truncation error. A search that checked its window's ends only when no strobe had moved a bound was tried and dropped, because the end strobes also flush a change of the trim code (design failures, Second slice in the macro). The trim bench's wide window is 200 mV a side, for the drawn core's offset.
