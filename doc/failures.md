# Design failures

Each entry is a failure met while the macro was designed, with its cause and the fix taken. Every figure here comes from a simulation of the schematic netlists as they stood at the time: block decks run by `scripts/run_block.sh`, short decks of one block, or `signoff sim signoff/arksense.toml BENCH --corner CORNER` runs of the bench that each entry names. None comes from an extracted layout or from the model.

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

## Benches

**The pattern bench wrote the wrong data at odd column addresses.** The deck took its data levels from the schedule of column address 0, and only A0 and A1 followed the row's column parameter. The checkerboard word of an odd column address is the complement of an even one's, so every write left its cells unchanged or inverted, and runs at column addresses 1 and 3 counted 192 bit errors. The data levels now follow the column's parity, and a unit test holds every written word of the deck to its expectation file for all four column addresses.

**Wordlines rose under equalize after CKT was loaded.** Dummy gates were added to CKT so that its edges would match CKR's, and the read bench then counted 15 of 19 cycles in which a wordline passed 0.1 VDD while PCH_N was still below VDD/2, at tt and at ff. The slower CKT delayed the release of the array precharge by about as much as it sped up the dummy wordline's fall. The dummy gates were removed; the dummy wordline's two-inverter delay alone guards the end of a write.

**Equalize released just in time.** With PCH_N made from CKT through four stages, the array precharge turned off only 6 to 15 ps before the first wordline crossed 0.1 VDD at tt and ff, and at ss it overlapped in 15 of 19 read cycles once CKT was loaded. PCH_N and SPCH_N are now made from the gated clock's first gate in three stages, where the wordline is six.

**The trim co-simulation stops at two samples.** At tt samples 3 and 5, the search deck stopped with a time step too small at 320 ns, so those runs give no trimmed offset. The cause is not found yet, and the row stands in the pending list.

**The pattern post could not read its column.** signoff passes a row parameter as `0.0`, and the pattern measurement accepted only `0` to `3`, so the first pattern run measured nothing. The column is now read as a number and must be a whole address from 0 to 3; a unit test holds both forms and rejects the rest.
