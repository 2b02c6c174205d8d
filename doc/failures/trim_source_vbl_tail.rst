Trim source: the vbl tail cut by a shorter cell
================================================

The first build's vbl held the gates of 118 cells of W 2 um and L 14 um
(18.3 pF) on a diode of 17.4 uS, a time constant of about 1.05 us, and the
legs' gate-drain capacitance kicked it whenever top moved. The ring then ran
fast for 8 us after a start and took about 3 us to settle after a coarse MSB
step, and every trim search waited both out (core_start_tail.rst).

The legs are now built from a W 0.8 um, L 4.8 um cell at about 315 nA. With
top held through 1 kOhm, a coarse step from 15 to 16 settles in 0.13 us at
tt, 0.38 us at ss_cold and 0.17 us at ff_hot, against 2.16 us for the first
build on the same deck, and the source with bias_gen starts in about 2.5 us
after a 0.2 us supply ramp. A fine diode of the long cell then slewed for
about 3 us at start-up on its 315 nA feed, so the fine diode and legs use a
small cell of their own (W 0.5 um, L 2 um). Note that ngspice's default
tolerances drew a false 0.2% tail on the leg current, which read as 1.4 us
of settling. The step deck sets reltol to 1e-5.
