Common-mode loop: too little transconductance at a low V(bot)
==============================================================

The first cut of the revised loop had one diode-loaded low-threshold PMOS
pair steering a leg of 0 to 30% of the ring current. It gave about 8.6 uS
from the ring's common mode to the sink current, against about 25 uS of
output conductance of the fixed sink at V(bot) = 0.12 V, so the ring
followed about 0.3 of an input common-mode step and a 15% change of the main
leg moved V(bot) by 18 mV. A pair whose output is limited to 30% of the ring
current cannot exceed about 13 uS at these currents.

The OTA now works into diodes and an output stage takes three times the
difference of the two diode currents, and the steered leg is eight times
that stage's diode. A string of twelve units from bot feeds a quarter of
V(bot) into the reference side, which cancels most of the sink's output
conductance. The loop transconductance is 75, 78 and 63 uS at tt, ss_cold
and ff_hot, and the steered leg sits at 16.5 to 17.6% of the top current,
with a range that reaches beyond the ring current. With the main leg 15% low
or high at tt, V(bot) reads 0.128 and 0.119 V
(benches/blocks/cm_loop_ideal.sp, schematic, ideal top current).

Two more faults were met. A diode-connected replica ring stage swings
0.55 to 1.02 V over the corners, about 2.5 times the ring's own span, and no
supply-independent 0.12 V is at hand to add to it, so a regular-threshold
diode at 2.5 uA carries the level and minus a quarter of the replica's NMOS
voltage sets its slope over the corners. The steered leg's balance point
first moved between 2.9 and 6 uA over the corners, because its bias came
from vbp through mirrors of unequal width, which left 33 mV of error at
ff_hot. The mirrors are now equal devices repeated, and the balance bias
comes from sink cells, so it follows the main leg.

Still open: six mismatch samples at tt put V(bot) between 0.079 and
0.145 V (sigma about 25 mV), because the feedback from bot multiplies every
offset by about 1.33, and with the inputs 50 mV below VDD/2 the ring follows
by 0.7 to 0.8 only, because the sinks lose current near V(bot) = 0.085 V.
