Flow: tie cells against the npc.2 rule
======================================

Detailed placement put sky130_fd_sc_hd__conb_1 tie cells directly beside
some other cells, and the routed block then broke the kit's npc.2 spacing
rule beside those ties.

Fix: flow/tie_padding.tcl pads every conb_1 by one site on each side, and
the stock flow runs it before detailed placement, before clock tree
synthesis and before global routing, so that every legalisation keeps the
padding. The flow bench then routed with 0 violations (clean-clone CI run
of 45e08fe). The count of the failing run was not kept.
