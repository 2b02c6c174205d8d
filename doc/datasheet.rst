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
bottom that a common-mode loop steers. The loop holds the ring's low level
near 0.11 V at every corner, where the varactors invert, so the law is not
diluted by the rest of the swing. A self-biased restorer squares node n1
into ring_clk, and a StrongARM comparator decides the sign in the middle of
each window. Production trim runs on chip: dayspike_trim searches the
5-bit coarse and 32-unit fine arrays against the target with four-window
sums, and its result is stored in the trim register.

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
     - magnitude 127 from about 0.29 to 0.37 V, section 8
   * - Sample rate
     - 16 kS/s
     - one window of 62.5 us
   * - Ring frequency at zero input
     - 64 MHz after trim
     - the logic is closed for a ring of up to 76 MHz at 40% duty

5. Results
==========

Each row of the specification is listed below with its limit, corner and
source. The figures are from the sign-off run named in the table's first
lines, which ``.ci/run`` made on a clean clone. The table is generated
from that run's spec/values.csv by ``scripts/datasheet.py`` and is not
edited by hand. Rows that are still open stand in signoff/pending with
their reasons.

.. include:: datasheet_values.rst

@RESULTS_NOTES@

6. Law
======

The ring's frequency against the differential input, trimmed to 64 MHz,
is plotted below at the three corners. vco_curve times whole ring periods
over 1 us at each point after the bench's own short trim search.

.. image:: datasheet_law.png
   :width: 600

The figures of the curve at each corner are listed below (extracted, CI
run of @RUN@).

.. list-table:: Law at three corners, 1.8 V
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
@LAW_TABLE@

The ring's common mode departs from the specification's VDD/2 for a
measured reason. The varactors' law lives at the bottom of the swing, so
the common-mode loop holds the ring's low level near 0.11 V instead of
centring the ring on VDD/2, and the node average sits at 0.533 V (tt),
0.545 V (ss_cold) and 0.519 V (ff_hot) with the inputs at VDD/2 (cm_step,
extracted, CI run of 3e6c6dc). With the low level at 0.10 V instead of
0.14 V the ring alone gives 4.7% instead of 3.8% of its frequency at
0.4 V at ss and 0 C (make ring-law, schematic with ideal supplies), and a
ring centred on VDD/2 could not hold its low level under about 0.25 V.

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

@TRANSFER_TEXT@

8. Code widths
==============

The zero-code width is the input at which the square law fitted within
100 mV falls one code, and the full-scale code width is one code over the
curve's slope where it has fallen 127 codes. Both are read from vco_curve
(extracted, CI run of @RUN@). The model reads its own zero-code width
from its codes, as the input where its magnitude averaged over 16 samples
first reaches one code.

.. list-table:: Code widths, 1.8 V
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
@WIDTH_TABLE@

With first-order shaping the logic shows magnitude 1 in a share of the
windows as soon as the frequency falls, so the zero code that the logic
sees is narrower than the curve's. The specification defines the
magnitude as the distance of the count from the target and reads the
ratio from the curve, so the law is kept as it is.

9. Input common mode
====================

The common-mode loop makes the ring follow the inputs' common mode one for
one, and what remains moves the zero-input count. vco_curve steps the
common mode by +-5 mV at zero input and reads -1.06 (tt), -1.04 (ss_cold)
and -1.05 (ff_hot) counts per mV (extracted, CI run of @RUN@). One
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
power bench at tt and 1.8 V (extracted, CI run of @RUN@).

.. list-table:: Power at zero input, tt, 1.8 V
   :header-rows: 1
   :widths: 50 25 25

   * - Part
     - Power (uW)
     - Budget (uW)
@POWER_TABLE@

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
logic at 0 and 70 C with the code found at 27 C.

.. list-table:: Drift at tt, 1.8 V, trimmed at 27 C
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - 0 C
     - 27 C
     - 70 C
@DRIFT_TABLE@

The bias mixes a PTAT and a CTAT current against the ring's own
temperature coefficient. The drift stays inside the design budget of
60 counts and outside the specification's stretch row of 20 counts.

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

A search takes 12 measurements of five windows (five coarse, five fine
and the two final codes) and up to two windows to align and decide, 62
windows or 3.9 ms from start to done in the logic testbench, and leaves the error within half
a fine step (about 20 kHz at 64 MHz) and a quarter count of window phase.
A code on a rail is legal. The tester reads the code from the trim
register and stores it, and writes it back through load at power-up.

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

@TRIM_TEXT@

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
signoff/restorer_stage.toml and signoff/cm_loop.toml).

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
fastest ring that the logic meets is 76 MHz at 40% duty. @FLOW_TEXT@
