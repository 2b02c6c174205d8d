Common-mode loop: fixed sink short of its share
===============================================

After the top source's main leg was raised to 79 cells, the common mode at
tt sat 38 mV above vcm_ref. The loop is proportional, so the error follows
the current that the steered leg must supply. The fixed sink's copy legs
carry less than their unit at V(bot) = 0.19 V, and the steered leg was near
the top of its 0 to 7 uA range.

The main copy was widened from 40 to 43 um. The error after each trim step
at tt fell to about 3 mV, and the ring's low level to 0.152 V (schematic,
signoff sim vco_curve at tt).
