Common-mode loop: glitch at the coarse carry
============================================

The coarse legs of the sink copy were first switched at the gate, with a
transmission gate to vbn and a pull-down to vss. At the carry from coarse 15
to 16 the MSB leg's gate drew about 40 fC from vbn within a few
nanoseconds. vbn dipped by some 50 mV, every sink on it mirrored the dip, and
the ring's common mode jumped by 37 mV with an ideal top source, against a
final change of 7 mV.

The copy legs now keep their gates on vbn and are switched by an NMOS in
the source. vbn no longer carries any switched charge, and with an ideal top
source the common mode moves smoothly to its new value, with no excursion
past it at tt, ss_cold and ff_hot.
