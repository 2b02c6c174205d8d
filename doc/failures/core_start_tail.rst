Trim source: slow vbl after a start or a code step
===================================================

In the first build the ring_clk frequency kept falling for about 8 us after
a transient start. The figures below are from the schematic at tt, 27 C and
1.8 V, with coarse 17, fine 6 and both inputs at VDD/2 through 1 kOhm and
2 pF. The deck was written by testbench() in scripts/corebench.py, with its
.ic on n1, n2, n3, top, bot and cm_sense, and was run for 40 us. The node
that settles with the frequency is vbl in trim_source, the gate line of the
main and coarse legs. vbp, vbn, pg, pc and rn were steady to 0.1 mV from the
first window on. The table gives the 2 us window averages, taken against the
9 to 40 us values (51.175 MHz, vbl 526.343 mV, main leg 28.091 uA).

=========  ===========  ==========  ==================
Window     ring_clk     vbl error   Main leg error
=========  ===========  ==========  ==================
1-3 us     51.245 MHz   -0.212 mV   +0.139 %
3-5 us     51.185 MHz   -0.035 mV   +0.024 %
5-7 us     51.180 MHz   -0.006 mV   +0.004 %
7-9 us     51.177 MHz   -0.001 mV   +0.001 %
=========  ===========  ==========  ==================

The frequency error follows the leg current, and the leg current follows vbl
with the legs' gm/I of 6.9 /V. cm_sense, top and bot drift by about 0.2 mV
over the same time only because the common-mode loop follows the current.
vbf lags vbl through xmfu and settles more slowly (1.4 us), but the six fine
legs carry 0.3% of the top current, so vbf moves the frequency by less than
1e-5.

vbl holds the gates of 118 L = 14 um cells, which are the main leg, the
7-cell diode, xmfu and all 31 coarse cells, because a coarse leg keeps its
gate on vbl when it is off. At the operating point this is 18.3 pF, and the
only device that drives it is the diode xmrd, with 2.5 uA and a gm of
17.4 uS. The time constant is therefore 1.05 us, and 1.1 us was fitted in
the run. The main leg and the connected coarse legs have 0.54 pF of
gate-drain capacitance to top, because they sit only 0.1 V above vdsat, so a
step on top moves vbl by about 3% of the step. The .ic sets top to 1.49 V,
while the ring runs it at 1.456 V. When top falls by 34 mV within 0.1 us,
vbl is pulled down by 0.95 mV, and the legs start 0.62% high. With a time
constant of 1.1 us this error takes about 5 us to fall into the 3 kHz
scatter of a window.

The same recovery explains the other cases below.

* Without the .ic lines (run for 40 us) top starts at 1.746 V, with the main
  leg in triode. The fall to 1.456 V pulls vbl down by 43 mV, the frequency
  is 54.91 MHz over 1-3 us and settles only after about 10 us.
* At a coarse 17 to 18 step the drain of the coarse1 leg falls from vdd to
  top. With bias_gen and trim_source alone and top held at 1.456 V, vbl
  dropped by 1.5 mV and the top current was 0.64% high after 0.1 us and
  0.035% high after 3 us. This agrees with the 0.35% overshoot and 3 us
  settling measured on the core with the code-step deck at tt, which was not
  run again for this note.
* The fine legs hang on vbf with one small cell each, so a fine step barely
  moves vbl, and fine steps settled within 1 us in the code-step deck.

Two fixes are proposed, and neither has been applied. The first is to run
the local reference at four times its current, with xmru, xmrn and xmrm at
m = 4 and xmrd at 28 cells. vbl keeps its voltage, so the leg currents and
the trim do not change. In the deck of bias_gen and trim_source alone the
time constant fell to 0.28 us, the error after the top step was 0.025% at
1 us and the error after the coarse step 0.011% at 1 us. The supply current
of bias_gen and trim_source rose from 49.4 uA to 64.6 uA. A factor of two
would give about 0.55 us for 5 uA, which is an estimate and was not run. The
second fix is in the testbench and only removes the start tail. With the .ic
on top, bot and cm_sense set to the running values (1.456 V, 0.145 V and
0.757 V at tt), the core gave 51.174 MHz over 1-3 us and vbl was within
25 uV from 0.15 us on (run for 20 us). These values depend on the corner and
the code, so they would have to be set per corner.

The probe decks of this note were run outside the project and are not
committed. Only tt was run, and only the schematic. The reference change was not run on
the full core, in the trim search or in any signoff sim, and no other
corner, temperature or supply was run.

The benches now wait the start tail out once, in a search that runs as one
transient (trim_search_start_tail.rst). The circuit fix is left for the trim
source's next revision.
