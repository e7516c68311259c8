# cpu_budget, attempt 4

Change: the second sense slice in the macro, with each trim weight as one device line with the kit's multiplier (sense core 535 devices against about 1,160), and the pattern and address decks at twice ngspice's default truncation error (trtol 14).

Figure: 480 CPU-minutes (28,685 s user and 126 s system) and 4,429 s of wall time for the whole CI run, against 701 CPU-minutes and 6,438 s for the first slice (commit 8b638dd) on the same kind of machine, and against the plan's limit of 320. A strobe of the mux and core costs 5.8 CPU-s against 9.5, and eight pattern cycles 3,511 Newton iterations against 4,384. The 12 pattern runs still take about 165 CPU-minutes, and the drawn core's trim_ends runs grew from 27 to 59 run-minutes because its 25 to 31 mV offset needs a wider search window.

Run: the clean-clone CI run of commit f694e0e on eight cores with an empty HOME, recorded in doc/signoff_run.md.
