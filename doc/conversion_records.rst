==========================================
dayspike_adc conversion records outside CI
==========================================

The function rows read convert, three windows of 62.5 us with the logic
acting in d_cosim after the bench's own short trim search. The records
below run the same deck for longer sequences, at other temperatures, or on
copies with a deliberate test bug. Each took 25 to 49 CPU minutes in the
runs below (1,484 to 2,918 s), so they are make targets and their results
are kept here. All runs are on the extracted core (the ring, the restorer's
first stage and the common-mode loop from their extracted layouts, the
other blocks from their schematics) at tt and 1.8 V, at the 0.8 ns maximum
step that convert uses.

code_errors counts the windows that break the rules of convert: a logic
count more than one away from the ring periods that ngspice counts in the
same window, a magnitude over 2 at 0 V or under 127 at -0.45 V, a wrong
sign at a positive or negative input, or a wrong valid.

1. Spike record
===============

``make spike-record`` runs six windows that a spike would give: the
background, noise inside the zero code, the trough past full scale, the
overshoot and its decay, and the background again. The run was made at
revision a914321. The search chose coarse 21 fine 8 at 63.980 MHz, and the
record took 2,918 CPU s.

.. list-table:: Spike record, tt, 1.8 V, 27 C
   :header-rows: 1

   * - Window
     - Vdiff (mV)
     - Logic count
     - ngspice periods
     - Sign
     - Magnitude
     - Valid
   * - 0
     - 0
     - 3998
     - 3998
     - 1
     - 2
     - 1
   * - 1
     - +15
     - 3999
     - 3999
     - 0
     - 1
     - 1
   * - 2
     - -450
     - 3762
     - 3762
     - 1
     - 127
     - 1
   * - 3
     - +200
     - 3949
     - 3949
     - 0
     - 51
     - 1
   * - 4
     - +60
     - 3994
     - 3994
     - 0
     - 6
     - 1
   * - 5
     - 0
     - 3999
     - 3999
     - 0
     - 1
     - 1

The record counted 0 code errors, and valid was low in the first window
after reset. The background windows read magnitude 1 and 2 because the
trim left the ring 20 kHz (1.25 counts) below the target, half a fine step,
and the window's leftover phase adds up to one count.

2. Conversion over temperature
==============================

``make drift-convert`` trims at 27 C with the short search and then runs
the conversion at 0 C and at 70 C with that code and no search (runs at
revision 7725ebd, 1,912 and 1,831 CPU s). The search chose coarse 21 fine
9 at 64.008 MHz at 27 C.

.. list-table:: Conversion at the 27 C code, tt, 1.8 V
   :header-rows: 1

   * - Temperature
     - Window
     - Vdiff (mV)
     - Logic count
     - Sign
     - Magnitude
   * - 0 C
     - 0
     - 0
     - 3968
     - 0
     - 32
   * - 0 C
     - 1
     - +300
     - 3879
     - 0
     - 121
   * - 0 C
     - 2
     - -450
     - 3769
     - 1
     - 127
   * - 70 C
     - 0
     - 0
     - 4027
     - 1
     - 0
   * - 70 C
     - 1
     - +300
     - 3898
     - 0
     - 102
   * - 70 C
     - 2
     - -450
     - 3756
     - 1
     - 127

At 0 C the zero input read magnitude 32, one code error, because the ring
ran 32 counts slow (drift-convert, extracted, revision 7725ebd). At 70 C it
runs 27 counts fast and zero input reads 0, so code_errors is 0 there, but
the codes near zero are lost for the first 27 counts of the law. The two
agree with trim_drift (-33.0 and +27.3 counts, extracted, CI run of
5d46930) and with the specification's stretch row of 20 counts being
missed. The design budget of 60 counts holds, and the sign and full-scale
codes are right at both temperatures.

3. R4 runs
==========

convert must fail on a ring whose law is broken or whose trim is dead.
``make r4-runs`` copies the tracked sources into a folder under build/,
applies a deliberate test bug from tests/faults/ with patch, builds the
copy and runs convert at tt. The trim_forced_coarse0 run was made on a
copy of revision 7725ebd (1,484 CPU s) and the vin_varactors_on_vip run on
a copy of 4b9b005 (1,635 CPU s).

.. list-table:: R4 runs, tt, 1.8 V
   :header-rows: 1
   :widths: 24 38 38

   * - Test bug
     - What convert read
     - code_errors
   * - vin_varactors_on_vip (the Vin varactors of vco_ring wired to vip, in the schematic and the layout)
     - zero input 4001 counts, magnitude 0; +0.3 V magnitude 127; -0.45 V 4156 counts, magnitude 0 with sign 1
     - 1 (the -0.45 V window)
   * - trim_forced_coarse0 (the search runs, then coarse 0 fine 0 is left on the pins)
     - zero input 3051 counts, magnitude 127; +0.3 V and -0.45 V magnitude 127
     - 1 (the zero window)

Both copies fail convert, as they must. Each is caught by one window
only, because the other windows' rules (a sign at +0.3 V, a full-scale
code at -0.45 V) hold on these faults too.
