# Design failures

Each entry is a failure met while the macro was designed, with its cause and the fix taken. Every figure here comes from a simulation of the schematic netlists as they stood at the time: block decks run by `scripts/run_block.sh`, short decks of one block, or `signoff sim signoff/arksense.toml BENCH --corner CORNER` runs of the bench that each entry names. None comes from an extracted layout or from the model, except where an entry says so.

## Cell and array

**Read current far above its window.** A minimum access device (0.15/0.13 um) drew 54 uA at tt and 75 uA at ff 100 C into a bitline at VDD, against a window of 10 to 25 uA at tt. The access device was lengthened to 0.70 um, which gives 24 uA at tt, 16 uA at ss -20 C and 29 uA at ff 100 C.

**Write fails at ff 100 C.** With the pull-up at 0.15/0.13 um, a cell at ff 1.32 V 100 C did not flip against a long access device. The pull-up length was raised to 0.30 um, and the cell then flips in 0.30 ns at ff and 0.31 ns at ss -20 C.

**Cells without an initial condition sit at mid-rail.** An operating point ignores `.ic` in `op`, and every cell without one settles near 0.535 V with about 1 mA through the array. Every macro bench and block deck initialises all 256 cells.

## Decoder

**Slow wordline edges.** A first wordline driver (P 2.4 um, N 1.2 um) gave 104 ps rise and 97 ps fall at tt, outside the 50 to 80 ps aimed at, and 0.18 ns from WLOFF to the wordline's fall. The last stage was widened to P 4.0 um / N 2.0 um, its first inverter to P 1.2 / N 0.6 um and the NOR2 pull-ups to 1.2 um, which gives 74/67 ps and 0.169 ns.

**Little margin on the decoder delay.** CKR to wordline was then 0.285 ns at tt against 0.30 ns. The row NAND2 (51 ps, 0.6 um series devices) and the predecode line driver were the slowest stages. The NAND2 was widened to 0.8 um and the line driver to 2.4/1.2 um, giving 0.279 ns.

## Timing

**The row-path copy could not use the decoder's cells.** The replica timing first instantiated the decoder's predecode and row subcircuits, but each block is simulated from its own file. The timing block now carries copies of those two cells, and a unit test holds their device lines equal to the decoder's.

**Split near the lower limit.** With k = 5 replica pull-down cells the split at sense-enable was 74 mV at tt, 67 mV at ss and 85 mV at ff. The sensed node carries about 100 fF, because the slice's input pair is wide, where the plan assumed 40 fF, so the bitline slews more slowly than the replica. k was lowered to 3, which gives 102, 88 and 121 mV.

## Sense amplifiers

**Uneven latch loads.** The SR latch's gates sat directly on outp and outn, and their load depended on the stored state, which gave a 13.6 mV systematic offset. Equal inverters now stand between outp/outn and the SR latch.

**Slow SO.** The SR latch's NOR gate driving SO directly took about 200 ps. A separate output inverter drives SO.

**The sign bit moved the offset at zero magnitude.** The trim switches were driven by NAND gates whose strength depends on their inputs, which gave up to 6 mV between codes +0 and -0. Every switch gate is now driven by an inverter.

**Tail-side trim switches.** Switches between the trim fingers and the tail left floating source nodes and kicked the fingers through their gates, so weight 16 was worth about 12 units and the curve expanded to 2.7 times its centre step. Wider switch drivers mended the weights but not the curve. The fingers are now switched at their gates.

**Drain-side PMOS trim switches.** Code 1 had no effect and the weights were far from binary. Dropped.

**Stacked fingers.** Stacks of two 0.26 um fingers moved the trim the wrong way, because their capacitive kick outweighed the added current. Dropped.

**Finger length.** L = 0.26 um gave 4.3 mV per code, 0.5 um a compressive curve, and 0.4 um an expanding one (122 mV of range at ff). L = 0.45 um is used.

**Multi-finger switches.** Transmission gates drawn with ng equal to the weight have junctions per finger that depend on ng, so the large weights lost strength (the step from 24 to 23 was 0.46 mV). Every weight uses single-finger transmission gates.

**Fixed fringe per device.** A multi-finger device has a fixed fringe, so weight 1 was 10 % (tt) to 18 % (ss) weak. Widening it made it weaker, and shortening it made it too strong at ff. Every finger is now a device of its own; ss keeps a 7 % trend along the code.

**Stiff inputs in a trim strobe.** With the slice-input precharge held on through SAE, the inputs stayed stiff and the step was 9 mV per code, against 1.8 mV when the inputs float as in a read. The precharge was first released by SAE.

**Slow decision at ss.** With a 1 um latch and a 2 um tail the decision took about 0.8 ns at 10 mV. The latch is 2/1.5 um and the tail 3 um.

**Codes found by the controller overshot.** In co-simulation the codes came out 1.5 to 2 times too large against the offsets that the single-strobe search measures, and residuals reached 18.5 mV. Two causes were found. The tail node floated during reset and started each strobe at a level set by the time since the last one (1.15 V from an operating point, 0.97 V at 100 MHz), so the tail is now reset to VDD. The slice-input precharge, released by SAE, turned off under the decision with mismatched charge injection, which a read never sees, so it is now released at the start of every access by its own control output. Residuals fell to at most 4.6 mV at tt; the rest is open.

## Simulation

**A macro cycle cost 38 s.** The first read bench took 9.5 minutes for 15 cycles with the SPARSE solver and reltol = 1e-4, so a pattern run would have taken 40 minutes. KLU (3 times faster) and the default reltol (2 times) bring a pattern run of 64 cycles to about 13 minutes. The read bench keeps reltol = 1e-4 in its own deck, because the looser tolerance moved access and split by about 2 %.

**The operating point needs gmin stepping.** Direct Newton iteration fails on the whole macro and dynamic gmin stepping finds the point in about 30 s. More DC iterations or source stepping did not help, so the cost is accepted once per run.

## Trim controller and its co-simulation

**The controller ran twice a clock.** An ADC bridge with its low threshold below its high one outputs X during each edge, and Verilog counts both 1 to X and X to 0 as falling edges. Both thresholds are now VDD/2.

**The reported code lagged the pins.** `$display` at the rise of done printed the code before its last update. `$strobe` is used instead.

**The search ran twice.** A `tran` inside `.control` in batch mode ran the analysis a second time. The search deck uses a `.tran` card and keeps only settings in `.control`.

**The time step was capped.** A 0.1 ns print step limited the largest step to 0.1 ns. The step is now one clock period.

**XSPICE halves the step.** With an XSPICE device present, trtol drops to 1 and the analog time points double. `set xtrtol=7` with KLU took the search from 291 s to 156 s.

**The start pulse was never sampled.** It fell between two falling edges. It is now centred on a falling edge.

**The search and the offset decks drew different mismatch.** The kit draws mismatch in the order the netlist expands, so a deck with other lines drew another sample, and found codes bore no relation to the offsets. The search deck is now built from the offset deck with every device line in place, and the controller added after the last device.

**Icarus rejected two constructs.** `$value$plusargs` into an array element and a variable bit-select of a two-dimensional packed array in a loop. A scalar temporary and a mask-based update replace them.

## Model and its bench

**The model bench stopped on the noise deck's log.** The noise bench prints its operating-point figures twice, once by its measures and once by its print line, and the bench refused a figure printed twice (`signoff sim signoff/arksense.toml model --corner tt`, schematic). It now reads only noise_mv from that log. At ss the same deck's operating point reports dynamic and true gmin stepping as failed before source stepping completes, and the bench stopped on those notes too; it now takes a failed stepping method as a failure only when no later method completes.

**The replica deck ended in NaN at ss.** The timing block's deck skips gmin stepping, which the block runs by `scripts/run_block.sh` do not need. Under signoff's corner header, which selects KLU, source stepping alone left every node at NaN at ss (`signoff sim signoff/arksense.toml model --corner ss`), so the model bench leaves gmin stepping on. At ff gmin stepping then reports a singular matrix before it completes, and the bench accepts that note only when the stepping completes after it.

**The replica deck spent most of its time on cycles the model does not use.** The timing block's deck runs a read, a write and a trim strobe in 23 ns, with the column mux and sense core as SAE's load. The model needs only the read's wordline to SAE, so the bench cuts the deck to its first 5 ns, which gives the same 0.7717 ns at ss in 18 CPU-seconds where the whole deck took about 50 to 80 (the deck run alone on the corner header of `signoff sim signoff/arksense.toml model --corner ss`, schematic).

**Shorter reads did not make the model bench cheaper.** To free CPU time, the transistor read was tried with its two reads 5 ns apart instead of 10, and the sensed-node deck ended 2 ns after its second wordline (`signoff sim signoff/arksense.toml model` at ss and ff, schematic). The figures stayed within 0.13 mV, but the read took 87 s at ff against 82 s in the CI run of commit 2cfefa6: ngspice's statistics gave 51 s of transient and about 30 s of operating point and netlist expansion, and the idle precharge phases that were cut cost few time points. The bench was left at 10 ns.

## Trim controller benches

**Offsets written by the testbench did not always reach the model.** In the first cut of the cocotb testbench (logic simulation in Icarus), the top copied each slice's offsets into the model whenever one of them changed, from a copy that an initial block made at time zero, which could race with the testbench's first writes, and a value written equal to the old one never reached the model. The top now copies all three offsets of every slice on the rising edge of a load input.

**The flow's DRC check counted 1,488 false violations.** In runs of `scripts/controller_flow.sh` on 2026-12-26, with OpenROAD 26Q2, the router's DRC check, run after parasitic extraction in the same session, reports shorts, spacing and minimum-area errors that a session without extraction does not. The final timing script checks DRC before it extracts, and each corner is extracted in its own session, because a second `adjust_rc` in one session does not start from the nominal values (the fast corner's parasitics came out at 0.80 of nominal instead of 0.89).

**The constraints took Q at 2 ns.** The first constraints gave `sense` the same 2 ns input delay as the other inputs, where the macro's Q may come as late as its access limit of 3.5 ns after the rising edge. With 3.5 ns the worst setup slack at the slow corner went from 0.92 ns to 0.29 ns (`signoff sim signoff/arksense.toml controller_flow`), on a path from `sense` through the majority to a code register.

**Setups of zero that the row path could not use.** The first cut of the pin timing script judged a setup by the latch output alone at the end of the high phase, and gave setups of -0.015 to +0.016 ns (`make pins`, control block on transistors, schematic). At those points the latch outputs settled 0.17 to 0.68 ns after CLK, after the row clock CKR had risen (0.14 ns at tt), and a late CE still let CKR pulse to 1.21 V. A setup now passes only when the latch output has settled before CKR crosses VDD/2, and, for CE and TRIM_EN, when CKR stays low in a cycle that they disable, which gives 0.02 to 0.22 ns.

## Benches

**The pattern bench wrote the wrong data at odd column addresses.** The deck took its data levels from the schedule of column address 0, and only A0 and A1 followed the row's column parameter. The checkerboard word of an odd column address is the complement of an even one's, so every write left its cells unchanged or inverted, and runs at column addresses 1 and 3 counted 192 bit errors. The data levels now follow the column's parity, and a unit test holds every written word of the deck to its expectation file for all four column addresses.

**Wordlines rose under equalize after CKT was loaded.** Dummy gates were added to CKT so that its edges would match CKR's, and the read bench then counted 15 of 19 cycles in which a wordline passed 0.1 VDD while PCH_N was still below VDD/2, at tt and at ff. The slower CKT delayed the release of the array precharge by about as much as it sped up the dummy wordline's fall. The dummy gates were removed; the dummy wordline's two-inverter delay alone guards the end of a write.

**Equalize released just in time.** With PCH_N made from CKT through four stages, the array precharge turned off only 6 to 15 ps before the first wordline crossed 0.1 VDD at tt and ff, and at ss it overlapped in 15 of 19 read cycles once CKT was loaded. PCH_N and SPCH_N are now made from the gated clock's first gate in three stages, where the wordline is six.

**The trim co-simulation stops at two samples.** At tt samples 3 and 5, the search deck stopped with a time step too small at 320 ns, so those runs give no trimmed offset. The cause is not found yet, and the row stands in the pending list.

**The pattern post could not read its column.** signoff passes a row parameter as `0.0`, and the pattern measurement accepted only `0` to `3`, so the first pattern run measured nothing. The column is now read as a number and must be a whole address from 0 to 3; a unit test holds both forms and rejects the rest.

## Sense offset by device group

The untrimmed offset of the first-cut slice was split by device group. In a copy of the project, the kit's per-instance switch mm_ok was set to 0 on every slice device outside one group, and `signoff sim signoff/arksense.toml offset --corner tt --samples N -j 1` was run from the copy's root on the schematic. Sample n runs at seed n and gives four slices, so each sigma below is taken over 4N slice offsets about their mean. The colmux keeps its mismatch in every run. These runs used the single-strobe search that decided from an operating point. The 100 MHz search that replaced it gave the resized slice's first sample within 0.4 mV of the old search.

A device with mm_ok = 0 is the nominal device. On a deck of one NMOS (2/0.13 um) and one PMOS (1.5/0.13 um) under mos_tt_mismatch, both drain currents matched the nominal mos_tt model to all 11 printed digits at seeds 1 to 4, while with mm_ok = 1 they moved by 1.6 to 7.3 %. A cleared device also draws no random numbers, so every later device in the netlist takes other draws at the same seed. Each row is therefore an independent sample of its group, not the full run with the other groups removed, and the rows add up only in the mean square.

| Group with mismatch | Devices | Sigma (mV) | Samples | Seeds | Run |
|---|---|---|---|---|---|
| Every group | all 292 | 11.2 | 5 | 1 to 5 | offset, tt, schematic |
| Input pair | XN0, XN1 | 2.47 | 5 | 1 to 5 | offset, tt, schematic |
| Tail | XN2 | 0.09 | 3 | 1 to 3 | offset, tt, schematic |
| Latch NMOS | XN3, XN4 | 14.5 | 5 | 1 to 5 | offset, tt, schematic |
| Latch PMOS | XP0, XP1 | 1.97 | 5 | 1 to 5 | offset, tt, schematic |
| Reset | XP2 to XP5, XP74 | 1.19 | 5 | 1 to 5 | offset, tt, schematic |
| Trim fingers | the 124 devices of 0.15/0.45 um | 0.89 | 3 | 1 to 3 | offset, tt, schematic |
| Trim switches | transmission gates and finger pull-downs | 0.32 | 3 | 1 to 3 | offset, tt, schematic |
| Select logic | sign inverter, NAND gates and switch drivers | 0.09 | 3 | 1 to 3 | offset, tt, schematic |
| SR latch and buffers | XP6 to XP12, XN5 to XN11 | 0.83 | 3 | 1 to 3 | offset, tt, schematic |
| No group (colmux only) | none | 0.09 | 5 | 1 to 5 | offset, tt, schematic |

The last row is the colmux and the search's resolution of 0.06 mV, and its mean of -0.01 mV shows no systematic offset. The groups add up to 14.9 mV in the mean square, against 11.2 mV for the run with every group drawn and 19.5 mV for slice 0 over 30 samples, which agree within the spread of so few samples. The latch NMOS pair carries almost all of it.

**The latch NMOS was barely divided by the pair's gain.** In a strobe at tt with 5 mV at the inputs, dp and dn fell from VDD to 0.1 V in about 120 ps, and dp - dn peaked near 11 mV and fell below 1 mV again while outp and outn were still near 0.65 V. The difference reaches the latch only during that fall, so a mismatch of the latch NMOS counts almost at full weight at the input, where the plan assumed a division by 2 Vtn/Vov. A tail of 1 um in place of 3 um left every latch offset within 12 %, so the tail is no lever.

**Wider latch NMOS at the minimum length.** XN3 and XN4 at 8/0.13 um raised the latch offset by 18 %. The kit's 2 nm length sigma applies once to each device line whatever its width, and it dominated the latch at L = 0.13 um, so the length, not the area, is the lever.

**Latch NMOS at 1 um.** At 8/1 um, strobes close to the flip were still undecided at the read time, so the search failed in both samples. At 4/1 um the slice decided, but the latch offset was 0.62 of the first cut, more than at 0.5 um. The offset rises again above about 0.5 um, so 0.5 um is used.

The latch NMOS was sized from runs with mismatch on XN3 and XN4 only, at seeds 1 and 2, where every size draws the same random numbers. The offset is the rms of the eight slice offsets against that of the first cut, and the delay is from SAE to SO at ss with 10 mV at the inputs, from the offset bench's strobe deck with the nominal models.

| XN3, XN4 (um) | ng | Offset against the first cut | SAE to SO at ss (ps) |
|---|---|---|---|
| 2/0.13 (first cut) | 2 | 1.00 | 743 |
| 8/0.13 | 4 | 1.18 | |
| 4/0.26 | 2 | 0.46 | 669 |
| 8/0.35 | 4 | 0.33 | |
| 4/0.5 | 2 | 0.43 | 758 |
| 8/0.5 | 4 | 0.34 | 781 |
| 16/0.5 | 8 | 0.25 | 804 |
| 8/0.7 | 4 | 0.38 | |
| 4/1 | 2 | 0.62 | 1014 |
| 8/1 | 4 | undecided | 946 |

The slice now has latch NMOS of 16/0.5 um, latch PMOS of 3/0.26 um and reset devices of 0.5/0.26 um on outp, outn, dp and dn. The latch PMOS at 3/0.26 um gave 0.68 of its first-cut offset in the same kind of run. The input pair, tail, fingers and switches are unchanged.

The resized slice gives an offset sigma of 4.43 mV for slice 0 over the 30 samples at tt (`signoff sim signoff/arksense.toml offset --corner tt -j 2`, schematic, with the 100 MHz search), and 4.94 mV over all 120 slices. Its noise is 0.237 mV rms at tt. Reads at tt give access times of 1.49 to 1.89 ns and splits of 86 to 149 mV. The ss splits are 74 to 126 mV.

**Slower reads at ss.** The resized slice takes 2.29 to 2.54 ns at ss (`signoff sim signoff/arksense.toml read --corner ss`), where the first-cut sizes give 2.17 to 2.36 ns in the same bench. The longer latch decides later at ss, by about 120 ps on the reads at code 0 and 185 ps on the reads at codes +31 and -31, and those two reads miss the stretch row of 2.5 ns at ss. The access limit of 3.5 ns holds. A strobe deck at ss showed that wider set and clr inverters (XP6, XN5, XP7, XN6 at 1.2/0.8 um) win back about 55 ps, but they load outp and outn, so the offset run would have to be repeated. This is open.

**Reads failed at ff after the resize.** The read bench at ff (`signoff sim signoff/arksense.toml read --corner ff`, schematic) gave one read of code 0 with no clean edge on Q (access 99 ns), and the block deck `benches/blocks/sense_strobe.sp` wrong decisions at tt and ff. Two faults, read from the strobe deck's waveforms of slice 0:

- Memory. The reset devices of 0.5/0.26 um charge the 16/0.5 um latch gates in about 3 ns, so 2 ns after a decision outp and outn were still 4 to 14 mV apart, toward the last decision, and a strobe of -2.5 mV after a 1 decided 1 again. PMOS equalizers between outp and outn and between dp and dn, on while SAE is low, leave less than 0.01 mV between them at the next strobe, and the deck decides every strobe right at tt, ss and ff.
- A pulse on SO. Both latch outputs dip together to 0.44 to 0.56 V before the latch regenerates, below the set and clr inverters' threshold, so set and clr were high at once for about 0.2 ns. The SR latch then resolved correctly, but SO went high in that time, and a read of 0 after a 0 gave a pulse on Q. The strobe deck toggles SO on every strobe, which hides such a pulse; the read bench found it. set and clr now come from NOR2 gates that need one output high and the other low, and in the strobe deck the lower of set and clr stays under 0.18 V at tt, ss and ff. SAE to SO grew by about 0.1 ns at tt.
- A slow decision at ss 100 C. With latch PMOS of 3/0.26 um both outputs sank to 0.40 V at ss 100 C (`make crossings`), where neither latch device has much gain, and the slice took 1.2 ns from SAE to a decision; SO came too late for the deck's sample on four strobes. Latch PMOS of 6/0.26 um hold the dip near 0.45 V and decide in 1.06 ns there, 0.69 ns at tt. The offset over four samples at tt stayed within 0.1 to 0.3 mV of the 3 um slice's (`signoff sim signoff/arksense.toml offset --corner tt --samples 4`, schematic), and the trim range of the schematic core at ss is 44.0 mV a side (`signoff sim signoff/sense_core.toml trim_ends --corner ss --schematic`).

## Sense benches at 100 MHz

**Applied differences reached the inputs at half strength.** With the slice-input precharge released half a nanosecond before SAE, as in the macro, the bitlines settle through their 10 kOhm source for only that time, so 10 mV applied gave 4.55 mV at the inputs when SAE crossed VDD/2, and the offsets read twice too large. Every strobe now records the input difference at the SAE crossing, and a line fitted through the strobes of a search gives the flip in input terms (gain 0.46 to 0.49 on the schematic).

**The slice study's floating copy shared its charge.** In the first version of the study bench (`benches/blocks/study/study.spice`), the slice-input precharge and the floating copy's bitline hold were released together 0.5 ns before SAE, so each input, precharged to VDD, shared its charge with a bitline that no source held any more. The inputs then carried about a third of the applied difference, and the first slice's floating offsets came out at 21 mV a code at tt against 3.6 mV held (`bash scripts/run_block.sh benches/blocks/study/slice_first.sp tt`, schematic). The input precharge now ends 3.5 ns before the bitlines are let go, so the inputs settle to the bitlines first, and a flip found at a window's edge is searched again in a window four times as wide.

**The decision moved with Newton's tolerance.** At the default relative tolerance of 1e-3, the offsets of one sample moved by up to 2 mV against a run at 1e-4, because the tolerance on nodes near 1.2 V is about a millivolt. At 1e-4 they agree with 3e-5 and with a 0.1 ns step to 0.12 mV, so every strobe session runs at 1e-4.

**A tolerance changed at a pause is not applied.** Tightening the tolerance only around each decision, with ngspice's `option` command while the transient was paused, gave the offsets of a run at 1e-3 throughout. The whole session runs at 1e-4.

**The trim sweep ran past its time limit.** A sweep of 63 codes with the memory search takes about 37 minutes at one corner on eight busy cores, and the default limit of 30 minutes stopped it at tt and ff. Its limit is now 110 minutes.

**Load twins turned the trim round.** To hold each input's load over the code, each trim half got a twin of its gate area that a switch puts on the input the half leaves (doc/attempts, bitline_split 1 to 3). With the twins' channels on the tail, the split stopped moving with the code but fell by about 30 % under the added switches, and the reads at codes +31 and -31 followed the trim's sign at ss. With the channels at VDD and the halves' NMOS switches removed, the split at ff held 105 to 110 mV at every code, but the trim range on the schematic core went to -18.4, -3.6 and 17.5 mV at ss, tt and ff, and every trim strobe at ss decided against its code. The gate-switched trim depends on the tail's fall coupling into the inputs unequally, so an input load that is the same at every code takes part of the trim away. The slice was put back; a trim whose coupling does not follow the code is a change of the trim (see trim_step).

**The trimmed offset misses at ff after the equalizer split.** In the CI run of commit bebcba2 the codes that trim_ctrl found at ff leave 3.37 and 3.00 mV in two of twenty slices (schematic), where the runs before gave at most 2.59 mV. The split of the equalizers into two halves changed the order of the kit's mismatch draws, so every sample holds other devices. The residual after trim lies anywhere up to one step, and the step at ff is up to 3.42 mV, so a sample near a full step misses. The row waits for the biased tail, which holds the step (see trim_step).

## Drawn sense core

**Every slice decided 0.** In the first drawing the trim fingers' drains joined dp and dn over long runs, which gave 73 fF on each, outp and outn differed by 1.8 fF, SA_P and SA_N by 13 fF, and SAE coupled to SA_N alone. Extracted, every slice decided 0 with more than 50 mV at its inputs. The matched nets were then mirrored about each slice's axis on their own spines, which brought dp and dn to 35.5 and 35.8 fF, outp and outn to 11.7 and 10.4 fF and SA_P and SA_N within 1.1 %, and the nominal offset at code 0 to -0.1 to -0.3 mV. Under mismatch the extracted offsets are still two to three times the schematic's, in one sample of two every slice still decides 0, and the trim range is 98 mV a side, so the macro's benches keep the schematic core until the trim array is drawn compactly about the pair.

**The core's schematic held a wire estimate.** The 12 fF SAE wire estimate in sense_core is an ideal element, which LVS refuses in a drawn block. It was removed, since the drawn core carries its own wiring.

**Larger trim step at tt.** With the resized latch, the trim sweep at tt (`signoff sim signoff/arksense.toml trim --corner tt`) gave steps of 1.92 to 2.63 mV (mean 2.33 mV, 6 of 59 above 2.5 mV) and -72.2 mV at code -31, where the first cut gave 1.71 to 2.13 mV and 60.6 mV. The pair, tail and fingers are unchanged, so the later decision of the longer latch is the likely cause, since the step follows the pair's overdrive when the latch takes over. The run stopped at the bench's time-out of 30 minutes after code +28, before its end searches and memory strobes, so these figures come from its sweep log and the row is not measured. The range gains margin at ss, but the step window, already missed at ss and ff, is now also missed at tt. After the equalizers and the wider latch PMOS, the CI run of commit dd08eeb (doc/signoff_run.md) gave 2.01 to 2.49 mV at tt, within the window again, and 1.12 to 1.58 mV at ss and 2.53 to 3.44 mV at ff.

**The drawn trim gates load the inputs by hundreds of femtofarads.** The input_load bench (small signal at 10 MHz, slices in reset, `signoff sim signoff/sense_core.toml input_load --corner tt`) gives 347 to 483 fF on an input that carries trim halves and 100 fF on one that carries none on the drawn core, against 41 to 113 fF on the schematic. Each half's gate net runs from its switch in the strip at the slice's edge to fingers in all four quadrants of the trim array, and in slice 0 those nets carry 48 to 79 fF of wiring each (SA_P0 itself 62 fF), all of it on the input while the half is on. The trim array and its switches must sit together about the pair before the macro can take the drawn core. An extraction of the same drawing (`signoff extract signoff/sense_core.toml sense_core`, commit 896dd09) shows where it goes: in slice 0 the weight-1 gate nets carry as much wiring as the weight-16 ones (37 to 62 fF), because every gate net has a Metal3 spine from the strip across the pair, and most of it is coupling between neighbouring spines rather than to the supplies, up to 34.6 fF between gbn2 and gan2 and 20.2 fF between gap0, a half of SA_P, and gan2, a half of SA_N, so that at some codes the two inputs of a slice are coupled through the trim wiring. The nominal drawn core also has an offset of its own: at code 0 and tt, the trim_ends run of the CI run of commit 896dd09 finds every slice of the extracted core flipping at 12.6 to 12.7 mV in input terms, with an input gain of 0.228, where the schematic core flips at 0.002 mV with a gain of 0.472 (`signoff sim signoff/sense_core.toml trim_ends --corner tt --schematic`, same commit). The same extraction shows the latch nets of every slice unequal: outp carries 31.5 fF and outn 27.1 fF, dp 42.6 fF and dn 43.9 fF, outp couples 6.2 fF to dn where outn couples 4.4 fF to dp, and SAE couples 1.1 fF to SA_N and 0.05 fF to SA_P. Which of these, or the trim wiring, sets the offset has not been separated; the mirrored routing of the matched nets must hold these within a few per cent before the macro takes the drawn core. A spine that carries an input only while its half is on cannot be shielded into a constant load; the switches have to stand beside the fingers they serve, one set for each quadrant, so that the long runs carry the select signals and each input reaches its fingers over a few micrometres.

**The redrawn core's offset came from its wiring, not its devices.** The trim array was redrawn with each gate net in one trim row beside its own switches (the plan's changes, Drawn sense core). The nominal offset at code 0 and tt was then measured after each step of the drawing with the offset search of `benches/sense_offset.py` (15 strobes at 100 MHz on the extracted core with the colmux as a schematic, at first with `signoff sim signoff/sense_core.toml trim_ends --corner tt` and then by hand outside signoff on copies of the extracted netlist), and it moved from 9.2 mV with the switches beside their rows to 16 to 23 mV as SAE, the equalizers and the stub lengths were made symmetric one at a time. The same extracted core with every capacitor removed gave -0.02 mV, so the devices are matched and the offset comes from the wiring alone. Adding to each extracted coupling of dp, outp and SA_P the difference to its mirror image left 11 mV, because the trim gate nets were not mirror images of each other (gap4 29 fF against gan4 23 fF), their rails being packed left to right with the other nets. Pairing the gate nets and the SR latch's nets with mirrored spines, letting a pair whose rails lie on either side of the axis share one track, and a ground rail beyond every stacked matched pair brought the offset to 5.4 mV. What remained was the latch's cross coupling (outp to dp 3.2 fF against outn to dn 4.0 fF). Making those two couplings equal in the netlist alone gave 0.8 mV. Of the rail orders tried in the latch NMOS row and the reset row, one gave 0.3 mV, and the layout script now fixes it. In `signoff run signoff/sense_core.toml` of 2026-12-25 on the final drawing the nominal offsets at code 0 are 0.09 to 0.16 mV at tt and 0.34 to 0.47 mV at ff, where the earlier drawing gave 12.7 mV at tt.

**The drawn core was too slow for the macro's strobe bench.** Trial runs of the macro's benches at tt with the core's layout key (`signoff sim` of a copy of arksense.toml, 2026-12-25, extracted core), first on the drawing of commit bebcba2, showed a slice's latch resolving 1.13 to 1.16 ns after SAE and SO 1.43 to 1.71 ns after it, past the bench's sampling time, and the inputs 0.2 to 0.65 V low at strobes after a code change. Probing the extracted core in that bench found three causes. SAE carried 576 fF of wiring over the four slices, 124 fF of it coupling to the spines of the select nets ap0, an0, bp1 and bn1 in the columns beside SAE's twin spines, so the bench's SAE rose over 1 ns. The select inverters of weights 1 and 2 (0.3u/0.2u and 0.6u/0.4u) drive 66 to 121 fF of wire from the select strip to the switch rows, so a code change took 1.6 to 2 ns, during which a half's switch and its pull-down were both partly on and drew the input down through the bench's 10 kohm. And the bench drove the sign pins of four slices from one buf_1. SAE's twin spines now keep two columns clear either side (SAE 144 fF), every select inverter is at least 2.4u/1.6u with its NAND sized for a fanout near three, and the bench drives the sign pins from a buf_4 like the magnitude pins. With these, the drawn core's trim search at ss, which had stopped at code 0 with SO still switching, finishes with 45.2 to 46.2 mV a side (`signoff run signoff/sense_core.toml`, 2026-12-25, before and after the pair's change below). On the drawing of commit c0509fa the trial strobe bench at tt gave 4 wrong decisions of 24, all at the strobe after a change of sign at full code: the gate nets switched onto an input carry about 100 fF of wiring, and the column mux's 0.6u precharge restores the input with a time constant near 1.1 ns, so 1.7 ns later it still stands 86 mV below the other input, more than the trim's 64 mV. With the precharge at 2.4u the same trial gave 0 wrong (decisions within 0.99 ns, SO within 1.54 ns of SAE), but that adds about 2.4 uW of gate switching to every read, where the read power on the schematic core stands at 0.29915 mW against 0.3 mW, so the precharge was left at 0.6u. The read bench meets access (2.83 to 3.10 ns) but its split reaches 205 mV, above the row's 180 mV, since the replica still carries the schematic's estimate of an input, and the power bench gives 0.391 mW at tt on the drawing of commit c0509fa (0.403 mW with SAE at 229 fF), against 0.299 mW on the schematic core: dp and dn (48 to 51 fF), the tail (62 fF), outp and outn (29 fF) and SAE switch in every read. The trim array must be drawn more compactly, and the replica fitted to the drawn input, before the macro takes the drawn core.

**The macro on the drawn core misses access at ss, the coded reads at ff and power.** With SAE and the select logic mended, the macro's benches were run one bench at one corner with the core's layout key and a 2.4u slice-input precharge (`signoff sim` of copies of arksense.toml, 2026-12-25, on the drawing of commit 285ed56). At ss the access time is 3.47 to 3.95 ns against 3.5 ns: SAE, driven by the timing block's inverter of 1.5u/3.0u, rises over 0.75 ns (10 to 90 %) into the core's 144 fF of SAE wiring, and a slice decides 1.4 ns after SAE in the strobe bench, which gives 20 wrong decisions of 24 at ss, where the schematic core gave none in the CI run of commit bebcba2. At ff the four reads at codes +31 and -31 end wrong, since the drawn core's trim range there (105 to 107 mV a side) is larger than its split at those codes (82 to 129 mV); on the schematic core the tail's coupling into the coded input raised that split to 190 mV. The read power at tt is 0.395 mW against 0.3 mW (0.391 mW with the 0.6u precharge), because dp, dn, the tail, one latch output and SAE add about 0.9 pF of switched wiring over the four slices. The trim search at ff ends at codes -2 to 0 and leaves 0.25 to 9.0 mV, 7 of 20 values above 3 mV, where the schematic core's search leaves at most 3.37 mV; why its strobes do not follow the offset there was not traced. The trim sweep at ss was stopped at code 12 after 43 minutes, to leave the cores to CI; in its log one slice's offset moves by 0.3 to 2.2 mV a code, averaged over each four codes, where the row asks for 1.3 to 2.5 mV. The split meets its row at every corner on the drawn core (68 to 129 mV), the untrimmed offset sigma is 4.12 mV at tt, the noise 0.153 mV, and the address bench at tt reads every row right. The macro stays on the schematic core until the trim array is drawn with far less wiring on dp, dn and the tail, SAE's driver matches the drawn load, and the trim's range at ff is held (trim_step).

**The select strip above the outputs loaded SO by three times.** With the select logic moved to the top edge, SO's spine ran past the select rows beside the spines of TRIM4 and tsb and carried 31.7 fF in place of 9.0 fF. The trim search at ss then sampled SO half way (0.656 V) and failed. SO now leaves on the axis above the tail's spine, with 8.5 fF.

## Trim codes over corners

**A code found at typical misses the trimmed offset at ff.** Applied at ss and ff with the same mismatch draw, the codes that `trim_ctrl` found at tt give at most 2.51 mV at ss and 5.22 mV at ff (`make drift`'s script on the build of the CI run of commit 896dd09, schematic), where 3 mV is the row. The codes are small (-2 to +3) and the worst slices sit at code 0 or -1, so the cause is the untrimmed offset moving with process, supply and temperature, not the step. The fix is in the use: the datasheet has the part run `trim_ctrl` at its operating condition, at power-up, where the codes found at the corner itself meet the row.

## Slice study

These come from trial runs of the study decks (`benches/blocks/study`) at tt on the schematic while the candidates were sized. Their logs were not kept.

**A source-switched unit on its own input ran the trim backwards.** With the inputs floating after SAE, a unit whose channel forms draws its charge from its input and pulls it down, and that moved the input by more than the unit's current moved the flip. Each unit is now a device on each input, both draining into the unit's side, so the pull is common to both inputs.

**One multi-finger device a weight.** A weight drawn as one device with as many fingers as units gave a unit current that grew with the finger count (2.9 mV from code 15 to 16 in the source-switched slice). Every unit is its own device.

**Steered units on the main tail.** Units of 0.15 um on the pair's tail took about 2 % of the pair's current each, and the units of both sides acted as a second pair whose gain fell with the code. The steered units now take their current from trim tails of their own.

**A steered drain node moved the offset the wrong way.** A steered unit takes its drain junction and its switch's channel across with its current, which moved the offset about five times as far as the current did, and the other way. Balance nodes that copy a unit's drain node and cross the other way keep dp and dn equally loaded at every code.

**Bouncing steering gates.** With 0.3 um drivers, the steering gates of weight 16 bounced under dp and dn, which swing rail to rail in every strobe, and moved that weight's step by about a fifth. The drivers now scale with the weight.

**The short latch set much of the source-switched slice's offset.** With its latch NMOS at 3/0.13 um, the source-switched slice's untrimmed offset sigma was 6.12 mV over 120 values at tt (`scripts/slice_sigma.py benches/blocks/study/source.spice`, schematic), against the plan's 5 mV and above the stretch row's 6 mV. Trial runs at one seed that cleared the mismatch of every device group but one put the latch NMOS next to the input pair (their logs were not kept). A 3/0.26 um latch NMOS gave 4.89 mV and a 6/0.26 um one 4.10 mV in the same kind of run (3.70 mV on the threshold-referenced tail), so the study's choice takes the 6/0.26 um latch.

**A constant-gm tail spread the source-switched step further.** The source-switched step follows the pair's overdrive. On a tail current source from a constant-gm cell, whose current rises with temperature, the step was 0.64 to 0.86 mV at ss (-20 C) and 2.12 to 2.66 mV at ff (100 C) with 72 fingers, and 0.78 to 1.04 mV against 2.38 to 2.94 mV with 144 (`bash scripts/run_block.sh` of the study deck at ss and ff, schematic), wider than without the current source. A threshold-referenced cell, whose current falls with temperature, took the step down by about a fifth at every corner and narrowed its spread only from 3.8 to 3.2 with the 6/0.26 um latch, so no tail bias tried holds the step.

**The biased-tail slice's weights compress at high codes.** The slice with a constant-gm tail and trim tails of their own from a threshold-referenced cell (`benches/blocks/study/biased.spice`) held the step from code 0 to 1 at 1.53 to 1.82 mV over tt, ss and ff, but the step from 30 to 31 fell to 0.55 mV at ss and the step from 15 to 16 rose to 3.12 mV there, and the positive and negative codes did not agree. The likely cause is the size of the trim current, about a third of the tail's at code 31 at ss, which changes the integration that it is meant to unbalance; it was not confirmed by a run.

**Two runs of one deck shared a log.** `scripts/run_block.sh` names the log after the deck and the corner, so a second run of the study deck at ss and ff truncated the logs that the first runs were still writing, and their tails were mixed. The figures of the first runs that had been read before are kept in the study's table; the rest were lost and the second runs were started again. The runner now takes a lock on the deck and corner and refuses a second run.

## Second slice in the macro

**The split doubled with the first replica.** With the second slice in place and the replica unchanged (three pull-down cells and a fixed gate load sized for the first slice's inputs), the read split 206 to 208 mV at tt at every code (`signoff sim signoff/arksense.toml read --corner tt`, 2026-12-26, schematic, pair 14.4 um), against the row's 180 mV. The slice input's load fell from 41 to 113 fF to about 28 fF, so the sensed node charged faster than the replica. The replica now carries a copy of one slice input and pulls down with six cells. The model bench then gave 130, 122 and 139 mV at code 0 at tt, ss and ff with the 14.4 um pair, and 138 mV at tt with the 9.6 um pair.

**The range fell short at ss.** With the study's 14.4 um pair the offsets at codes +31 and -31 moved 26.5 and 26.8 mV from code 0 at ss, against 40 mV (model bench, 2026-12-26, schematic). Units widened to 0.24 um gave less (25.6 mV), as a unit's twin on the other input adds gain into its side as well as current. The pair is now 9.6 um, which gives 41.8 and 42.1 mV at ss.

**A search without its end strobes misread the first strobe after a code change.** To save two strobes a search, the window's ends were checked only when no strobe had moved a bound. The first strobe after a trim code change then fell inside the window, and the floating sources of the units that the change had switched gave it a wrong decision. In a trim sweep at tt, three slices of one group came out at the window's lower end (55.24 mV where 57.7 and 60.1 mV were due), and a step of 1.16 mV sat beside one of 3.54 mV. The same groups with the end strobes first gave steps of 2.22 to 2.46 mV (a Strobes session on the trim bench's netlist at tt, 2026-12-26, schematic). The search checks both ends first again, so the two end strobes also flush a code change.

**The drawn second slice has a large offset.** On the extracted core the offset at code 0 is 25.2 mV at tt, 19.6 mV at ss and 30.8 mV at ff, and the input gain of the strobe falls from 0.75 to 0.56 to 0.58 (`signoff run signoff/sense_core.toml`, 2026-12-26). The drawing does not mirror several matched nets. outp couples 5.7 fF to VDD against 3.1 fF for outn, and dp and dn couple unequally to the trim source nodes of the other side and to the tail (14.8 against 16.9 fF), because the rails of the shared bands are stacked by side rather than in mirror order (the extracted netlist read net by net, on the drawing with the study's 14.4 um pair). With that offset the range at code +31 passed the trim bench's search window of 120 mV at tt and ff, and the search failed. The window is now 200 mV a side. The fix of the drawing is to mirror those bands, and the macro stays on the schematic core until it is made.
