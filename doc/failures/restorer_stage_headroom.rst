restorer_stage: self-biased pair lost gain at 1.62 V
====================================================

The first stage was a complementary self-biased differential pair (Bazes)
comparing n1 with cm_sense. It needs a PMOS tail, a PMOS input, an NMOS
input and an NMOS tail in series, and with the high threshold of
pfet_01v8 its output swung only from 0.72 to 1.09 V at ss, 1.62 V, 0 C, so
the clock stopped. The stage is now an inverter. Because the ring swings
from V(bot) to V(top), a trip point near the middle of the swing gives a
duty cycle inside 40% to 60% without the cm_sense reference.
