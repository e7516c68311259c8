Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan. Each
finding below has a failing case, a severity, the fix taken (or the reason for none) and the bench or
run that covers it. R1 to R12 are the findings of that review. D1 to D4 came from a second reading of
the plan against the specification, after the first cut of the macro existed, and D5 to D8 from a
review of the changes made to the plan in the first cut. F1 to F11 came from a review of the first cut
as built (its netlists, logs, pending list and a repeat of its CI run), F7 to F11 of them from one more
reader of the plan's changes for it, and F12 to F17 from a review of the drawn core and the trial runs of
the macro on it. M1 is a finding of the model's bench. L1 to L6 came from one more reader, who had only the specification,
the plan and the plan's changes for the redrawn sense core (the plan's changes, Drawn sense core), and S1 to S10 from one more reader, who had only the
specification, the plan and the slice study with its choice (the plan's changes, Sense slice, second design: trims compared). P1 to P7 came from one more reader, who had only the specification, the plan and the plan's changes for the slice in the macro (the plan's changes, Sense slice, second design: in the macro). The figures in the failing cases were worked
by hand from the plan's own numbers, except where a case names a bench, whose figure is from a
schematic simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A correct read of a 0 gives v(SA_P) - v(SA_N) of about -105 mV, below the 60 mV minimum, so every
       read of a 0 would fail the split row.
     - Serious
     - The split is multiplied by the sign of the expected bit, so a correct read is positive and a split in
       the wrong direction fails.
     - ``read`` (reads of 0000 and 1111 on near and far rows, split_mv per slice); measurement test
       ``test_split_is_signed_by_the_expected_bit``
   * - R2
     - Edge-triggered input registers settle after CKI rises, so back-to-back reads of different rows pulse
       the old row's wordline, and a read after a write keeps the old write driver on.
     - Serious
     - CE, WE, TRIM_EN, A and D pass through latches that are transparent while CLK is low, so the row path
       starts from settled inputs.
     - ``read`` (rows 15, 0, 0, 15 back to back with opposite data; a read right after a write), ``pattern``
   * - R3
     - The split budget did not close: 25 uA into 20 fF plus the detector and SAE buffer delay gave 180 to
       240 mV at tt whatever the replica count.
     - Serious
     - The sensed capacitance is stated, the read current has a window, the replica wordline leads the real
       one by about the buffer delay, and the replica count is chosen from simulated delays.
     - ``bitline_split`` at tt, ss and ff (split_mv is printed at every corner, met or not)
   * - R4
     - Trim added on one side only compresses the last step by 12 to 23 %, so the step window of
       1.3 to 2.5 mV cannot hold over corners.
     - Serious
     - Each weight is two halves, one on each side at bit 0 and both on the signed side at bit 1, so the
       total trim width is constant.
     - ``trim_step`` and ``trim_range`` at tt, ss and ff (all 62 steps, so the first and the last)
   * - R5
     - The checkerboard covered 64 of the 256 cells, and the CPU time of CI was under-counted.
     - Serious
     - The pattern runs once per column address, every cell written and read, the others starting from the
       pattern; three corners in CI, the crossings outside it.
     - ``pattern_typical`` and ``pattern`` (column 0 to 3); CI wall time printed by the CI script
   * - R6
     - In a write, precharge and equalize came back while the wordline was still high, putting a write-like
       bias on the twelve half-selected cells.
     - Serious
     - Precharge returns only after the dummy wordline, at the end of a full copy of the row path, has
       fallen.
     - ``pattern`` counts every cycle with a wordline above 0.1 VDD while PCH_N is below VDD/2 as an
       error; ``read`` prints the same count
   * - R7
     - An unlatched TRIM_EN changing mid-cycle cut a write issued on the same edge to a runt.
     - Serious
     - TRIM_EN is latched with the other inputs; the controller changes it on the falling edge and waits one
       cycle before its first vote.
     - ``read`` (a write in the cycle on whose falling edge TRIM_EN rises, read back after the strobes)
   * - R8
     - A trial code launched on the strobe edge raced the sense amplifier.
     - Minor
     - Codes change on the falling edge, while the slices are in reset.
     - ``trim_search``; ``read`` changes TRIM on falling edges
   * - R9
     - .noise has no operating point to stand on in a clocked latch.
     - Minor
     - The noise bench holds the integration nodes at their mid-integration voltage from a transient in the
       same deck, and reports an estimate.
     - ``sense_noise``
   * - R10
     - The first read could find no Q edge, since Q starts from the latch's power-up state.
     - Minor
     - The bench begins with a read of the complement and searches each edge in its own cycle; a read with
       no edge prints 99 ns.
     - ``read``; ``test_access_fails_on_a_missing_edge_a_wrong_value_or_a_glitch``
   * - R11
     - Trim votes depended on CE and WE, which the controller does not drive.
     - Minor
     - With TRIM_EN high every cycle is a strobe.
     - ``read`` (trim strobes with CE low and WE high)
   * - R12
     - Flip-flop clock-to-Q and the decoder budget put the slow access above the stretch row.
     - Minor
     - The input latches of R2 start the row path at CKI.
     - ``access_time_slow`` (stretch)
   * - D1
     - Inputs applied just after hold during a write reach the open row once CLK falls, before the wordline
       has ended; a read after a write could release SAE from the discharged replica.
     - Serious
     - The input latches reopen only when CLK and the dummy wordline are both low, and SAE is gated by the
       timing clock.
     - ``read`` and ``pattern`` change every input 0.3 ns after the rising edge and count a Q change in a
       write cycle as an error
   * - D2
     - A single PCH_N held low in trim mode would also hold the replica bitline high, so SAE never fires.
     - Serious
     - The replica column has its own precharge control from the timing clock and the dummy wordline.
     - ``read`` ends with four trim strobes at codes +31 and -31 (trim_errors counts a wrong Q or a
       wordline above 0.1 VDD)
   * - D3
     - Aliased rows or swapped data bits pass the checkerboard, since the physical checkerboard writes only
       0000 and 1111 and aliased rows share parity.
     - Serious
     - An address bench writes each row's number to column address 0 and reads all 16 rows back.
     - ``address_pattern`` (a row of the project's own configuration), tt
   * - D4
     - No run gives the drift of a code found at typical and used at the other corners.
     - Serious
     - ``make drift`` applies each sample's code found at tt, read from a whole sign-off run, at ss and ff
       with the same mismatch draw, and prints the offsets. On the CI build of commit 896dd09 the largest
       was 2.51 mV at ss and 5.22 mV at ff (schematic, datasheet "Drift of a code found at typical").
     - ``make drift`` (recorded, outside CI)
   * - D5
     - The replica column does not carry the slice's load, so its term no longer cancels the sensed
       capacitance. That capacitance moves with the trim code (about 50 to 118 fF on one side between
       codes -31 and +31), so at a large code one data value could split well below and the other well
       above the 105 mV aimed at.
     - Serious
     - Not fixed yet: the replica load is a fixed estimate and k = 3 was fitted by simulation at code 0.
       The read bench now reads at codes +20 and -20 on every slice, so the split row judges the case.
     - ``bitline_split`` (reads at codes 0, +20 and -20), tt, ss and ff
   * - D6
     - The gate-switched trim puts about 1,160 devices in sense_core, against 400 in the CPU table, so
       the macro and every sense bench cost more than planned.
     - Minor
     - The CPU time of each bench is measured and stated in the README; the time of the whole CI run is
       printed by the CI script.
     - CI wall time
   * - D7
     - In a write the dummy wordline falls with the real one, so only the PCH_N driver separates the
       wordline's fall from equalize, and CKT, lighter than CKR, makes the dummy wordline earlier still.
     - Minor
     - DWL passes two inverters before PCH_N and the latch enable. Dummy gates that gave CKT the load
       of CKR were tried and removed, because they slowed the release of PCH_N at the start of an access
       until wordlines rose under equalize in 15 of 19 read cycles.
     - ``pattern`` (equalize overlap counted in bit_errors), ``no_wordline_in_equalize``
   * - D8
     - A word read back after the trim strobes at full-scale code would read with 31 steps of offset.
     - Minor
     - The code returns to 0 on the falling edge of the last strobe, before the read-back.
     - ``read``
   * - F1
     - The whole run cost about 500 CPU-minutes on 8 cores, and a repeat of its CI on a clean clone took
       123 minutes and failed on run time-outs, past CI's 120 minutes.
     - Serious
     - Profiled: device evaluation is 93 % of a macro run, 3.5 to 4 Newton iterations a time point. Three
       attempts on the cost are recorded; the budget is still missed and pending (522 CPU-minutes and 79
       minutes on eight cores in the CI run of commit bb2f739, 634 and 96 in that of commit dd08eeb). Every run's time limit is at least three
       times its time in that run, so no run times out on a host up to three times slower.
     - CI wall time printed by ``.ci/run``; README run-time table; ``cpu_budget`` in the pending list
   * - F2
     - Untrimmed offset sigma of 19.5 mV at tt over 30 samples, so the 40 mV range covers about two sigma.
     - Serious
     - Contributions separated by clearing the kit's per-instance mismatch on all groups but one; the latch
       and reset devices are lengthened (doc/failures.md). The CI run of commit dd08eeb gave 3.34 mV, within
       the stretch row of 6 mV (schematic).
     - ``offset_sigma`` (stretch, 30 samples at tt)
   * - F3
     - Codes found with 100 MHz strobes disagree with single-strobe offsets by up to three steps.
     - Serious
     - The offset, trim and trim_search benches now strobe at 100 MHz with the real precharge sequence in one
       transient, and report offsets in input terms at SAE. The offset after a 1 and after a 0 differ by less
       than 0.2 mV at tt, so the slice holds no memory worth a step. In the CI run of commit dd08eeb the two
       differ by at most 0.021 step at tt, ss and ff, and every trimmed offset is within 3 mV (schematic).
     - ``slice_memory`` (a row of the project's own, tt, ss and ff); ``offset_trimmed``
   * - F4
     - Two tt trim searches stopped with a time step too small at 320 ns.
     - Serious
     - All five samples finish at tt, ss and ff on the schematic (20 values at each corner in the CI run of
       commit dd08eeb); a check that cannot run still fails the row.
     - ``offset_trimmed`` (5 samples at tt, ss and ff)
   * - F5
     - The split at codes +20 and -20 spans 77 to 108 mV at ss, and codes +31 and -31 were not read.
     - Serious
     - The read bench reads at codes +31 and -31 as well as 0. At ff the split reaches 190 mV at one of
       them, and load twins that held it turned the trim round at ss (doc/attempts, bitline_split 1 to 3);
       the row is pending.
     - ``bitline_split`` at codes 0 and +-31, every corner; ``input_load`` in ``sense_core.toml``
   * - F6
     - The gate-switched trim step follows the pair's overdrive, 1.06 to 2.75 mV over the corners.
     - Serious
     - Not fixed: the biased tail waits until the rest of the specification is built.
     - ``trim_step``, pending
   * - F7
     - The CPU budget could not close as first written, and a second full sweep for the core would add 78
       CPU-minutes.
     - Serious
     - The core's configuration measures its range at codes -31, 0 and +31 only.
     - ``trim_ends`` in ``sense_core.toml``
   * - F8
     - The trimmed residual of up to one step plus memory reaches 3.6 mV at the ff step.
     - Serious
     - The trimmed offset is reported as the worse of the offsets after a 1 and after a 0. In the CI run of
       commit dd08eeb it was at most 2.59 mV (ff), but the step at ff (2.53 to 3.44 mV) is still above
       2.2 mV, and in the CI run of commit bebcba2, with another mismatch draw, two slices at ff kept 3.00
       and 3.37 mV. Both rows are pending until the biased tail holds the step.
     - ``offset_trimmed``, ``slice_memory``
   * - F9
     - Extraction loads the sensed input and not the replica, which takes the ss split below 60 mV.
     - Serious
     - Not fixed: the drawn core is judged in its own configuration only. Its input load is measured over
       the code (87 to 190 fF at tt on the extracted drawn core in ``signoff run signoff/sense_core.toml`` of 2026-12-25, 41 to 113 fF on the schematic); load twins were
       tried and put back, and the replica's copy of a slice input is not built. Listed as
       ``sense_core:spec:input_load``, ``replica_input_copy`` and ``core_extracted_in_macro``.
     - ``input_load`` in ``sense_core.toml`` (drawn core, tt, ss and ff); ``bitline_split`` at codes 0 and
       +-31 on the schematic
   * - F10
     - A model with one sensed capacitance misses coded reads by 13 to 20 %.
     - Minor
     - The input load is not fixed yet, so the model's sensed capacitance follows the code: the model bench
       measures it for each side at codes -31, 0 and +31 and the model interpolates between them. The model
       is compared with every read of a transistor read at codes 0, +31 and -31, and its largest error was
       7.86, 4.72 and 8.99 % at tt, ss and ff in the CI run of commit bb2f739.
     - ``model_split`` (tt, ss and ff)
   * - F11
     - The kit's LU.b check passes an N+ area that reaches past 20 um from a tie.
     - Serious
     - ``scripts/layout_rules.py`` measures the largest N+ distance and the wide-line space margins on the
       drawn core, with unit tests on shapes of known answer (12.5 um and 0.16 um on the drawn core in ``signoff run signoff/sense_core.toml`` of 2026-12-25).
     - ``nplus_tie_distance`` and ``wide_line_space`` in ``sense_core.toml``
   * - F12
     - A trim strobe holds the slice inputs on the precharged bitlines, where a read lets them float, and
       the gate-switched step depends on that (9 mV a code held, 1.8 mV floating), so the code found in
       trim mode need not cancel the offset that a read sees.
     - Serious
     - Not closed. In the macro's trim mode the array precharge stays on and holds both inputs through
       the read mux until SAE rises and turns the mux off, so the hold ends at SAE (control and colmux
       netlists, read). The trim and offset benches strobe with the inputs floating from 0.5 ns before
       SAE, as a read does. The row on the flip of trim strobes less reads at code 0 within 0.3 mV is
       not built (``trim_read_flip`` in the pending list).
     - ``offset_trimmed`` (strobe deck); ``trim_read_flip`` (pending, not built)
   * - F13
     - SAE's driver (1.5/3.0 um) drives about 110 fF of gates and 144 fF of drawn wiring, so SAE rises in
       0.75 ns at ss and access on the drawn core reaches 3.47 to 3.95 ns against 3.5 ns.
     - Serious
     - Not fixed yet: a tapered SAE buffer sized for the drawn load comes with the second slice. The macro's
       rows still run on the schematic core, where access at ss is 2.45 to 2.65 ns.
     - ``access_time`` at ss; ``core_extracted_in_macro`` in the pending list
   * - F14
     - The 16/0.5 um latch switches about 1.5 pF a read, read power is 0.299 mW against 0.3 mW on the
       schematic and 0.395 mW on the drawn core, and a slice decides 0.54 to 1.06 ns after SAE.
     - Serious
     - Fixed in the macro: the second slice's latch NMOS is 6/0.26 um, read power is 0.237 mW at tt
       (power bench, 2026-12-26, schematic), and a slice decides 0.37, 0.59 and 0.30 ns after SAE with
       5 mV at tt, ss and ff (strobe bench, 2026-12-26, schematic). The decision at ss is still above the
       plan's 0.35 ns (``corner_crossings``).
     - ``read_power``; ``strobe_decisions``; ``corner_crossings`` in the pending list
   * - F15
     - The replica's XRM1 (10/0.26 um NMOS, about 49 fF) copies neither the size nor the bias of the sensed
       node (85 fF on the schematic, 86 to 191 fF drawn over the code).
     - Serious
     - Partly fixed: the replica's sensed node carries a copy of one slice input's devices in reset at
       code 0 (the pair's half and the input's 62 unit gates), and the replica pulls down with six cells.
       The read split is 97 to 131 mV over tt, ss and ff at codes 0, +31 and -31 (read bench,
       2026-12-26, schematic). The copy sits in the timing block, not in the drawn core.
     - ``bitline_split`` at codes 0 and +-31; ``model_split``; ``replica_input_copy`` in the pending list
   * - F16
     - A weight turning on switches 16 to 22 fF of gate net onto an input, and with the 0.6 um input
       precharge the strobe bench at tt gave 4 wrong decisions of 24 after a sign change at full code.
     - Serious
     - Fixed: the second slice's units keep their gates on the inputs and switch in their sources, so no
       gate net switches onto an input. Input load moves by 0.003 to 0.044 % over codes 0, +31 and -31
       on the drawn core (``signoff run signoff/sense_core.toml``, 2026-12-26), and the strobe bench
       gives no wrong decision at tt, ss and ff on the schematic.
     - ``input_load`` (drawn core); ``strobe_decisions``
   * - F17
     - The offset bench prints slice 0's offset as offset_mv and the others under other names, so
       offset_sigma judges 30 values of slice 0 only (3.45 mV, where all four slices pool to 4.6 mV on
       another seed).
     - Serious
     - The offset bench prints every slice's offset as offset_mv, and the offset histogram reads four values
       a sample. signoff takes a statistic over one value a sample, so offset_sigma is not measured (a
       ``tool:`` row in signoff/pending); ``scripts/offset_sigma.py`` stands in after signoff in ``make test``
       and takes the sigma over all 120 values of the run's logs: 3.84 mV over the logs of the CI run of
       commit a796dba, schematic.
     - ``scripts/offset_sigma.py`` in every CI run; ``tests/test_offset_sigma.py``; ``tests/test_plots.py``
   * - M1
     - fault_replica_count was refused, because signoff takes a fault only where its row passes without
       it, and bitline_split misses at ff; its three reruns of the read cost about 37 CPU-minutes.
     - Minor
     - The fault now fails the project's row on the model's split at code 0, which the model bench
       computes from block decks at each corner and which meets its row without the fault. The catch by
       bitline_split waits until that row is met at ff.
     - ``fault_replica_count`` (faults check of every run); ``bitline_split`` in the pending list
   * - L1
     - The input pair's common centroid maps each finger onto the same input under a left-right mirror,
       while the switches, SAE, latch and reset row are left-right mirrors, so SA_P and SA_N, and dp and
       dn, cannot be mirror images along their whole route. A 1 % difference between dp and dn costs about
       a step of fixed offset, 1.1 mV at ss and 2.75 mV at ff, and rail orders tuned at one corner may not
       cancel it at the others.
     - Serious
     - The pair is now drawn A B A B over B A B A, still a common centroid, so that the mirror image
       about the axis takes each INP finger to an INN finger as it does every other matched net. In
       ``signoff run signoff/sense_core.toml`` of 2026-12-25, extracted with no mismatch, the offset at
       code 0 went from -0.42, -0.59 to -0.60 and 0.03 mV at tt, ss and ff (A B B A over B A A B) to
       -0.25 to -0.26, -0.61 to -0.66 and 0.37 mV, and dp and dn still carry 50.2 and 46.8 fF, so the
       difference left between them lies in the wiring outside the pair; not closed.
     - The code-0 offsets of ``trim_ends`` in ``sense_core.toml`` at tt, ss and ff
   * - L2
     - The constant-load parts and the replica's copy of a slice input have no place in the redrawn core,
       so at code +31 ten gate nets load one input only and the replica follows neither.
     - Serious
     - Not fixed: the extracted drawn core's input is 139 to 143 fF at code 0 and 86 to 191 fF at +-31
       (``signoff run signoff/sense_core.toml`` of 2026-12-25). Listed as
       ``sense_core:spec:input_load``, ``replica_input_copy`` and ``core_extracted_in_macro``.
     - ``input_load`` in ``sense_core.toml``; ``bitline_split`` at codes 0 and +-31
   * - L3
     - The switch PMOS put NWells beside the trim fingers, and a well-proximity shift of 10 mV moves a
       finger's current by about 9 % at ss, which would make the 16-unit weight's carry non-monotonic.
     - Serious
     - No fault on the drawing: a check of the drawn core (its trim gates grown by 20 um meet no NWell)
       puts every trim finger more than 20 um from any NWell, since an NMOS switch row and a tie row
       stand between each trim row and its PMOS switch row. Extraction is for capacitance only, so no
       bench would show a well effect.
     - The grown-region check was run once, by hand with KLayout, on this drawing; it is not a row, so a
       later drawing is not held to it
   * - L4
     - At mixed codes (such as -5) some a halves sit on SA_P and the rest on SA_N, and their rails run the
       row side by side, so the inputs couple through them by an estimated 0.5 to 1 fF and the split falls
       by 2.5 to 5 %; codes 0 and +-31 never show it.
     - Minor
     - Not fixed; the extracted coupling between gap4 and gan4 is 0.5 fF. It waits for the change of the
       trim that trim_step needs.
     - ``bitline_split`` at codes 0 and +-31 only
   * - L5
     - Half of the 1-unit weight cannot be split evenly across the axis.
     - Minor
     - None needed: each 1-unit half is one finger, placed so that the weight's two halves on one side sit
       in opposite quadrants (top left and bottom right) and centre on the pair together.
     - ``trim`` (every step at tt, ss and ff)
   * - L6
     - Split halves and equalizers add device lines to the simulated core, whose CPU budget is already
       exceeded.
     - Minor
     - The redrawn core adds two device lines a slice, the equalizers' mirrored halves; the trim halves
       were one device a finger before.
     - ``cpu_budget``, pending
   * - S1
     - The step of a source-switched slice at ff is near 3 mV, so the residual after trim (up to one step,
       plus memory and the difference between a trim strobe and a read) passes the 3 mV of offset_trimmed.
     - Serious
     - Not fixed: no candidate of the study holds the step over the corners, and offset_trimmed stays in the
       pending list with trim_step. The study lists both as open for the slice in the macro.
     - ``offset_trimmed``, ``trim_step`` (pending)
   * - S2
     - The step's spread from ss to ff, not its value at one corner, decides whether any sizing of a trim
       meets the step window and the range together: the specification's window allows a ratio of 1.92
       and the plan's 1.47, and a source-switched slice's is 3.2 to 3.8, so resizing its units trades the
       ss range against the ff step.
     - Serious
     - Not fixed: the study's choice compares the candidates by this spread and takes the least among those
       with a constant input load (3.2, on the threshold-referenced tail). The trim tails of the biased-tail
       slice held the step near code 0 (1.53 to 1.82 mV) but not at high codes.
     - ``trim_step`` and ``trim_range`` (pending); the study decks at tt, ss and ff
   * - S3
     - A unit of minimum size (0.15/0.26 um) has a threshold sigma of about 20 mV, about 0.29 mV at the
       input for a unit's two devices, so the carry from 15 to 16, which switches 31 units, has a sigma
       of about 1.6 mV against a step of about 1.1 mV at ss and can be non-monotonic in a quarter of the
       slices.
     - Serious
     - Not fixed: the study's steps were run without mismatch. The slice in the macro must be sized for
       the carries (larger units) and its trim steps measured over the fixed-seed samples.
     - Open: ``trim_step`` over the mismatch samples with the slice in the macro
   * - S4
     - A difference between held and floating steps grows with the code and adds to the residual that a
       read sees after a trim strobe.
     - Moderate
     - Confirmed by the study: on the chosen slice the held and floating flips part by up to 0.45 mV at
       code +31 at tt (0.23 mV at ss and 0.28 mV at ff), beyond the plan's 0.3 mV. Not fixed yet: the hold
       of a trim strobe must end at SAE as a read's does, with the slice in the macro.
     - The study deck of the chosen slice (``slice_source_biased_wide.sp``) at tt, ss and ff
   * - S5
     - The source of an off trim unit floats, so it can carry the last decision into the next strobe.
     - Moderate
     - Measured at code 0 only: the offsets after a decided 1 and a decided 0 differ by 0.0003 step at
       tt (trim bench, 2026-12-26, schematic, 14.4 um pair). Codes +-31 are not run.
     - ``slice_memory`` at tt, ss and ff
   * - S6
     - A ratio trim's step follows the corner while the offset it cancels does not, so a code found at tt
       leaves several millivolts at ss or ff.
     - Moderate
     - None needed in operation: trim mode finds the codes at the conditions of use. ``make drift`` prints
       the residual of the codes found at tt applied at ss and ff.
     - ``make drift`` after a whole run
   * - S7
     - The second slice saves little simulation time: 1,035 to 1,134 Newton iterations a strobe against
       1,123 to 1,172 for the first slice, with 286 devices and a bias cell of 11 against 304.
     - Moderate
     - In the macro, each trim weight is one device line with the kit's multiplier, so the core has 535
       devices against about 1,160 and a strobe costs 5.8 CPU-s against 9.5. The CI run of commit f694e0e
       took 480 CPU-minutes against 701 for the first slice, still above the plan's 320.
     - ``cpu_budget`` (pending)
   * - S8
     - The chosen slice decides in 0.68 ns at ss with 2 mV, above the plan's 0.5 ns and the access table's
       0.35 ns.
     - Minor
     - Kept: with 5 mV a slice decides 0.59 ns after SAE at ss on the schematic, and access at ss is
       2.00 to 2.17 ns (read bench, 2026-12-26), inside 3.5 ns and the stretch row's 2.5 ns.
     - ``access_time``; ``access_time_slow``; ``corner_crossings`` (pending)
   * - S9
     - Four slices of about 150 fF and 81 fF of SAE each, with the bias cell, take about 0.15 mW at tt,
       above the plan's 50 uW line for the sense amplifiers.
     - Minor
     - Measured: the read takes 0.237 mW at tt with the second slice (power bench, 2026-12-26,
       schematic), against 0.299 mW with the first.
     - ``read_power``
   * - S10
     - At codes +-31 the 9.3 um of units on one side add drain noise with no gain, about 15 % more noise.
     - Minor
     - Not measured yet: the noise bench runs at codes 0 and +-31 with the slice in the macro.
     - Open: ``sense_noise`` at codes 0 and +-31
   * - P1
     - The 9.6 um pair buys the range at ss (41.8 mV) by moving the step out of the window: about 2.54 mV
       at tt and 3.9 mV at ff, so the residual after trim, up to one step, passes 3 mV in about a quarter of
       the slices at ff.
     - Serious
     - Not fixed: no trim of the study holds the step over the corners, and the range is a row that the first
       slice met, so the range was kept and trim_step and offset_trimmed stay in the pending list. Confirmed
       in the CI run of commit f694e0e: steps of 2.06 to 2.87 mV at tt and 3.44 to 4.48 mV at ff, and an
       offset after trim up to 3.06 mV at tt and 4.15 mV at ff (7 of 20 values above 3 mV there).
     - ``trim_step``, ``offset_trimmed`` (pending)
   * - P2
     - At ff the range (about 120 mV a side) approaches the split, so a read of the bit that a code of +31 or
       -31 opposes sees the split less the range.
     - Serious
     - The read bench reads both data values at codes 0, +31 and -31 at every corner and fails a wrong or
       missing Q. On the schematic the range at ff is 121 mV a side and the split 130 to 131 mV at every
       code, and every read is right (CI run of commit f694e0e); the margin is small.
     - ``read`` at ff (access_ns and split_mv at codes 0 and +-31)
   * - P3
     - The replica's copy of a slice input sits in the timing block, so extraction adds wiring to the real
       input only; each 10 fF on the 56 fF sensed node lowers the split by about 15 %.
     - Serious
     - Not fixed yet: the copy must be drawn inside the core and k refitted on the extracted core.
     - ``replica_input_copy`` and ``core_extracted_in_macro`` in the pending list
   * - P4
     - A weight written with m=W takes one 4 nm width draw for all its units, about 0.43 unit of error at
       weight 16 against 0.11 unit for separate units, so schematic carries differ from drawn ones.
     - Moderate
     - Kept: the kit scales the threshold and mobility mismatch by 1/sqrt(m) as for separate units (read in
       the kit's model file), and the shared width draw errs on the wide side. Carries over the mismatch
       samples are not measured yet (S3).
     - Open with S3
   * - P5
     - A search that skips its window-end strobes could return a window end as the flip if the prediction
       misses, and a missed ff window would clip every step to the prediction.
     - Moderate
     - Confirmed in a trial: without the end strobes the first strobe after a code change misread, and three
       slices of one group came out at the window's lower end (design failures, Second slice in the macro).
       The search checks both ends first again, and a failed end check raises the window error, after which
       the trim sweep searches its wide window.
     - ``tests/test_sense_offset.py`` (``test_bisect_fails_outside_window``, ``test_bisect_rejects_swapped_sign``); ``trim``
   * - P6
     - The pattern bench's check of a wordline above 0.1 VDD during equalize is a glitch check, which a longer
       time step could miss at twice the default truncation error.
     - Minor
     - Measured at tt only: the pattern run of column address 0 at trtol 14 gave no bit errors and no overlap,
       and eight cycles took 3,511 Newton iterations against 4,384 at the default. A glitch test at 50 ps was
       not run.
     - ``pattern`` at tt, ss and ff in CI
   * - P7
     - The split at code 0 (138 mV at tt in the model) is above the plan's 105 mV target, which lengthens
       wordline to SAE and access at ss.
     - Minor
     - Kept: six cells keep the split inside 60 to 180 mV at every corner and leave the halved replica's split
       above 180 mV, so the planted fault is still caught.
     - ``bitline_split``, ``model_split_code0``, ``access_time``
