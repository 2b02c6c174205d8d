==========================================
dayspike_adc model parameter table
==========================================

The real-number model (model/dayspike_core_model.sv) holds no circuit
figures of its own. It reads the ring's frequency against Vdiff at one trim
code, the relative frequency step of a coarse and of a fine unit, and the
sign comparator's threshold from a parameter file. Two command benches of
signoff/dayspike_adc.toml, ``model`` and ``model_core``, measure these on
the extracted core at the corner, write the file in their run folder as
``model_params.txt`` and run the model's Verilator build on it. The benches
share no results, so model_core measures the table again.

1. Table run
============

One ngspice transient holds the whole core at coarse 16 and fine 16. The
inputs are VDD/2 plus and minus Vdiff/2 through 1 kOhm and 2 pF, as in
every core bench. The 27 points (0, +-8, +-16, +-24, +-32, +-48 mV and
+-100 to +-450 mV every 50 mV) are held in rising order from -0.45 V, so no
input step exceeds 52 mV. The first point waits out the 3 us start tail, and
each later point settles for 0.3 us. Every point is then timed over a
0.5 us window.

At the zero point the code is stepped in place (stop, alter, resume), as
the trim search steps it. The table below lists the four codes, each of
which settles for 0.5 us before its 0.5 us window, and the run then
returns to 16/16 for the next point. The run lasts 28.5 us.

.. list-table:: Code steps at zero input
   :header-rows: 1

   * - Window
     - Coarse
     - Fine
   * - coarse12
     - 12
     - 16
   * - coarse20
     - 20
     - 16
   * - fine0
     - 16
     - 0
   * - fine32
     - 16
     - 32

The coarse step is (f(20/16) - f(12/16)) / (8 f(16/16)) and the fine step
(f(16/32) - f(16/0)) / (32 f(16/16)), where f(16/16) is the table's point
at zero.

Each window is timed over the whole periods between the falling crossings
of n1 through cm_sense inside it, as the settling bench times the ring
(trim_settling.rst, section 1). ring_clk's rises are counted in the same
windows and must agree within one, or the bench fails. The figures that
follow are from table runs of the model bench on the extracted core with 1
us windows, before revision 76228e5, whose revision was not recorded. In a
table run at tt the edges of ring_clk lay 40 to 70 ps rms off a straight
line through each window and those of n1 1 to 5 ps, and the two read the
same window up to 180 ppm (0.7 code) apart. Timed on ring_clk, the points
within 16 mV of zero came out up to 12 kHz apart where the square law moves
them by 1 to 5 kHz. Timed on n1, the first half of each window read within
32 ppm of the whole window at ff_hot, with no sign that followed the input
steps, so the 0.3 us settling was kept and, from revision 76228e5, the
windows were cut to 0.5 us, because the model's fault reruns this bench at
every corner.

A second, short deck is the comparator bench's own (benches/comparator.sp)
without its line that turns mismatch on, so the offset is the nominal
device's at the corner. Its binary search over +-0.1 V in 16 steps
resolves 3 uV.

2. Parameter file
=================

The file has one key and its values per line, separated by white space,
in SI units. Lines that start with # are comments. The keys are listed
below, and every table point follows as a ``point`` line, sorted by Vdiff.

.. list-table:: Keys of model_params.txt
   :header-rows: 1

   * - Key
     - Value
   * - corner
     - corner name of the run
   * - table_coarse, table_fine
     - code of the table, 16 and 16
   * - coarse_step, fine_step
     - relative frequency change per coarse and per fine unit
   * - offset_v
     - comparator threshold in Vdiff (sign = 1 below it)
   * - target_count
     - zero-input count, 4000
   * - point
     - Vdiff (V) and frequency (Hz), seven significant digits

3. Benches
==========

``model`` writes the file and runs the model in ramp mode, which trims the
model with the on-chip search and ramps Vdiff slowly to +-0.45 V. It
passes on missing_codes, monotonic_errors, zero_code_width_mv,
curve_zero_code_width_mv and the model's trim code (model_trim_coarse,
model_trim_fine). The rows ramp_codes and ramp_monotonic read it.

``model_core`` writes the file in the same way, then runs a second deck of
the core: the short search that vco_curve runs, followed by 0 and +0.4 V,
each held for 0.7 us and timed over 1 us, as vco_curve holds its points.
The core's excursion is f(0) - f(+0.4 V). vco_curve takes f(0) from a
square-law fit over its points within 0.1 V, but this deck holds no other
point near zero, and the model reads its own f(0) from the table point at
zero too. The model then trims itself and times its own excursion, and the
row model_agreement reads excursion_error_pct = 100 (model - core) / core.
core_excursion_clk_mhz gives the core's excursion timed on ring_clk, as
vco_curve times it.

The bench fails when the model binary is missing, exits non-zero, or
leaves out or garbles a figure. The ramp leaves out zero_code_width_mv
when a ramp's average magnitude never reaches one code and prints that it
was not reached, and that alone is passed over.

4. Results
==========

The figures below are from ``signoff sim signoff/dayspike_adc.toml model``
and ``model_core`` with ``--corner C -j 1`` at each locked corner and
1.8 V, at revision 76228e5 with the 0.5 us windows, one run a corner of
each bench. Both benches measured the same table at each corner. The table
figures come first.

.. list-table:: Table at coarse 16 fine 16, extracted core, 1.8 V
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - f(-0.45 V) (MHz)
     - 57.1667
     - 56.4310
     - 62.8596
   * - f(0) (MHz)
     - 60.7505
     - 59.3285
     - 67.7305
   * - f(+0.45 V) (MHz)
     - 57.1632
     - 56.4305
     - 62.8564
   * - f(0) - f(+0.4 V) (MHz)
     - 2.876
     - 2.297
     - 3.928
   * - Largest f(+V) - f(-V) (codes)
     - 0.42 at 350 mV
     - 0.16 at 400 mV
     - 0.44 at 250 mV
   * - Coarse step (%)
     - 1.1755
     - 1.2615
     - 0.8946
   * - Fine step (%)
     - 0.05022
     - 0.05097
     - 0.04035
   * - Comparator offset (mV)
     - -0.0015
     - -0.0015
     - +0.0015

The nominal comparator's offset is below the search's resolution at every
corner. The model's figures follow, with the extracted core's beside them
(model and model_core, revision 76228e5).

.. list-table:: Model on the table, and the excursion against the core
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - missing_codes
     - 0
     - 0
     - 0
   * - monotonic_errors
     - 0
     - 0
     - 0
   * - Model trim (coarse/fine), residual in counts
     - 21/5, -1
     - 22/22, 0
     - 10/12, -0.75
   * - zero_code_width_mv (ramp)
     - 9.69
     - 32.77
     - 9.97
   * - curve_zero_code_width_mv
     - 28.39
     - 32.45
     - 25.43
   * - Core trim by the short search
     - 21/6
     - 22/23
     - 10/12
   * - Core excursion (MHz)
     - 3.0530
     - 2.4380
     - 3.7607
   * - Core excursion on ring_clk (MHz)
     - 3.0478
     - 2.4436
     - 3.7609
   * - Model excursion (MHz)
     - 3.0295
     - 2.4777
     - 3.7108
   * - excursion_error_pct
     - -0.77
     - +1.63
     - -1.33

The model scales the whole table by its trim factor, so its excursion grows
in proportion to f(0). In the runs of 76228e5 the extracted core's grew
0.8% faster than that from code 16/16 to 21/6 at tt, and 1.6% slower from
16/16 to 22/23 at ss_cold.

The zero-code width that the ramp reads from the codes follows the trim's
residual. With first-order shaping a ring one count below the target
already averages magnitude 1 at zero input, so in the runs of 76228e5 at
tt, where the model's search left it one count low, the codes reach one
code at 9.7 mV, and at ss_cold, where it landed on the target, at 32.8 mV
beside the curve's 32.5 mV. The curve's width, which the specification's
ratio reads, does not depend on the trim.

5. Planted fault
================

tests/faults/vin_varactors_on_vip.patch wires the Vin varactors of
vco_ring to vip in the schematic and in the layout. On a copy of revision
675fcc5 with the patch applied, ``make extracted`` matched vco_ring in LVS,
and the model bench at tt measured a table that ran from 63.07 MHz at
-0.45 V to 52.62 MHz at +0.45 V. The model then read missing_codes = 126,
against the row's 0, and monotonic_errors = 0.
