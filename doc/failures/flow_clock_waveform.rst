Flow: the clock's high phase lost after global routing
======================================================

The capture registers take the falling ring edge, so the constraints give
the 12.5 ns clock a 5.2 ns high phase. At the end of global routing the
stock flow's write_ref_sdc.tcl creates the clock again without its
waveform, so routing and the final report would have given the paths
between the two edges 6.25 ns instead of 5.2 ns.

Fix: flow/restore_clock.tcl reads flow/constraint.sdc again right after
global routing and sets the clocks propagated, and the corner timing of
scripts/flow.py reads the same constraints on the final database.
