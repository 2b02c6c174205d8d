Extracted core: every finger simulated as its own transistor
============================================================

Magic writes each gate finger as a separate transistor. With the three
cells drawn, cm_loop's extracted netlist held 257 nfets, where the schematic
has the sink array as ten instances with m, and the varactors of vco_ring
came out as 24 devices instead of six. vco_curve at tt took 1,147 s of CPU
against 714 s with only the ring and the restorer drawn, and convert, which
sets CI's wall time, would have run past the 60 minutes that CI is held to.
The wiring capacitors were not the cause: moving every coupling capacitor
of the same cm_step deck to ground cut its time only from 173 to 167 s,
while merging the parallel fingers cut it to 98 s with the same overshoot
(1.20 against 1.20%; a timing trial on copies of the deck of revision
2a29ef3, not committed).

`make extracted` now takes Magic's netlists of vco_ring and cm_loop from
`signoff extract`, merges the fingers that share model, size and nets into
one instance with m, drops the dummies whose terminals are all on one net,
and keeps every capacitor (scripts/merge_parallel.py). The core
configuration names these netlists as the cells' extracted views, and
signoff matches each against its schematic before a run.
