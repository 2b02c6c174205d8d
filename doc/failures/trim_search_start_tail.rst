Trim search: every step measured the start-up tail
==================================================

The first trim search restarted the core from its initial conditions at
every step and timed the ring from 2 us after the restart. The ring is not
steady that early. A standalone deck at tt (schematic, code coarse 17 and
fine 6, both inputs at VDD/2, the benches' initial conditions, written by
testbench() in scripts/corebench.py and run outside the project, so the
deck is not committed) gave the ring_clk frequencies below over 2 us
windows.

.. list-table:: Ring frequency after the start, tt, schematic
   :header-rows: 1

   * - Window
     - Frequency
   * - 1 to 3 us
     - 51.245 MHz
   * - 3 to 5 us
     - 51.185 MHz
   * - 9 to 40 us
     - 51.175 MHz, within 3 kHz

The restarted search therefore read every code about 30 kHz high. At tt it
chose fine 6 at 51.2074 MHz (+7.4 kHz), while the running ring at fine 6
gave 51.1724 MHz over 9.5 to 14.5 us in the conversion deck (-27.6 kHz),
so the zero window of the conversion would have read about two codes. cm_sense,
top and bot were already steady to 0.1 mV from 3 us on, and the slow node
is described in core_start_tail.rst.

Each search is now one transient with the code pins stepped in place
(ngspice's stop and resume with alter on the pin sources). The tail is
waited out once, for 8 us, before the first step. Each later step waits
1.5 us, which covers a fine step (settled within 1 us) and is enough for
the coarse decisions, and the first fine step waits 4 us because it also
carries the last coarse change, which settles to 0.02% in about 3 us. The
timed frequency now uses 98% of each window, because a ring still slowing
after a large coarse step ran its last edge past the end of the data and
failed the measure in the first try of the 5 us search. At tt the new
search chose coarse 17 and fine 7 at 51.198 MHz (vco_curve, schematic, in
the CI run of revision a30c719), and the trim bench's own 5 us search read
-5.1 kHz there.

After the trim source was rebuilt with a short cell (trim_source_vbl_tail.rst),
the waits were measured again on the whole core at tt (schematic, coarse 16
and fine 0 from the benches' initial conditions, the code stepped to coarse
15 at 12 us and to fine 16 at 20 us in the same transient, a deck written by
testbench() and code_pins() in scripts/corebench.py and run outside the
project, so it is not committed). Against 3 to 6 us averages after each
event, the frequency over 0.5 to 2 us after the start was within -0.75e-4,
over 0.3 to 1.8 us after the coarse MSB step within -0.64e-4, and over 0.3
to 1.8 us after the fine step within +0.49e-4, all inside the noise of the
window. The search now waits 3 us after the start, 0.5 us after each step
and 1 us before the first fine step, which leaves a margin for the slower
trim source at ss_cold (0.38 us for an MSB step on its own deck). The short
search ends at 29 us and the full one at 69 us, against 47 and 97 us before.
