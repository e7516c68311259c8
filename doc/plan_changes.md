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
