Restorer: the feedback resistor loads the ring
===============================================

The self-biased restorer couples n1 through a 10 by 10 um MIM onto an
inverter that a res_high_po holds at its trip point. With a 300 um feedback
resistor the stage put about 9 uS on n1. The inverter's square output drove
a current back through the resistor and the MIM into the node, the ring ran
2.4% faster and its low level rose. A 1000 um resistor cut the conductance
but added about 15 fF of the poly's own capacitance to the gate. The chosen
600 um, in four segments, leaves 2 to 5 uS and 3 to 11 fF on each node
(benches/blocks/restorer_duty.sp, schematic, ideal top current and V(bot)).

That charge does not depend on the inputs, so it dilutes the law. At tt and
Vdiff = 0.4 V the ring's law is 5.59% bare, 5.36% with 8 fF a node and 4.84%
with the stage and its two dummies. With an ideal 5 MOhm resistor in place
of the res_high_po it is 5.27%, so the conductance costs the law, not the
gate. Resistor lengths from 400 to 1000 um and a smaller inverter moved it by
0.15 points at most. The dilution is kept, and the excursion is recovered at
the weakest corner by the ring's low level (doc/law.rst).
