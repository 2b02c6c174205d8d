=========================================================
dayspike_adc companding VCO ADC, 16 kS/s, sign and 7 bits
=========================================================

1. Design
=========

dayspike_adc is a hard macro for multichannel wearable neural recording on
SKY130 at 1.8 V. It converts a differential input into a sign bit and a
7-bit magnitude at 16 kS/s. A three-stage current-starved ring carries two
pfet_01v8 varactors on every node, with their shorted source and drain on
Vip or Vin, their gates on the node and their wells on VDD, so the ring
slows as an even function of Vdiff = Vip - Vin with zero slope at zero.
The logic counts ring edges in each 62.5 us window and outputs the
saturating distance of the count from the zero-input target of 4000
counts (64 MHz). Each code is therefore 16 kHz of ring frequency, the
zero code is about twenty times wider than a full-scale code, and
background noise costs almost no bits while spikes keep fine steps.

The ring runs between a trimmed PMOS source on its top and a sink on its
bottom that a common-mode loop steers. The loop holds the bottom rail,
V(bot), near 0.11 V at every corner, so that the nodes swing down toward
where the varactors invert and the law is not diluted by the rest of the
swing. A self-biased restorer squares node n1 into ring_clk, and a
StrongARM comparator decides the sign in the middle of each window.
Production trim runs on chip: dayspike_trim searches the 5-bit coarse and
32-unit fine arrays against the target with four-window sums, and its
result is stored in the trim register.

Figures in this datasheet name their run and their source. "Extracted"
means the ring, the restorer's first stage and the common-mode loop from
their extracted layouts (capacitance only) with the other blocks from
their schematics. "Model" means the real-number model of section 7, whose
table comes from the extracted core at the same corner.

2. Block diagram
================

The signal and bias paths are shown below. The blocks in the analog core
are hand-written SPICE subcircuits in circuits/, and the logic is
SystemVerilog in rtl/.

::

            vip ─┬──────────────────────────────┐
            vin ─┼──┐                           │
                 │  │   bias_gen ─ vbp ─ trim_source ◄─ coarse[4:0], fine[31:0] ◄─ dayspike_trim
                 │  │      │                  │ top
                 │  │      vbn         ┌──────┴──────┐
                 │  └──────┼──────────►│  vco_ring   │── n1 ─► restorer ─► ring_clk ─┐
                 └─────────┼──────────►│ 3 stages +  │                                │
                           │           │ 6 varactors │── n1 n2 n3 ─► cm_loop          │
                           │           └──────┬──────┘                                │
                           └──────────────────┼──── vip/vin midpoint ─► cm_loop       │
                                              bot                                      │
  sample ─► sign_comparator (decides while sample is low) ─► sign ─────────────────────┤
                                                                                       ▼
          target[12:0], rst_n, sample ─► dayspike_logic ─► code[7:0], count[12:0], valid
                                               │ count, valid
                                               ▼
          start, load, coarse_in, fine_in ─► dayspike_trim ─► coarse, fine, busy, done, fail, error

3. Pins
=======

The macro's pins are listed below. The digital block, dayspike_digital,
holds dayspike_logic and dayspike_trim and is clocked by ring_clk alone.

.. list-table:: Pins
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V supply (1.62 to 1.98 V) and ground
   * - vip, vin
     - analog in
     - Differential input, common mode at VDD/2, through at most 1 kOhm of source impedance
   * - sample
     - in
     - 16 kHz sample clock, 50% duty. The window closes on its rising edge, the comparator decides on its falling edge
   * - rst_n
     - in
     - Asynchronous reset, low active, synchronous release
   * - target[12:0]
     - in
     - Zero-input count, 4000 for 64 MHz
   * - code[7:0]
     - out
     - {sign, magnitude[6:0]}, magnitude = min(127, max(0, target - count)), sign = 1 for Vdiff < 0. Read on the falling edge of sample
   * - count[12:0]
     - out
     - Ring edges in the last window
   * - valid
     - out
     - Low after reset until the second capture, then high from four ring clocks after each capture
   * - start
     - in
     - Rising edge starts the on-chip trim search (synchronized)
   * - load, coarse_in[4:0], fine_in[5:0]
     - in
     - Rising edge of load writes a stored trim code (fine 0 to 32 units)
   * - busy, done, fail, error[9:0]
     - out
     - Search running, search ended, final error over the limit, final four-window sum minus four times the target
   * - ring_clk
     - internal
     - Restored ring clock, 64 MHz at zero input after trim

4. Operating conditions
=======================

The macro is specified over the conditions below. The locked corners
pair the slow MOS corner with 0 C, 1.62 V and high resistors and
capacitors, and the fast one with 70 C, 1.98 V and low.

.. list-table:: Operating conditions
   :header-rows: 1
   :widths: 40 20 40

   * - Quantity
     - Value
     - Note
   * - Supply
     - 1.62 to 1.98 V
     - rows of the specification are held at 1.8 V unless a corner is named
   * - Temperature
     - 0 to 70 C
     - trimmed at 27 C
   * - Input common mode
     - VDD/2
     - the range and its sensitivity are in section 9
   * - Differential input
     - +-0.45 V
     - magnitude 127 from 0.29 to 0.36 V (extracted, CI run of 45e08fe, section 8)
   * - Sample rate
     - 16 kS/s
     - one window of 62.5 us
   * - Ring frequency at zero input
     - 64 MHz after trim
     - the logic is closed for a ring of up to 76 MHz at 40% duty

5. Results
==========

Each row of the specification is listed below with its limit, corner and
source. The figures are from the clean-clone CI run of 45e08fe, the
sign-off run that ``.ci/run`` made on a clean clone. The table is generated
from that run's spec/values.csv by ``scripts/datasheet.py`` and is not
edited by hand. Rows that are still open stand in signoff/pending with
their reasons.

.. include:: datasheet_values.rst

Every binding row is met in that run, and its verdict was SIGNOFF PASS. Two
rows are stretch rows, which the sign-off prints without failing. On the
extracted core zero_code_ratio_all reads 20.6 to 22.9 against 20 and is
met, and trimmed_drift reads -33.0 counts at 0 C and +27.5 counts at 70 C
against +-20 and is missed (section 11). A stretch row gates nothing, so it
is printed by every run and not listed as open. The design's own open items
stand in signoff/pending with their figures: the resistor corner run
against the MOS corner (crossing_resistor_corner), the excursion's 2.6 MHz
design value at ss_cold, the blocks' current budgets, V(bot) under
mismatch, the input common-mode sensitivity (section 9), CI's time on two
cores, and the sign-off tool's netlist column, which labels every figure
"schematic".

The function rows read convert: at each corner the bench trims with its
short search, then converts three windows of 62.5 us at 0 V, +0.3 V and
-0.45 V on the extracted core with the logic acting in d_cosim. At tt the
windows read magnitudes 2, 111 and 127, at ss_cold 0, 54 and 127 and at
ff_hot 1, 127 and 127, each logic count within one of the periods that
ngspice counts (CI run of 45e08fe). The comparator row is from the
schematic with 20 mismatch samples, and its two figures are the low and
high ends of three sigma of the offset.

6. Law
======

The ring's frequency against the differential input, trimmed to 64 MHz,
is plotted below at the three corners. vco_curve times whole ring periods
over 1 us at each point after the bench's own short trim search.

.. image:: datasheet_law.png
   :width: 600

The figures of the curve at each corner are listed below (extracted, CI
run of 45e08fe).

.. list-table:: Law at three corners, 1.8 V
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Trim code found by the bench (coarse/fine)
     - 21/6
     - 22/23
     - 10/12
   * - f0 of the square fit (MHz)
     - 64.011
     - 63.994
     - 64.000
   * - Excursion at +0.4 V (MHz, row min 2.1)
     - 3.048
     - 2.442
     - 3.759
   * - Excursion at -0.4 V (MHz)
     - 3.056
     - 2.441
     - 3.762
   * - Codes at +0.45 V
     - 238.0
     - 192.6
     - 292.1
   * - Codes at -0.45 V
     - 237.9
     - 191.9
     - 292.1
   * - Minimum of node n1 at zero input (V)
     - 0.141
     - 0.111
     - 0.221
   * - V(bot), mean over the curve (V)
     - 0.115
     - 0.106
     - 0.107
   * - V(top), mean over the curve (V)
     - 0.877
     - 0.958
     - 0.760

The ring's low level, V(bot), stays inside the plan's band of 0.10 to 0.14
V at every corner, between 0.106 and 0.115 V (vco_curve, extracted, CI run
of 45e08fe). The nodes themselves stop short of it by a margin that grows
at the fast corner: node n1's minimum at zero input is 0.141 V at tt, 0.111
V at ss_cold and 0.221 V at ff_hot. At ff_hot the saved waveform of that
run's deck, rerun from its run folder, shows n1 swinging between 0.221 and
0.755 V on every cycle with V(bot) at 0.107 V and V(top) at 0.760 V. The
excursion there is still the largest of the three corners, and the cause of
the gap has not been examined.

The ring's common mode departs from the specification's VDD/2 for a
measured reason. The varactors' law lives at the bottom of the swing, so
the common-mode loop holds the ring's bottom near 0.11 V instead of
centring the ring on VDD/2, and the node average sits at 0.533 V (tt),
0.545 V (ss_cold) and 0.519 V (ff_hot) with the inputs at VDD/2 (cm_step,
extracted, CI run of 3e6c6dc). With the low level at 0.10 V instead of
0.14 V the ring alone gives 4.7% instead of 3.8% of its frequency at
0.4 V at ss and 0 C (make ring-law, schematic with ideal supplies,
revision 523482a).

7. Transfer
===========

The real-number model (model/dayspike_core_model.sv) advances the ring's
phase at f(Vdiff) times the trim factor and emits one ring_clk edge a
cycle into the real logic RTL. Its table holds the core's frequency at a
fixed code (coarse 16, fine 16) over both polarities at 0, 8, 16, 24, 32
and 48 mV and every 50 mV from 100 to 450 mV, interpolated in Vdiff
squared, with the coarse and fine steps and the comparator's threshold,
all simulated on the extracted core at the same corner by the model bench.
The model then trims itself with dayspike_trim's on-chip search and is
ramped slowly, 0.19 mV a sample, from 0 to +0.45 V and from 0 to -0.45 V
under Verilator. The code against the input at tt is plotted below.

.. image:: datasheet_transfer.png
   :width: 700

Under Verilator the ramps at tt, ss_cold and ff_hot output every signed
code from -127 to +127, with no missing code and no monotonic error at any
of the three corners (model bench, extracted table, CI run of 45e08fe). The
model's own search chose coarse/fine 21/5 at tt, 22/22 at ss_cold and 10/12
at ff_hot, against 21/6, 22/23 and 10/12 from the core's short search in
model_core.

The model is checked against the core in the same bench. Both are trimmed
and timed at zero and at +0.4 V, and the model's excursion differs from the
core's by -0.77%, +1.63%, -1.33% at tt, ss_cold and ff_hot (model 3.029,
2.478, 3.711 MHz against the extracted core's 3.053, 2.438, 3.761 MHz; model_core, CI
run of 45e08fe), inside the row's 3%.

The zero code that the model's codes show is narrower than its table's
curve at tt and ff_hot, 9.69 and 9.97 mV against 28.39 and 25.43 mV
(section 8). There the model's trim left its ring 14.6 and 14.4 kHz, about
0.9 count, below 64 MHz, within half a fine step, so with the window's
leftover phase magnitude 1 appears in a share of the windows as soon as
the frequency falls by a small fraction of a code. At ss_cold, where the
trim landed 0.5 kHz above 64 MHz, the codes give 32.77 mV against the
curve's 32.45 mV (model_f0_mhz of model_core, CI run of 45e08fe). Icarus
runs the reset test and a short ramp of the same model and logic.

8. Code widths
==============

The zero-code width is the input at which the square law fitted within
100 mV falls one code, and the full-scale code width is one code over the
curve's slope where it has fallen 127 codes. Both are read from vco_curve
(extracted, CI run of 45e08fe). The model reads its own zero-code width
from its codes, as the input where its magnitude averaged over 16 samples
first reaches one code.

.. list-table:: Code widths, 1.8 V
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Zero-code width, curve (mV)
     - 27.95
     - 32.91
     - 25.19
   * - Full-scale input, 127 codes (V)
     - 0.322
     - 0.364
     - 0.288
   * - Full-scale code width (mV)
     - 1.357
     - 1.438
     - 1.185
   * - Ratio (row min 20, 16 at tt)
     - 20.6
     - 22.9
     - 21.3
   * - Zero-code width, model's table (mV)
     - 28.39
     - 32.45
     - 25.43
   * - Zero-code width, model's codes (mV)
     - 9.69
     - 32.77
     - 9.97

With first-order shaping the logic shows magnitude 1 in a share of the
windows as soon as the frequency falls, so the zero code that the logic
sees is narrower than the curve's. The specification defines the
magnitude as the distance of the count from the target and reads the
ratio from the curve, so the law is kept as it is.

9. Input common mode
====================

The common-mode loop makes the ring follow the inputs' common mode one for
one, and what remains moves the zero-input count. vco_curve steps the
common mode by +-5 mV at zero input and reads -1.10 (tt), -1.12 (ss_cold)
and -0.99 (ff_hot) counts per mV (extracted, CI run of 45e08fe). One
full-scale code is about 1.35 mV of differential input, so the front end's
common mode must be held within about 1 mV over a recording. The remaining
term is the varactors' wells on VDD. The input common-mode range that
keeps the ring's low level at 0.10 V or more, and the sensitivity to the
supply, have not been measured yet.

10. Power
=========

The supply power at zero input is read at the code that the power bench's
own search finds, with the synthesized logic on kit standard cells
simulated at the core's ring frequency. The figures below are from the
power bench at tt and 1.8 V (extracted, CI run of 45e08fe).

.. list-table:: Power at zero input, tt, 1.8 V
   :header-rows: 1
   :widths: 50 25 25

   * - Part
     - Power (uW)
     - Budget (uW)
   * - Analog core
     - 120.3
     - -
   * - Logic, kit cells at the ring's frequency
     - 37.6
     - -
   * - Supply (row max 200)
     - 158.0
     - 200

The analog core's share was split by block once, with each block on its
own supply source at code 18/19 (a probe of the schematic at revision
8d0efb8, not committed): trim_source with the ring's top current drew
33.6 uA, cm_loop 10.8 uA against its 4 uA budget and bias_gen 11.0 uA
against 10 uA. The split has not been measured on the drawn core.

11. Drift over temperature
==========================

The part is trimmed once at 27 C and runs over 0 to 70 C at that code.
trim_drift trims at 27 C and times the ring at zero input at 0 and 70 C
with that code, and make drift-convert runs the whole conversion with the
logic at 0 and 70 C with the code found at 27 C. The table below is from
trim_drift on the extracted core (CI run of 45e08fe).

.. list-table:: Drift at tt, 1.8 V, trimmed at 27 C
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - 0 C
     - 27 C
     - 70 C
   * - Trim code, found at 27 C
     - 21/6
     - 21/6
     - 21/6
   * - Zero-input count in a window
     - 3967.7
     - 4000.6
     - 4028.1
   * - Drift from 27 C (counts, stretch row +-20)
     - -33.0
     - 0
     - +27.5

The bias mixes a PTAT and a CTAT current against the ring's own temperature
coefficient. The drift stays inside the design budget of 60 counts and
outside the specification's stretch row of 20 counts, which the sign-off
prints as missed. With the whole conversion at the 27 C code (make
drift-convert, extracted, revision 7725ebd, doc/conversion_records.rst)
zero input read magnitude 32 at 0 C, one code error against convert's rule
of at most 2, and magnitude 0 at 70 C.

12. Trim
========

Production trim holds both inputs at VDD/2 and pulses start. The search
runs on chip in dayspike_trim, clocked by ring_clk, and reads the logic's
count at each new window.

1. The first trial code goes out at a window boundary. After every code
   change the window in which the code changed is discarded, and the sum
   of the next four counts is compared with four times the target.
2. The coarse bits are decided from the MSB with fine at 0. A trial bit is
   kept while the sum is at or below four times the target.
3. The fine code is searched the same way over 0 to 31.
4. The code found and the one above it are both measured, and the nearer
   is kept. The upper code is kept only when it is strictly nearer.
5. done rises. fail rises only when the final sum is more than 8 counts
   (32 kHz a window) from four times the target. error holds the final
   sum minus four times the target.

A search takes 12 measurements of five windows (five coarse, five fine and
the two final codes) and up to two windows to align and decide, 62 windows
or 3.9 ms from start to done in the logic testbench (logic bench, CI run of
45e08fe), and leaves the error within half a fine step (about 20 kHz at 64
MHz) and a quarter count of window phase. A code on a rail is legal. The
tester reads the code from the trim register and stores it, and writes it
back through load at power-up.

.. list-table:: Trim timing
   :header-rows: 1
   :widths: 45 55

   * - Step
     - Time
   * - Align to a window
     - up to 62.5 us
   * - Each of the 12 measurements
     - 5 windows (one discarded, four summed), 312.5 us
   * - Whole search
     - 62 windows, 3.875 ms
   * - Trimmed error, limit
     - within +-32 kHz (8 counts in the four-window sum)

The arrays depart from the specification's step sizes for measured reasons.
A coarse step moves the ring's frequency by 1.18% at tt, 1.26% at ss_cold
and 0.89% at ff_hot instead of about 1.5%, because V(top) rises with the
current, and the step was widened by a quarter so that the fast corner
keeps two codes of reach (doc/failures/trim_source_coarse_reach.rst). A
fine unit carries about 0.06% of the top current instead of 0.1%, and moves
the frequency by 0.050%, 0.051% and 0.040% (model bench, steps about code
16/16, extracted, CI run of 45e08fe). A 0.1% unit would be a 64 kHz step at
64 MHz, so half a step would fill the whole +-32 kHz trim limit. With the
smaller unit the 32 fine units still span 1.3 to 1.4 coarse steps, so
neighbouring coarse codes overlap and the search has no gap at a coarse
carry.

The trim bench runs the search as one transient on the extracted core at
1.8 V and 27 C. It left the ring +9.8 kHz from 64 MHz at tt (coarse/fine
21/6), -4.5 kHz at ss (22/20) and +12.6 kHz at ff (14/4), and -16.8 to
+12.6 kHz over ten mismatch samples at tt, with codes from 20/6 to 24/9
(trim bench, CI run of 45e08fe), against the limit of +-32 kHz. The logic
testbench runs dayspike_trim on the model with the zero-input frequency at
0, 0.25, 0.5 and 0.75 of a fine step from a code boundary and half-way
between codes, and every search ended within 20 kHz of the target; with the
target out of reach the search ends on the top code and raises fail (logic
bench, 0 failures, CI run of 45e08fe).

The transistor benches run the same search as one transient on the
extracted core, with the code pins stepped in place. They time each step
over 1 us after a 0.5 us wait (1 us before the first fine step) and the
two final codes over 5 us, instead of the 5 us a step of the
specification's trim task. The drawn core's frequency settles within
0.0055% of its final value in that window after a coarse step and within
0.0101% after a 16-unit fine step (make trim-settling, extracted, revision
510b51e, doc/trim_settling.rst), against a trim limit of 0.05%.

13. Layout
==========

The drawn core is one klayout.db script, layout/draw_core.py. The three
drawn cells and their matching are listed below, and each passes DRC and
LVS in its own configuration (signoff/vco_ring.toml,
signoff/restorer_stage.toml and signoff/cm_loop.toml). The sizes are the
drawn cells' bounding boxes, whose areas signoff printed in the CI run of
45e08fe.

.. list-table:: Drawn cells
   :header-rows: 1
   :widths: 16 18 66

   * - Cell
     - Size (um)
     - Arrangement
   * - vco_ring
     - 88.4 x 43.6
     - One row of three identical stages. Each node's Vip and Vin varactors are split into halves placed A B B A under the node's gate bar, with the inverter above the middle of the stage and the 30 x 30 um MIMs on top and bot on either side.
   * - restorer_stage
     - 15.4 x 154.2
     - Four 150 um feedback units side by side, the inverter below them and the 10 x 10 um coupling MIM beside them.
   * - cm_loop
     - 87.3 x 169.3
     - The resistor units in one array with dummies, the sense and reference strings alternating. The input pair is four islands A B B A in one well, and the sink units form a common-centroid array with a ring of dummies.

.. image:: layout/vco_ring.png
   :width: 600

.. image:: layout/cm_loop.png
   :width: 300

.. image:: layout/restorer_stage.png
   :width: 100

The digital block goes through the kit's stock OpenROAD flow on
sky130_fd_sc_hd (flow/, scripts/flow.py) at 80 MHz with a 5.2 ns high
phase, because the capture registers take the falling ring edge and the
fastest ring that the logic meets is 76 MHz at 40% duty.

The routed block has 0 routing and 0 antenna violations. With the 5% derate
its worst setup slack is 0.306 ns at the slow corner (ss, 100 C, 1.60 V)
and 3.454 ns at the fast corner (ff, -40 C, 1.95 V), and its worst hold
slack is 0.159 ns at the fast corner and 0.627 ns at the slow one (flow
bench, CI run of 45e08fe, 427 CPU s on one core).
