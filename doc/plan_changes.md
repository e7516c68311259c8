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

The second slice is chosen by a study on one slice behind the column mux at tt, ss and ff, on the schematic. Each candidate is a file in `benches/blocks/study` with its slice, a one-slice wrapper and a four-slice `sense_core`, and a deck `slice_NAME.sp` that includes it and the common bench `study.spice`. `make blocks` runs them with the other block decks, and `make sigma SIGMA_CANDIDATE=benches/blocks/study/NAME.spice` runs the untrimmed offset of a candidate's four-slice core over 30 fixed-seed samples (`scripts/slice_sigma.py`, 120 values).

The bench strobes two copies of the slice at 100 MHz in one transient. The held copy's bitlines stay on their sources through the strobe, as the array precharge holds them in trim mode; the floating copy's bitlines are let go 0.5 ns before SAE, as in a read. For codes 0, +-1, +-7, +-8, +-15, +-16, +-30 and +-31 it finds each copy's flip by bisection, and it prints the step at zero and at each major carry, the range a side, each input's load in reset at those codes (10 MHz small signal), the time from SAE to the latch outputs apart by half the supply with 2 mV beyond the flip, the common dip of the inputs in the first 0.3 ns after SAE (the kick), and the charge of a strobe on the slice's supply and on its SAE buffer (40 fF of SAE wire included) as a switched capacitance. The CPU time a strobe is ngspice's transient time over the strobes of the run, for both copies and the two load copies together.

| Candidate | Corner | Step floating (mV) | Step held (mV) | Range a side (mV) | Input load (fF), spread over the code | SAE to decision, 2 mV (ns) | Kick (mV) | Switched, slice and SAE (fF) | CPU a strobe (s) |
|---|---|---|---|---|---|---|---|---|---|
| First slice, gate-switched | tt | 1.77 to 2.47 | 1.75 to 2.50 | 70.0 | 41 to 113, 173 % | 0.74 | 326 | 333 and 82 | 13.5 |
| First slice, gate-switched | ss | 1.14 to 1.63 | 1.14 to 1.61 | 44.2 | 42 to 113, 170 % | 0.97 | 234 | 282 and 80 | 13.3 |
| First slice, gate-switched | ff | 2.69 to 3.55 | 2.62 to 3.46 | 102.9 | 41 to 113, 175 % | 0.68 | 386 | 422 and 85 | 13.1 |
| Source-switched units | tt | 1.70 to 2.12 | 1.66 to 2.14 | 58.5 | 27.6, 0.01 % | 0.26 | 669 | 134 and 81 | 11.5 |
| Source-switched units | ss | 0.82 to 1.16 | 1.04 to 1.13 | 31.9 | 27.3, 0.07 % | 0.60 | 528 | 120 and 79 | 11.9 |
| Drain-steered units | tt | 1.35 to 9.98 | 1.41 to 9.47 | 87.5 | 15.7, 0.00 % | 0.31 | 552 | 139 and 77 | 6.9 |
| Drain-steered units | ss | 0.21 to 5.63 | 0.27 to 5.40 | 41.7 | 15.4, 0.00 % | 0.62 | 454 | 126 and 76 | 7.1 |

The figures come from `bash scripts/run_block.sh` runs of 2026-12-26 of each candidate's deck (then in `benches/blocks`, with the same lines) on the candidate files as committed, schematic. The first slice has 304 devices, the source-switched slice 286 and the drain-steered slice 164. A corner missing from the table was not run on the committed file. Earlier versions of the source-switched slice, with a 19.2/0.26 um pair, gave 0.67 to 0.91 mV at ss and 1.32 to 1.51 mV at tt, and 1.87 to 2.29 mV at ff in a run of a version edited after those two, which puts its spread from ss to ff near 3.

The first slice is the baseline. Its floating and held steps agree, their extremes within 0.1 mV, because the inputs settle to the bitlines before either is let go; the 9 mV held against 1.8 mV floating of the failure notes came from an input precharge held on through SAE. Its step follows the overdrive (1.14 mV at ss to 3.55 mV at ff), its input load moves by 173 % over the code, and a slice switches 282 to 422 fF.

The source-switched slice has a 14.4/0.26 um pair and 31 units a side at the pair's length and minimum width. Each unit is a device on each input, both draining into the unit's side and switched together in their common source, so the channel charge that a unit's turn-on draws from the inputs is common to both. A unit on its own input alone moved that input by more than its current moved the flip, and the trim ran backwards. The input load is constant within 0.07 % at every code, the held and floating steps agree within 0.31 mV, the latch (3/0.13 um NMOS, 3/0.13 um PMOS) decides in 0.26 ns at tt and 0.60 ns at ss, and the slice switches 120 to 134 fF, about 40 % of the first slice. The step is in its window at tt but falls to 0.82 to 1.16 mV at ss, so the range at ss is 31.9 mV a side.

The drain-steered slice keeps the 9.6/0.26 um pair and steers units that always conduct, from trim tails of their own, between dp and dn, with balance nodes that keep dp and dn equally loaded at every code. Its input load does not move with the code, and it is the cheapest to simulate (7 CPU-seconds a strobe against 13), but in this first cut the weights are far from binary (the step from 15 to 16 is 10 mV at tt) and the step falls to 0.21 mV at one carry at ss.

A slice with a tail biased to hold the pair's current density was not brought to a deck in this study, so the plan's remedy for the step's spread over the corners has no figures yet.

Against the budgets of the plan, no candidate meets every one:

| Budget | First slice | Source-switched | Drain-steered |
|---|---|---|---|
| Step 1.5 to 2.2 mV, every corner | misses by 0.36 at ss and 1.35 at ff | met at tt; 0.34 to 0.68 short at ss | misses at tt and ss by up to 7.8 |
| Range at least 45 mV a side | 0.8 short at ss | 13.1 short at ss | 3.3 short at ss |
| Input load within 5 % | 170 to 175 % | 0.07 % | 0.00 % |
| SAE to decision at most 0.5 ns at ss | 0.97 | 0.60 | 0.62 |
| Switched capacitance of a slice (power) | 282 to 422 fF | 120 to 134 fF | 126 to 139 fF |

The choice is the source-switched slice. Against the specification's rows it has the most margin: of the corners run on it, its step misses the row's 1.3 mV only at ss (by 0.14 to 0.48 mV), where the first slice misses the row's 2.5 mV at ff by up to 1.05 mV, and the drain-steered cut misses at tt and at ss. It makes the input load constant, which the split at codes +-31 and the replica's copy of an input need, its held and floating steps agree, which is what a trim strobe must have to find a read's offset, and four slices switch about 0.11 mW less than the first slice at 100 MHz and 1.2 V, which brings the whole read's 0.299 mW near 0.19 mW. Its step still follows the overdrive: at ss it is about 0.55 of its value at tt, where the first slice's is about 0.66; the biased tail of the plan is the change that is to hold it, and it has to be studied on this slice before the slice goes into the macro. A bias block would bring its own rows (start-up from an idle supply ramp at every corner, and its current over 1.08 to 1.32 V).

Not done in this study, and open: the biased tail; the source-switched slice at ff on the committed file and the drain-steered slice at ff; the latch sizes for the chosen trim (only the 3/0.13 um latch above was run); the untrimmed offset sigma over 120 values of the chosen slice's core; and the kick, which at 528 to 669 mV on the 14.4 um pair is twice the first slice's and takes the inputs near 0.53 V at tt.
