Flow: ripple adders after the early ABC pass
============================================

With the stock synthesis script, the early ABC pass left the kit's adder
map to build the count's 13-bit difference from the target as a ripple
chain of sky130_fd_sc_hd__fa_1 cells, about 0.9 ns a bit at the slow
corner. The difference must settle within the 5.2 ns high phase of the
80 MHz clock, which such a chain cannot do.

Fix: flow/config.mk sets SYNTH_ARGS to -noabc, which leaves only a few
full adders. The flow bench then met setup with 0.306 ns of slack at the
slow corner (ss, 100 C, 1.60 V) with the 5% derate (clean-clone CI run of
45e08fe). The failing run's slack was not kept.
