# Design failures

Each entry is a failure met while the macro was designed, with its cause and the fix taken.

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
