Common-mode step bench: a runaway read as no overshoot
======================================================

In the CI run of revision e88f239 the planted fault that swaps the
common-mode OTA's inputs was not caught. With the feedback of the wrong
sign the ring's common mode ran from 0.52 V to 1.18 V within 2.5 us of the
coarse step at tt, and sat at 0.91 to 1.01 V at ss_cold, but the bench
read overshoot_pct of 1.2 and 0.05%: it measured the excursion past the
final value, and a loop that runs off to a rail never passes its own final
value. In the first build the faulted loop rang, so the old figure caught
it.

Fix: a code step is a disturbance to the loop, whose reference does not
move, so overshoot_pct now also counts the peak distance of the common
mode from its value before the step, against the same 100 mV scale. On
the circuits of revision e88f239 the design reads 1.69% at tt, 1.54% at
ss_cold and 1.43% at ff_hot (cm_step, schematic, signoff sim at each
corner), and the faulted copy 660% at tt and 101% at ss_cold. The design
was not changed; the figure only became stricter.
