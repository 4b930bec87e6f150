# Deck writer slowed by its own extraction test

The deck writer (scripts/modulator_run.tcl) asks whether the cell netlists hold the first integrator flat, as its extraction does, or as the hand-written level with its CMFB instance, because the two name the CMFB's plates differently in the start-up levels. It first did this with one non-greedy regular expression over the whole netlist, from `.subckt integrator1` to `.ends`.

On the finger-merged extraction (about 170 kB) that expression took minutes of Tcl's own time in every deck, with ngspice idle: a run of the offset bench spent over 6 CPU-minutes in tclsh between its operating point and its transient, and a timed call did not return within 60 s.

The body is now scanned line by line, from the `.subckt integrator1` line to its `.ends`, looking for an instance line that ends on cmfb_sc. The same call takes 3 ms. A test in tests/test_benches.tcl covers the flat extraction, the hand-written level, a file without the first integrator, a later file and a body without `.ends`, which fails. No CI ran with the slow expression: it came and went between two of them.
